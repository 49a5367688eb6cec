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

# Phase of a two-pole amplifier with poles at 1 MHz and 300 MHz, read at
# two, two and a half and three times its unity-gain frequency. The fit
# places the first pole from a0 and the unity-gain frequency alone, so it
# is held to 1 %, which a factor of two in either pole would break.
proc two_pole_phase {frequency first second} {
    return [expr {-(atan($frequency / $first) + atan($frequency / $second)) * 180.0 / acos(-1.0)}]
}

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
set phases {}
foreach multiple {2 2.5 3} {
    set frequency [expr {$multiple * $unity}]
    lappend phases $frequency [two_pole_phase $frequency $first $second]
}
set problems {}
set fitted [::pk_fit::second_pole $a0 $unity $phases]
if {![near $fitted $second 1e-2]} {
    lappend problems "second pole $fitted, expected $second"
}
foreach {frequency degrees} $phases {
    lappend farther $frequency [two_pole_phase $frequency $first [expr {2.0 * $second}]]
}
if {![near [::pk_fit::second_pole $a0 $unity $farther] [expr {2.0 * $second}] 2e-2]} {
    lappend problems "a second pole twice as far gives [::pk_fit::second_pole $a0 $unity $farther]"
}
lappend problems {*}[refuses {::pk_fit::second_pole $a0 $unity {}} {must be pairs}]
lappend problems {*}[refuses {::pk_fit::second_pole $a0 $unity [lrange $phases 0 2]} {must be pairs}]
lappend problems {*}[refuses {::pk_fit::second_pole $a0 $unity [list 3e8 -85.0 6e8 -100.0]} {leaves no second pole}]
lappend problems {*}[refuses {::pk_fit::second_pole $a0 $unity [list 3e8 nan 6e8 -100.0]} {not a frequency and a phase}]
lappend problems {*}[refuses {::pk_fit::second_pole 0.5 $unity $phases} {not above 1}]
report second_pole $problems

# Phases as the openloop deck prints them, one per line.
set log "phase_deg = 2 -108.6\nphase_deg = 2.5 -115.8\nphase_deg = 3 -122.7\n"
set problems {}
if {[::pk_fit::rows $log phase_deg 2] ne {{2.0 -108.6} {2.5 -115.8} {3.0 -122.7}}} {
    lappend problems "rows read wrong: [::pk_fit::rows $log phase_deg 2]"
}
lappend problems {*}[refuses {::pk_fit::rows $log unity_deg 2} {no figure unity_deg}]
lappend problems {*}[refuses {::pk_fit::rows "phase_deg = 2\n" phase_deg 2} {expected 2 numbers}]
lappend problems {*}[refuses {::pk_fit::rows "phase_deg = 2 x\n" phase_deg 2} {not a number}]
report rows $problems

# ---------------------------------------------------------------- sampling network

# A known delay, 2.6 ns - 0.1 ns/V^2 v^2 - 0.4 ns/V^4 v^4 + 2 ns/V^6 v^6,
# must come back from eleven levels.
set rows {}
foreach level {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5} {
    lappend rows [list $level [expr {2.6e-9 - 1e-10 * $level ** 2 - 4e-10 * $level ** 4 + 2e-9 * $level ** 6}]]
}
set fit [::pk_fit::sample_delay $rows]
set problems {}
if {![near [dict get $fit tau0] 2.6e-9 1e-6]} { lappend problems "tau0 [dict get $fit tau0]" }
if {![near [dict get $fit tau2] -1e-10 1e-3]} { lappend problems "tau2 [dict get $fit tau2]" }
if {![near [dict get $fit tau4] -4e-10 1e-3]} { lappend problems "tau4 [dict get $fit tau4]" }
if {![near [dict get $fit tau6] 2e-9 1e-3]}   { lappend problems "tau6 [dict get $fit tau6]" }
if {abs([dict get $fit tau8]) > 1e-11}         { lappend problems "tau8 [dict get $fit tau8]" }
if {![near [::pk_fit::delay_at $fit 0.4] [expr {2.6e-9 - 1.6e-11 - 1.024e-11 + 8.192e-12}] 1e-6]} {
    lappend problems "delay at 0.4 V [::pk_fit::delay_at $fit 0.4]"
}
lappend problems {*}[refuses {::pk_fit::sample_delay [lrange $rows 0 4]} {5 points for 5 coefficients}]
lappend problems {*}[refuses {::pk_fit::sample_delay [linsert $rows 0 {0.05 -1e-9}]} {not positive}]
report sample_delay $problems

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

# A known common mode, 0.9 V + 20 mV/V^2 v^2 + 50 mV/V^2 s with 40 mV left
# of the start-up, on levels held three periods each, must come back with
# its memory states.
set outputs {}
foreach level {0 0.3 -0.3 0.6 -0.6 0.8 -0.8} {
    lappend outputs $level $level $level
}
set memory 0.0
set previous 0.0
set cms {}
set states {}
foreach output $outputs {
    set memory [expr {0.8 * $memory + 0.2 * $previous ** 2}]
    lappend cms [expr {0.9 + 0.02 * $output ** 2 + 0.05 * $memory + 0.04 * 0.8 ** [llength $states]}]
    lappend states $memory
    set previous $output
}
set fit [::pk_fit::kick_memory $outputs $cms 0.8]
set problems {}
if {![near [dict get $fit offset] 0.9 1e-9]}  { lappend problems "offset [dict get $fit offset]" }
if {![near [dict get $fit kick] 0.02 1e-6]}   { lappend problems "kick [dict get $fit kick]" }
if {![near [dict get $fit memory] 0.05 1e-6]} { lappend problems "memory [dict get $fit memory]" }
if {![near [dict get $fit start] 0.04 1e-6]}  { lappend problems "start [dict get $fit start]" }
if {![near [lindex [dict get $fit states] 4] [lindex $states 4] 1e-12]} {
    lappend problems "state [lindex [dict get $fit states] 4], expected [lindex $states 4]"
}
lappend problems {*}[refuses {::pk_fit::kick_memory $outputs [lrange $cms 1 end] 0.8} {common-mode readings for}]
lappend problems {*}[refuses {::pk_fit::kick_memory {0 0.1 0.2} {0.9 0.9 0.9} 0.8} {3 readings}]
lappend problems {*}[refuses {::pk_fit::kick_memory $outputs $cms 1.0} {not between 0 and 1}]
report kick_memory $problems

# Input error 1 mV + 0.01/V x 0.8 V x cm at a held 0.8 V output.
set rows {}
foreach cm {0.90 0.91 0.93 0.95 0.95} {
    lappend rows [list [expr {1e-3 + 0.01 * 0.8 * $cm}] $cm]
}
set problems {}
if {![near [::pk_fit::cm_coupling $rows 0.8] 0.01 1e-6]} {
    lappend problems "coupling [::pk_fit::cm_coupling $rows 0.8], expected 0.01"
}
lappend problems {*}[refuses {::pk_fit::cm_coupling $rows 0.05} {too small}]
lappend problems {*}[refuses {::pk_fit::cm_coupling [lrange $rows 0 1] 0.8} {2 readings}]
lappend problems {*}[refuses {::pk_fit::cm_coupling {{1e-3 0.9} {1e-3 0.9} {1e-3 0.9}} 0.8} {moved 0.0 V only}]
report cm_coupling $problems

file delete -force $folder

if {$failures > 0} {
    puts "$failures case(s) failed"
    exit 1
}
