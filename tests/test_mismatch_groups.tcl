#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_mismatch_groups.tcl   tests of the one-group mismatch netlist edit
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts mismatch_groups.tcl]

source [file join [file dirname [file normalize [info script]]] testing.tcl]

# ---------------------------------------------------------------- known answer

set netlist {.subckt pk_bias vdd vss en ncas o1cm ref ntail vbias rep sense
XM5[0] rep o1cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XC1 vbias rep sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XM5[1] rep o1cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends}

set problems {}
if {[catch {mismatch_groups::edit $netlist pk_bias [list {pk_bias:XM5\[1\]}]} edited]} {
    lappend problems "failed: $edited"
} else {
    set lines [split $edited "\n"]
    if {[lindex $lines 2] ne "+ sa=0 sb=0 sd=0 mult=\{(group == 0 || group == 10) ? 1 : 1e12\} m=1"} {
        lappend problems "replica PMOS: [lindex $lines 2]"
    }
    if {![string match "XC1 vbias rep * m=1 mult=\{(group == 0 || group == 14) ? 1 : 1e12\}" [lindex $lines 3]]} {
        lappend problems "capacitor: [lindex $lines 3]"
    }
    if {![string match "XM5\\\[1\\\] vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 *" [lindex $lines 4]]} {
        lappend problems "inert device: [lindex $lines 4]"
    }
    if {[llength $lines] != [llength [split $netlist "\n"]]} {
        lappend problems "line count changed"
    }
}
report known_answer $problems

# ---------------------------------------------------------------- netlists that must fail

foreach {name cell text} {
    no_group   pk_bias {XM99 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 mult=1 m=1}
    no_mult    pk_bias {XM5[0] a b c d sky130_fd_pr__pfet_01v8 L=0.18 W=10 m=1}
    two_mults  pk_bias "XM5\[0\] a b c d sky130_fd_pr__pfet_01v8 mult=1\n+ mult=1"
} {
    set problems {}
    if {![catch {mismatch_groups::edit $text $cell} edited]} {
        lappend problems "accepted: $edited"
    }
    report $name $problems
}

if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
