#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_model_fit.tcl   tests of the model's parameter fits
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] testing.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}]
}

# Runs a script that must raise an error whose message matches a pattern.
proc refuses {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![regexp -- $pattern $message]} {
        return "wrong message: $message"
    }
    return {}
}

# ---------------------------------------------------------------- figures

set log "a0_db               =  5.2e+01\na0_db = 52.135\nbeta = 0.31\nslew = fast\n"
set problems {}
if {![near [::pk_fit::figure $log a0_db] 52.135 1e-9]} { lappend problems "a0_db read wrong" }
lappend problems {*}[refuses {::pk_fit::figure $log gain} {no figure gain}]
lappend problems {*}[refuses {::pk_fit::figure $log slew} {not a number}]
lappend problems {*}[refuses {::pk_fit::figure "beta = 1\nbeta = 2\n" beta} {more than once}]
lappend problems {*}[refuses {::pk_fit::figure "beta = nan\n" beta} {not a number}]
report figures $problems

set folder [file join $root build test_model_fit]
file mkdir $folder
set good [file join $folder good.txt]
set bad  [file join $folder bad.txt]
set handle [open $good w]; puts $handle " 1.0  2.0\n 3.0 -4.5e-3"; close $handle
set handle [open $bad w];  puts $handle " 1.0  2.0\n 3.0"; close $handle
set problems {}
if {[::pk_fit::read_columns $good 2] ne {{1.0 2.0} {3.0 -4.5e-3}}} { lappend problems "columns read wrong" }
lappend problems {*}[refuses {::pk_fit::read_columns $bad 2} {expected 2 numbers}]
lappend problems {*}[refuses {::pk_fit::read_columns [file join $folder none.txt] 2} {no data file}]
report columns $problems

# ---------------------------------------------------------------- compression

# A known transfer, vin = (v + 0.01 v^2 - 0.05 v^3 + 0.2 v^5 - 0.1 v^7)/400
# + 1e-4, must come back.
set rows {}
for {set index -20} {$index <= 20} {incr index} {
    set output [expr {$index * 0.05}]
    lappend rows [list $output [expr {($output + 0.01 * $output ** 2 - 0.05 * $output ** 3 + 0.2 * $output ** 5 - 0.1 * $output ** 7) / 400.0 + 1e-4}]]
}
set fit [::pk_fit::compression $rows 0.9]
set problems {}
if {![near [dict get $fit a0] 400.0 1e-6]} { lappend problems "a0 [dict get $fit a0]" }
if {![near [dict get $fit k2] 0.01 1e-4]}  { lappend problems "k2 [dict get $fit k2]" }
if {![near [dict get $fit k3] -0.05 1e-5]} { lappend problems "k3 [dict get $fit k3]" }
if {![near [dict get $fit k5] 0.2 1e-5]}   { lappend problems "k5 [dict get $fit k5]" }
if {![near [dict get $fit k7] -0.1 1e-5]}  { lappend problems "k7 [dict get $fit k7]" }
if {![near [::pk_fit::relative_gain $fit 0.8] [expr {1.0 / (1.0 + 0.016 - 0.096 + 0.4096 - 0.183501)}] 1e-5]} {
    lappend problems "relative gain at 0.8 V [::pk_fit::relative_gain $fit 0.8]"
}
if {[dict get $fit points] != 37}           { lappend problems "[dict get $fit points] points used, 37 lie within 0.9 V" }
lappend problems {*}[refuses {::pk_fit::compression [lrange $rows 15 20] 0.9} {6 points for 6 coefficients}]
set falling [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
lappend problems {*}[refuses {::pk_fit::compression $falling 0.9} {not positive}]
report compression $problems

set problems {}
set transfer [::pk_fit::stage_transfer {0 0.1 -0.1 0.9} {0 0.198 -0.198 1.5} 0.3 2.0 0.5]
if {[llength $transfer] != 3} { lappend problems "overdrive level kept" }
if {![near [lindex $transfer 1 1] [expr {0.3 * 0.002}] 1e-9]} { lappend problems "input [lindex $transfer 1 1]" }
lappend problems {*}[refuses {::pk_fit::stage_transfer {0 0.1} {0} 0.3 2.0 0.5} {readings for 2 levels}]
report stage_transfer $problems

# ---------------------------------------------------------------- poles

# Phase margin of a two-pole amplifier with poles at 1 MHz and 300 MHz. The
# fit places the first pole from a0 and the unity-gain frequency alone, so
# it is held to 1 %.
set first  1e6
set second 3e8
set a0     200.0
set low    1e6
set high   1e10
for {set step 0} {$step < 200} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    set magnitude [expr {$a0 / sqrt((1 + ($middle / $first) ** 2) * (1 + ($middle / $second) ** 2))}]
    if {$magnitude > 1.0} { set low $middle } else { set high $middle }
}
set unity  $middle
set margin [expr {180.0 - (atan($unity / $first) + atan($unity / $second)) * 180.0 / acos(-1.0)}]
set problems {}
if {![near [::pk_fit::second_pole $a0 $unity $margin] $second 1e-2]} {
    lappend problems "second pole [::pk_fit::second_pole $a0 $unity $margin]"
}
if {![near [::pk_fit::second_pole $a0 $unity 89.5] [expr {10.0 * $unity}] 1e-9]} {
    lappend problems "a margin beyond 89 deg does not give ten times the unity-gain frequency"
}
lappend problems {*}[refuses {::pk_fit::second_pole $a0 $unity -10} {leaves no room}]
report second_pole $problems

# ---------------------------------------------------------------- common mode

set problems {}
set errors {}
for {set cycle 0} {$cycle < 20} {incr cycle} {
    lappend errors [expr {0.8 + 50.0 * 0.6 ** $cycle}]
}
if {![near [::pk_fit::decay $errors] 0.6 1e-9]} { lappend problems "decay [::pk_fit::decay $errors]" }
if {![near [::pk_fit::settled $errors 0.6] 0.8 1e-9]} {
    lappend problems "settled [::pk_fit::settled $errors 0.6], expected 0.8"
}
lappend problems {*}[refuses {::pk_fit::decay {50 30 35 20 12}} {not a decay}]
lappend problems {*}[refuses {::pk_fit::decay {5 5 4 3}} {moved nothing}]
lappend problems {*}[refuses {::pk_fit::decay {50 49 48 47}} {ratios in reach}]
lappend problems {*}[refuses {::pk_fit::decay {50 20}} {2 samples}]
report decay $problems

file delete -force $folder

if {$failures > 0} {
    puts "$failures case(s) failed"
    exit 1
}
