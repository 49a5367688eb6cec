#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_plots.tcl   tests of the plot data and the rerun checks
# ----------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts plots.tcl]
source [file join $root tests testing.tcl]

set folder [file join $root build test_plots]
file delete -force $folder
file mkdir $folder

proc check_equal {name value expected problemsName} {
    upvar $problemsName problems
    if {$value ne $expected} {
        lappend problems "$name '$value', expected '$expected'"
    }
}

proc check_near {name value expected problemsName} {
    upvar $problemsName problems
    if {![string is double -strict $value] || abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
        lappend problems "$name $value, expected $expected"
    }
}

proc check_fails {name script problemsName} {
    upvar $problemsName problems
    if {![catch {uplevel 1 $script} result]} {
        lappend problems "$name accepted: $result"
    }
}

# ---------------------------------------------------------------- data files

set problems {}
set names {time plot_cm v(en)}
if {[catch {plots::read_columns [file join $cases plots_good.txt] $names} columns]} {
    lappend problems "good file failed: $columns"
} else {
    check_equal "columns" [llength $columns] 3 problems
    check_equal "rows" [llength [lindex $columns 0]] 4 problems
    check_near "last level" [lindex $columns 1 end] 0.9 problems
    check_near "last time" [lindex $columns 0 end] 1.5e-9 problems
}
report read_good $problems

foreach {case reason} {
    garbled  "a field that is not a number"
    nan      "a nan field"
    short    "a row with a field missing"
    cut      "a file cut off in a row"
    header   "the wrong vector names"
    backward "time going backward"
    empty    "a header and no rows"
    missing  "no file"
} {
    set problems {}
    check_fails $reason {plots::read_columns [file join $cases plots_$case.txt] $names} problems
    report read_$case $problems
}

# ---------------------------------------------------------------- figures

set problems {}
set summaries {{cmstep tt: step_final=0.049787, period=0.0088938..0.049782, ringing_pct=0, kick_p2_pct=0.26601}}
check_near "summary figure" [plots::summary_figure $summaries cmstep kick_p2_pct] 0.26601 problems
check_fails "range figure"  {plots::summary_figure $summaries cmstep period} problems
check_fails "absent figure" {plots::summary_figure $summaries cmstep cm_settle_us} problems
check_fails "other bench"   {plots::summary_figure $summaries startup ringing_pct} problems
report summary_figure $problems

set problems {}
check_near "rising edge"  [plots::edge_time {0 1 2 3} {0 0 1.8 1.8}] 2 problems
check_near "falling edge" [plots::edge_time {0 1 2 3} {1.8 1.8 0 0}] 2 problems
check_fails "no edge"     {plots::edge_time {0 1 2} {0.9 0.9 0.9}} problems
report edge_time $problems

# ---------------------------------------------------------------- plot data

# Spectrum of the thd_tone case: fundamental at bin 3, the 2nd harmonic at
# -66 dBc on bin 6, the 3rd at -72 dBc on bin 9, the bin-4 spur at -50 dBc
# among the other bins.
set problems {}
set samples [thd::read_samples [file join $cases thd_tone thd_samples.txt]]
lassign [plots::spectrum $samples] other marked
check_equal "other bins" [llength $other] 55 problems
check_equal "harmonics" [lmap row $marked {lindex $row 2}] {2 3 4 5 6 7 8 9 10} problems
check_near "fundamental" [lindex [lsearch -index 0 -inline $other 3] 1] 0.0 problems
check_near "spur" [lindex [lsearch -index 0 -inline $other 4] 1] -50.0 problems
check_near "2nd" [lindex [lsearch -index 0 -inline $marked 6] 1] -66.0 problems
check_near "3rd" [lindex [lsearch -index 0 -inline $marked 9] 1] -72.0 problems
check_equal "bin 6 is the 2nd" [lindex [lsearch -index 0 -inline $marked 6] 2] 2 problems
check_fails "no fundamental" {plots::spectrum [lrepeat 128 0.0]} problems
report spectrum $problems

# Common mode less ref: (0.95 + 0.87)/2 - 0.9 = 10 mV at the first
# instant, (0.80 + 0.98)/2 - 0.9 = -10 mV at the third, and ref moves in
# the fourth.
set problems {}
if {[catch {plots::sampled_common_mode [file join $cases plots_samples.txt] 4} rows]} {
    lappend problems "good file failed: $rows"
} else {
    foreach row $rows expected {{1 10.0 0.08} {2 0.0 0.0} {3 -10.0 -0.18} {4 2.0 0.3}} {
        foreach value $row number $expected {
            check_near "row $expected" $value $number problems
        }
    }
}
check_fails "count" {plots::sampled_common_mode [file join $cases plots_samples.txt] 128} problems
check_fails "garbled" {plots::sampled_common_mode [file join $cases plots_samples_garbled.txt] 4} problems
check_fails "cut" {plots::sampled_common_mode [file join $cases plots_samples_cut.txt] 4} problems
check_fails "missing" {plots::sampled_common_mode [file join $cases plots_samples_missing.txt] 4} problems
report sampled_common_mode $problems

