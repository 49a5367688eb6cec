#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# cmstep.tcl   common-mode kick overshoot from the cmstep bench
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval cmstep {
    variable file_name cmstep_kicks.txt
    variable period    100e-9
    variable peak_time 20e-9
    variable smallest  1e-3
    variable readings  3

    # kick  lands at  settled from
    variable kicks {
        p1    5.508e-6  6.2e-6
        p2    6.558e-6  7.2e-6
    }
}

# ---------------------------------------------------------------- waveform file

# Returns {times values} from wrdata's two columns, times rising at one step.
proc cmstep::read_waveform {path} {
    set waveform [wrdata::read_evenly $path]
    if {[llength [lindex $waveform 0]] < 3} {
        error "$path holds [llength [lindex $waveform 0]] points"
    }
    return $waveform
}

# ---------------------------------------------------------------- readings

# Value at time, linear between the points on either side.
proc cmstep::value_at {times values time} {
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ([llength $times] - 1)}]
    set position [expr {($time - $first) / $step}]
    set index [expr {int(floor($position))}]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {abs($position - ([llength $times] - 1)) < 1e-6} {
            return [lindex $values end]
        }
        error "time $time lies outside the waveform"
    }
    set fraction [expr {$position - $index}]
    set low  [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

# Average from start to stop, trapezoids on the points between.
proc cmstep::average {times values start stop} {
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ([llength $times] - 1)}]
    set previous_time  $start
    set previous_value [value_at $times $values $start]
    set area 0.0
    set index [expr {int(floor(($start - $first) / $step)) + 1}]
    while {$index < [llength $times] && [lindex $times $index] < $stop} {
        set time  [lindex $times $index]
        set value [lindex $values $index]
        set area [expr {$area + ($time - $previous_time) * ($value + $previous_value) / 2.0}]
        set previous_time  $time
        set previous_value $value
        incr index
    }
    set value [value_at $times $values $stop]
    set area [expr {$area + ($stop - $previous_time) * ($value + $previous_value) / 2.0}]
    return [expr {$area / ($stop - $start)}]
}

# Value farthest from level between start and stop.
proc cmstep::extreme {times values start stop level} {
    set found [value_at $times $values $start]
    foreach time $times value $values {
        if {$time > $start && $time <= $stop && abs($value - $level) > abs($found - $level)} {
            set found $value
        }
    }
    return $found
}

# Largest overshoot past the settled level, against the kick's sign, as a
# share of the kick. Readings that stay on the kick's side give 0.
proc cmstep::worst_share {kick settled readings} {
    set sign [expr {$kick > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach reading $readings {
        set share [expr {$sign * ($settled - $reading) / abs($kick)}]
        if {$share > $worst} {
            set worst $share
        }
    }
    return $worst
}

# One kick: its height from the period before it to the peak, the settled
# level over three periods, and the overshoot read at the next three
# sampling instants and over the three periods that follow the landing.
proc cmstep::kick {times values landing settled_from} {
    variable period
    variable peak_time
    variable smallest
    variable readings

    set base [average $times $values [expr {$landing - $period}] $landing]
    set peak [extreme $times $values $landing [expr {$landing + $peak_time}] $base]
    set height [expr {$peak - $base}]
    if {abs($height) < $smallest} {
        error "kick at $landing s is [format %.3g [expr {1000.0 * $height}]] mV, below [expr {1000.0 * $smallest}] mV"
    }

    set settled_periods {}
    for {set k 0} {$k < 3} {incr k} {
        set start [expr {$settled_from + $k * $period}]
        lappend settled_periods [average $times $values $start [expr {$start + $period}]]
    }
    set settled [expr {([lindex $settled_periods 0] + [lindex $settled_periods 1] \
        + [lindex $settled_periods 2]) / 3.0}]

    set sampled {}
    set averaged {}
    set instant [expr {(floor($landing / $period + 1e-6) + 1) * $period}]
    for {set k 0} {$k < $readings} {incr k} {
        lappend sampled [value_at $times $values [expr {$instant + $k * $period}]]
        set start [expr {$landing + $k * $period}]
        lappend averaged [average $times $values $start [expr {$start + $period}]]
    }

    set sampled_share  [worst_share $height $settled $sampled]
    set averaged_share [worst_share $height $settled $averaged]
    return [dict create \
        height_mv    [expr {1000.0 * $height}] \
        settled_mv   [expr {1000.0 * ($settled - $base)}] \
        sampled_pct  [expr {100.0 * $sampled_share}] \
        averaged_pct [expr {100.0 * $averaged_share}] \
        pct          [expr {100.0 * max($sampled_share, $averaged_share)}]]
}

proc cmstep::analyze {path} {
    variable kicks
    lassign [read_waveform $path] times values
    set results [dict create]
    foreach {name landing settled_from} $kicks {
        dict set results $name [kick $times $values $landing $settled_from]
    }
    return $results
}

# ---------------------------------------------------------------- main

proc cmstep::main {} {
    variable file_name

    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "cmstep.tcl: SIGNOFF_DIR is not set"
        exit 1
    }
    set path [file join $::env(SIGNOFF_DIR) $file_name]
    if {[catch {analyze $path} results]} {
        puts stderr "cmstep.tcl: $results"
        exit 1
    }
    dict for {name result} $results {
        puts [format "kick_%s_mv = %.4f" $name [dict get $result height_mv]]
        puts [format "kick_%s_settled_mv = %.4f" $name [dict get $result settled_mv]]
        puts [format "kick_%s_sampled_pct = %.4f" $name [dict get $result sampled_pct]]
        puts [format "kick_%s_averaged_pct = %.4f" $name [dict get $result averaged_pct]]
        puts [format "kick_%s_pct = %.4f" $name [dict get $result pct]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cmstep::main
}
