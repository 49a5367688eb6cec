#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_headroom.tcl   tests of the headroom recorder's output check
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts headroom.tcl]

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# ---------------------------------------------------------------- known answer

set good {headroom fs_hot: closure_mv=2.4e-12, outp_mv=1289.9, outn_mv=496.76, driver_high_mv=207.71, driver_low_mv=1010.6, cascode_high_mv=913.46, cascode_low_mv=139.3, sink_bias_high_mv=90.666, sink_ctrl_high_mv=95.303, sink_bias_low_mv=51.675, sink_ctrl_low_mv=-6.31
Not a sign-off. Schematic of pk_iref, pk_bias, pk_core; runs in build/headroom/fs_hot/spec}
set problems {}
if {[catch {headroom::kept_line $good fs_hot} kept]} {
    lappend problems "failed: $kept"
} elseif {![string match "headroom fs_hot: closure_mv=*sink_ctrl_low_mv=-6.31" $kept]} {
    lappend problems "kept $kept"
}
report good $problems

# ---------------------------------------------------------------- outputs that must fail

foreach {name text} {
    closure_only {headroom fs_hot: closure_mv=3.2
Not a sign-off.}
    one_missing {headroom fs_hot: closure_mv=0, driver_high_mv=207.7, driver_low_mv=1010.6, cascode_high_mv=913.4, cascode_low_mv=139.3, sink_bias_high_mv=90.6, sink_ctrl_high_mv=95.3, sink_bias_low_mv=51.6}
    garbled {headroom fs_hot: closure_mv=0, driver_high_mv=207.7, driver_low_mv=1010.6, cascode_high_mv=913.4, cascode_low_mv=nan, sink_bias_high_mv=90.6, sink_ctrl_high_mv=95.3, sink_bias_low_mv=51.6, sink_ctrl_low_mv=56.3}
    other_corner {headroom ss_hot: closure_mv=0, driver_high_mv=207.7, driver_low_mv=1010.6, cascode_high_mv=913.4, cascode_low_mv=139.3, sink_bias_high_mv=90.6, sink_ctrl_high_mv=95.3, sink_bias_low_mv=51.6, sink_ctrl_low_mv=56.3}
    empty {}
} {
    set problems {}
    if {![catch {headroom::kept_line $text fs_hot} kept]} {
        lappend problems "accepted: $kept"
    }
    report $name $problems
}

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
