#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# noise.tcl   OTA noise and its device groups from .noise
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval noise {
    variable raw_file  noise_contributions.raw
    variable netlists  {run.sp cells.spice}
    variable groups    {pair loads stage2 core_other bias bench}
}

# ---------------------------------------------------------------- raw file

# Returns a dict of vector name to value from an ASCII raw file of one point.
proc noise::read_raw {path} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set count  -1
    set points -1
    set names  {}
    set values {}
    set section header
    foreach line $lines {
        switch $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)$} $line -> count]} { continue }
                if {[regexp {^No\. Points:\s*(\d+)$} $line -> points]} { continue }
                if {$line eq "Variables:"} { set section variables }
            }
            variables {
                if {$line eq "Values:"} { set section values; continue }
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 3 || [lindex $fields 0] != [llength $names]} {
                    error "$path: unexpected variable line '$line'"
                }
                lappend names [lindex $fields 1]
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 0} { continue }
                set value [lindex $fields end]
                if {![regexp $wrdata::number $value]} {
                    error "$path: '$value' is not a number"
                }
                lappend values [expr {double($value)}]
            }
        }
    }
    if {$points != 1} {
        error "$path holds $points points, expected one frequency"
    }
    if {$count != [llength $names] || [llength $values] != $count} {
        error "$path lists $count variables, read [llength $names] names and [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        dict set result $name $value
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $result $name] || [dict get $result $name] <= 0.0} {
            error "$path has no positive $name"
        }
    }
    return $result
}

# ---------------------------------------------------------------- netlist

# Returns a dict of subcircuit name (top for the deck level) to a dict of
# instance name to {master nets}, all in lower case as ngspice names them.
proc noise::read_netlist {paths} {
    set cards {}
    foreach path $paths {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
        set channel [open $path r]
        foreach line [split [read $channel] "\n"] {
            if {[string index $line 0] eq "+" && [llength $cards] > 0} {
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            } else {
                lappend cards $line
            }
        }
        close $channel
    }

    set netlist [dict create top {}]
    set scope top
    foreach card $cards {
        set tokens [regexp -all -inline {\S+} [string tolower $card]]
        set first [lindex $tokens 0]
        if {$first eq ".subckt"} {
            set scope [lindex $tokens 1]
            dict set netlist $scope {}
        } elseif {$first eq ".ends"} {
            set scope top
        } elseif {[string index $first 0] eq "x"} {
            set end [lsearch -glob $tokens *=*]
            if {$end < 0} { set end [llength $tokens] }
            set master [lindex $tokens [expr {$end - 1}]]
            set nets   [lrange $tokens 1 [expr {$end - 2}]]
            dict set netlist $scope $first [list $master $nets]
        }
    }
    return $netlist
}

# Group of the kit device at an instance path. Inside pk_core the device's
# gate net, local to its subcircuit, names its part of the amplifier, which
# serves the schematic leaves and the extracted core alike.
proc noise::classify {netlist path} {
    set scope top
    set in_macro 0
    set in_core  0
    foreach instance [split $path .] {
        if {![dict exists $netlist $scope $instance]} {
            error "instance $instance of $path is not in $scope"
        }
        lassign [dict get $netlist $scope $instance] master nets
        if {$master eq "pk_top"}  { set in_macro 1 }
        if {$master eq "pk_core"} { set in_core 1 }
        set scope $master
    }
    if {!$in_macro} { return bench }
    if {!$in_core}  { return bias }

    set gate [lindex $nets 1]
    switch -glob -- $master {
        *nfet* {
            if {$gate in {inp inn}}           { return pair }
            if {$gate in {ncas vbias ctrl}}   { return stage2 }
        }
        *pfet* {
            if {$gate eq "o1cm"}              { return loads }
            if {$gate in {o1p o1n}}           { return stage2 }
        }
    }
    return core_other
}

# ---------------------------------------------------------------- groups

# Sums each group's output noise power. A device's total is the vector whose
# name no other vector extends with one more field (its generators).
proc noise::group_powers {values netlist} {
    variable groups
    set powers [dict create]
    foreach group $groups { dict set powers $group 0.0 }

    set total 0.0
    foreach name [dict keys $values] {
        if {![string match onoise.m.* $name]} { continue }
        set parent [join [lrange [split $name .] 0 end-1] .]
        if {[dict exists $values $parent]} { continue }
        set path  [join [lrange [split $name .] 2 end-1] .]
        set group [classify $netlist $path]
        set power [expr {[dict get $values $name] ** 2}]
        dict set powers $group [expr {[dict get $powers $group] + $power}]
        set total [expr {$total + $power}]
    }
    set output [dict get $values onoise_spectrum]
    if {abs(sqrt($total) - $output) > 1e-3 * $output} {
        error "device contributions add up to [format %.4g [expr {sqrt($total)}]] V/rtHz against $output"
    }
    return $powers
}

# Figures in nV/rtHz at the OTA's input, through the noise gain of the run.
proc noise::analyze {values netlist} {
    set gain   [expr {[dict get $values onoise_spectrum] / [dict get $values inoise_spectrum]}]
    set powers [group_powers $values $netlist]
    set ota 0.0
    foreach group {pair loads stage2 core_other bias} {
        set ota [expr {$ota + [dict get $powers $group]}]
    }
    set result [dict create noise_gain $gain vn_ota_nv [expr {1e9 * sqrt($ota) / $gain}]]
    foreach group {pair loads stage2} {
        dict set result vn_${group}_nv [expr {1e9 * sqrt([dict get $powers $group]) / $gain}]
    }
    return $result
}

# ---------------------------------------------------------------- main

proc noise::main {} {
    variable raw_file
    variable netlists

    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "noise.tcl: SIGNOFF_DIR is not set"
        exit 1
    }
    set folder $::env(SIGNOFF_DIR)
    set paths {}
    foreach name $netlists { lappend paths [file join $folder $name] }
    if {[catch {
        analyze [read_raw [file join $folder $raw_file]] [read_netlist $paths]
    } result]} {
        puts stderr "noise.tcl: $result"
        exit 1
    }
    puts [format "noise_gain = %.4f" [dict get $result noise_gain]]
    foreach name {vn_ota_nv vn_pair_nv vn_loads_nv vn_stage2_nv} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    noise::main
}
