# ----------------------------------------------------------------------------
# pk_ctrl_sta.tcl   routed pk_ctrl timed at one library corner
# ----------------------------------------------------------------------------
# Run by pk_ctrl_flow.tcl in OpenROAD, once for each corner, so that the
# other corner's library never enters the timing graph.

foreach name {PK_RESULTS PK_LIBERTY PK_CORNER} {
    if {![info exists ::env($name)]} {
        puts "pk_ctrl_sta: $name is not set"
        exit 1
    }
}
set results $::env(PK_RESULTS)

# routed design
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        puts "pk_ctrl_sta: missing $file"
        exit 1
    }
}
read_db      [file join $results 6_final.odb]
read_liberty $::env(PK_LIBERTY)
read_sdc     [file join $results 6_final.sdc]
read_spef    [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Every port and register must be constrained, or the slack covers only
# part of the block. check_setup returns 0 on any missing delay, any
# unconstrained endpoint, a loop or a clock problem.
set complete [check_setup -verbose]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "corner = %s"            $::env(PK_CORNER)]
puts [format "constraints_complete = %d" $complete]
puts [format "setup_slack_ns = %.4f"  $setup]
puts [format "hold_slack_ns = %.4f"   $hold]
exit 0
