#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_crossings.tcl   tests of the crossing runner's output check
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# ---------------------------------------------------------------- known answer

# Summary lines and row verdicts are kept, a missed row among them, and the
# closing line is dropped.
set text {cmhold sf_hot: cm_avg=0.90125, sampled=0.8971..0.90016, error_mv=1.2512
cmhold sf_hot vref=0.875: cm_avg=0.87656, error_mv=-9.6679
row cm_ripple, missed on the schematic: 17.5183 mV (at most 2) at sf_hot
row cm_held_ref_low, met on the schematic: -9.66795 mV (at least -15, at most 15) at sf_hot vref=0.875
Not a sign-off. Schematic of pk_iref, pk_bias, pk_core; runs in build/crossings/sf_hot.cmhold/spec}
set problems {}
if {[catch {crossings::kept_lines $text cmhold sf_hot} kept]} {
    lappend problems "failed: $kept"
} elseif {[llength $kept] != 4} {
    lappend problems "kept [llength $kept] lines, expected 4"
} elseif {![string match "row cm_ripple, missed*" [lindex $kept 2]]} {
    lappend problems "missed row not kept"
}
report good $problems

# ---------------------------------------------------------------- outputs that must fail

foreach {name text} {
    fault {cmloop sf_hot: ngspice: measure  unity1  when(TRIG) : out of interval; see build/x/run.log
Not a sign-off.}
    none {cmloop sf_hot: out_cm_mv=0.19, pm_phase1_deg=none
Not a sign-off.}
    silent {SIGNOFF ERROR: there is no corner sf_hot}
    other {cmloop ff_hot: out_cm_mv=0.19, pm_phase1_deg=46.1}
    empty {}
} {
    set problems {}
    if {![catch {crossings::kept_lines $text cmloop sf_hot} kept]} {
        lappend problems "accepted: $kept"
    }
    report $name $problems
}

# ---------------------------------------------------------------- trimmed codes

set problems {}
if {[catch {crossings::parse_codes "tt=18 ss_cold=24 fs_hot=8"} codes]} {
    lappend problems "failed: $codes"
} elseif {$codes ne {tt 18 ss_cold 24 fs_hot 8}} {
    lappend problems "read $codes"
}
report codes $problems

foreach {name text} {
    code_range {tt=18 ss_cold=32}
    code_text  {tt=18 ss_cold=high}
    code_bare  {tt 18}
    code_twice {tt=18 tt=17}
    code_none  {}
} {
    set problems {}
    if {![catch {crossings::parse_codes $text} codes]} {
        lappend problems "accepted: $codes"
    }
    report $name $problems
}

# A deck bench runs at the code given, the trim bench at none.
set problems {}
set command [crossings::command sweeps/crossings.toml ss_cold cmhold 24 build/x]
if {[lsearch -exact $command --at] < 0 || [lindex $command [expr {[lsearch -exact $command --at] + 1}]] ne "code=24"} {
    lappend problems "cmhold command: $command"
}
set command [crossings::command sweeps/crossings.toml ss_cold trim 24 build/x]
if {[lsearch -glob $command code=*] >= 0} {
    lappend problems "trim command: $command"
}
report command $problems

# Summary lines must name the code they ran at.
set text {cmhold ss_cold code=24.0: cm_avg=0.8945, error_mv=-5.51
row cm_held, met on the schematic: -5.51 mV (at least -15, at most 15) at ss_cold code=24.0
Not a sign-off.}
set problems {}
if {[catch {crossings::kept_lines $text cmhold ss_cold 24} kept]} {
    lappend problems "failed: $kept"
} elseif {[llength $kept] != 2} {
    lappend problems "kept [llength $kept] lines, expected 2"
}
report coded $problems

foreach {name code} {code_other 2 code_prefix 240} {
    set problems {}
    if {![catch {crossings::kept_lines $text cmhold ss_cold $code} kept]} {
        lappend problems "accepted at code $code: $kept"
    }
    report $name $problems
}

set problems {}
if {![catch {crossings::kept_lines {cmhold ss_cold: cm_avg=0.8945, error_mv=-5.51} cmhold ss_cold 24} kept]} {
    lappend problems "accepted a line without its code: $kept"
}
report code_missing $problems

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
