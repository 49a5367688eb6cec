#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_cm_mismatch.tcl   tests of the held common-mode mismatch script
# ----------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts cm_mismatch.tcl]
set cases  [file join $root tests cases]
source $script

source [file join [file dirname [file normalize [info script]]] testing.tcl]

proc check_near {name value expected tolerance problemsName} {
    upvar $problemsName problems
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        lappend problems "$name $value, expected $expected +/- $tolerance"
    }
}

# Runs the script as make does and returns {exit_code output}.
proc run_script {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS"} {
        return [list [lindex $status 2] $output]
    }
    return [list -1 $output]
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    cm_mismatch_test_[pid]]
file mkdir $scratch

# ---------------------------------------------------------------- known answer

# cm_held 1, 2, 3, -6: mean 0, sigma sqrt(50/3), worst -6 in sample 4.
# cm_held_diff_input 2, 4, 6, 8: mean 5, sigma sqrt(20/3), worst 8. The
# plain rows of the same bench must stay out.
set problems {}
set found [cm_mismatch::read_values [file join $cases cm_mismatch_good.csv] tt]
set held [cm_mismatch::statistics [dict get $found cm_held]]
check_near mean  [dict get $held mean]  0.0                0.001 problems
check_near sigma [dict get $held sigma] [expr {sqrt(50.0/3)}] 0.001 problems
check_near worst [dict get $held worst] -6.0               0.001 problems
if {[dict get $held worst_sample] != 4} {
    lappend problems "worst sample [dict get $held worst_sample], expected 4"
}
set diff [cm_mismatch::statistics [dict get $found cm_held_diff_input]]
check_near diff_mean  [dict get $diff mean]  5.0                0.001 problems
check_near diff_sigma [dict get $diff sigma] [expr {sqrt(20.0/3)}] 0.001 problems
check_near diff_worst [dict get $diff worst] 8.0                0.001 problems
report good_statistics $problems

# The whole script writes the table and exits 0.
set problems {}
set output_file [file join $scratch good.txt]
lassign [run_script $output_file tt 4 [file join $cases cm_mismatch_good.csv]] code output
if {$code != 0} {
    lappend problems "exit $code: $output"
} elseif {![file isfile $output_file]} {
    lappend problems "no output file"
} else {
    set channel [open $output_file]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tt\s+error_mv\s+4\s+0\.00\s+4\.08\s+-6\.00\s+4$} $text]} {
        lappend problems "no error_mv line as expected in: $text"
    }
    if {![regexp -line {^tt\s+error_diff_mv\s+4\s+5\.00\s+2\.58\s+8\.00\s+4$} $text]} {
        lappend problems "no error_diff_mv line as expected in: $text"
    }
}
report good_script $problems

# ---------------------------------------------------------------- inputs that must fail

foreach {name arguments} [list \
    missing   [list tt 4 [file join $cases cm_mismatch_absent.csv]] \
    garbled   [list tt 2 [file join $cases cm_mismatch_garbled.csv]] \
    cut       [list tt 2 [file join $cases cm_mismatch_cut.csv]] \
    short     [list tt 3 [file join $cases cm_mismatch_short.csv]] \
    plain     [list tt 2 [file join $cases cm_mismatch_plain.csv]] \
    corner    [list ss_cold 4 [file join $cases cm_mismatch_good.csv]] \
    count     [list tt one [file join $cases cm_mismatch_good.csv]] \
] {
    set problems {}
    set output_file [file join $scratch $name.txt]
    lassign [run_script $output_file {*}$arguments] code output
    if {$code == 0} {
        lappend problems "exit 0, expected a failure: $output"
    }
    if {[file exists $output_file]} {
        lappend problems "wrote $output_file"
    }
    report $name $problems
}

file delete -force $scratch
if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