# Waveforms of the clocked output on a 0.5 ns grid: zero in the sample
# phase, the value of the sample that ends it in the amplify phase, which
# runs 1 ns past each multiple of 100 ns as the bench clocks do. Without p2
# the clock never reaches the amplify phase.
proc write_amplify {path samples {with_p2 1}} {
    set channel [open $path w]
    puts $channel " time plot_difference v(p1) v(p2)"
    for {set step 2400} {$step <= 28000} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set phase [expr {$step % 200}]
        set p1 [expr {$phase >= 4 && $phase < 100 ? 1.8 : 0.0}]
        set p2 [expr {$with_p2 && ($phase >= 107 || $phase < 2) ? 1.8 : 0.0}]
        set index [expr {($step / 200) - 13 + ($phase >= 107 ? 1 : 0)}]
        set index [expr {min(127, max(0, $index))}]
        set value [expr {$p2 > 0 ? [lindex $samples $index] : 0.0}]
        puts $channel [format "%.10e %.10e %.10e %.10e" $time $value $p1 $p2]
    }
    close $channel
}

# The largest sample is the 29th, and the amplify phase that holds its
# instant (4.1 us) runs from 4.0535 to 4.101 us. Reversed, it is the 100th.
set problems {}
set values {}
for {set index 0} {$index < 128} {incr index} {
    lappend values [expr {0.5 * sin(2.0 * acos(-1.0) * 3 * $index / 128.0)}]
}
lset values 28 -0.9
set instants [lmap index [lsearch -all $values *] {expr {1.3e-6 + $index * 100e-9}}]
set largest 0
foreach value $values index [lsearch -all $values *] {
    if {abs($value) > abs([lindex $values $largest])} {
        set largest $index
    }
}
check_equal "largest sample" $largest 28 problems
write_amplify [file join $folder plot_amplify.txt] $values
lassign [plots::read_columns [file join $folder plot_amplify.txt] {time plot_difference v(p1) v(p2)}] \
    times differences p1 p2
set phases [plots::phases $times $p1 $p2]
check_equal "first phase" [lindex $phases 0 0] amplify problems
check_equal "second phase" [lindex $phases 1 0] sample problems
lassign [plots::largest_amplify $phases $instants $values] span point
check_near "amplify start" [lindex $span 0] 4.0535e-6 problems
check_near "amplify end" [lindex $span 1] 4.101e-6 problems
check_near "sample time" [lindex $point 0] 4.1e-6 problems
check_near "sample value" [lindex $point 1] [lindex $values 28] problems
set reversed [lreverse $values]
lassign [plots::largest_amplify $phases $instants $reversed] span point
check_near "reversed sample time" [lindex $point 0] [expr {1.3e-6 + 99 * 100e-9}] problems
write_amplify [file join $folder plot_amplify.txt] $values 0
lassign [plots::read_columns [file join $folder plot_amplify.txt] {time plot_difference v(p1) v(p2)}] \
    times differences p1 p2
check_fails "no amplify phase" {
    plots::largest_amplify [plots::phases $times $p1 $p2] $instants $values
} problems
check_fails "samples without instants" {plots::largest_amplify $phases {} $values} problems
check_fails "no clocks" {plots::phases {0 1 2} {0 0 0} {0 0 0}} problems
report amplify_phase $problems

set problems {}
set rows [plots::window {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6 11e-6 12e-6} \
    {0 1 2 3 4 5 6 7 8 9 10 11 12} 2e-6 1e-6 9e-6]
check_equal "window rows" [llength $rows] 11 problems
check_near "window start" [lindex $rows 0 0] -1.0 problems
check_near "window end" [lindex $rows end 0] 9.0 problems
check_near "window value" [lindex $rows end 1] 11.0 problems
check_fails "short window" {plots::window {0 1e-6 2e-6} {0 1 2} 1e-6 1e-6 1e-6} problems
report window $problems

set problems {}
set path [file join $folder blocks.dat]
plots::write_data $path {{{1 2} {3 4}} {{5 6 7}}}
set channel [open $path r]
set text [read $channel]
close $channel
check_equal "blocks" $text "1 2\n3 4\n\n\n5 6 7\n" problems
check_fails "empty block" {plots::write_data $path {{{1 2}} {}}} problems
report write_data $problems

file delete -force $folder
if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
