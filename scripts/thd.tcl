#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# thd.tcl   THD and swing from the thd bench samples
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval thd {
    variable file_name       thd_samples.txt
    variable sample_count    128
    variable fundamental_bin 3
    variable last_harmonic   10
    variable pi              [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------- sample file

proc thd::read_samples {path} {
    variable sample_count

    lassign [wrdata::read_evenly $path] times values
    if {[llength $values] != $sample_count} {
        error "$path holds [llength $values] samples, expected $sample_count"
    }
    return $values
}

# ---------------------------------------------------------------- spectrum

# Amplitude of one DFT bin, as the peak of the sine it stands for.
proc thd::bin_amplitude {values bin} {
    variable pi
    set count [llength $values]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {2.0 * $pi * $bin * $index / $count}]
        set real      [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    set magnitude [expr {hypot($real, $imaginary) / $count}]
    if {$bin == 0 || 2 * $bin == $count} {
        return $magnitude
    }
    return [expr {2.0 * $magnitude}]
}

# Harmonic h lies at bin h x 3 folded into 0 to 64. With 3 cycles in 128
# samples, harmonics 2 to 10 fall on bins 6 to 30 and none folds. Harmonics
# 22 to 117 alias onto other bins, so they are not counted. Bin 0 holds the
# output offset and is never counted.
proc thd::harmonic_bin {harmonic count fundamental} {
    set bin [expr {($harmonic * $fundamental) % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

proc thd::analyze {values} {
    variable fundamental_bin
    variable last_harmonic

    set count [llength $values]
    set fundamental [bin_amplitude $values $fundamental_bin]
    if {$fundamental <= 0.0} {
        error "no fundamental at bin $fundamental_bin"
    }

    set used [dict create 0 dc $fundamental_bin fundamental]
    set levels [dict create]
    set harmonic_power 0.0
    for {set harmonic 2} {$harmonic <= $last_harmonic} {incr harmonic} {
        set bin [harmonic_bin $harmonic $count $fundamental_bin]
        if {[dict exists $used $bin]} {
            error "harmonic $harmonic folds onto bin $bin, already counted as [dict get $used $bin]"
        }
        dict set used $bin $harmonic
        set amplitude [bin_amplitude $values $bin]
        set harmonic_power [expr {$harmonic_power + $amplitude * $amplitude}]
        if {$amplitude > 0.0} {
            dict set levels $harmonic [expr {20.0 * log10($amplitude / $fundamental)}]
        } else {
            dict set levels $harmonic -inf
        }
    }
    if {$harmonic_power <= 0.0} {
        error "harmonics 2 to $last_harmonic are exactly zero"
    }

    return [dict create \
        thd_db    [expr {10.0 * log10($harmonic_power / ($fundamental * $fundamental))}] \
        swing_vpp [expr {2.0 * $fundamental}] \
        levels    $levels]
}

# THD and swing for a fundamental at any odd bin k. Harmonics 2 to 10 fold
# to (h k mod 128), and for an odd k no two of them meet on one bin, nor on
# DC or the fundamental.
proc thd::folded {values bin} {
    variable last_harmonic
    set fundamental [bin_amplitude $values $bin]
    if {$fundamental <= 0.0} {
        error "no fundamental at bin $bin"
    }
    set bins {}
    for {set harmonic 2} {$harmonic <= $last_harmonic} {incr harmonic} {
        set folded [harmonic_bin $harmonic [llength $values] $bin]
        if {$folded == 0 || $folded == $bin || $folded in $bins} {
            error "harmonic $harmonic of bin $bin folds onto bin $folded, already counted"
        }
        lappend bins $folded
    }
    set power 0.0
    foreach folded $bins {
        set amplitude [bin_amplitude $values $folded]
        set power [expr {$power + $amplitude * $amplitude}]
    }
    if {$power <= 0.0} {
        error "harmonics of bin $bin are exactly zero"
    }
    return [list [expr {10.0 * log10($power / ($fundamental * $fundamental))}] \
                 [expr {2.0 * $fundamental}]]
}

# ---------------------------------------------------------------- main

proc thd::main {} {
    variable file_name

    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "thd.tcl: SIGNOFF_DIR is not set"
        exit 1
    }
    set path [file join $::env(SIGNOFF_DIR) $file_name]
    if {[catch {analyze [read_samples $path]} result]} {
        puts stderr "thd.tcl: $result"
        exit 1
    }
    puts [format "thd_db = %.3f" [dict get $result thd_db]]
    puts [format "swing_vpp = %.5f" [dict get $result swing_vpp]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    thd::main
}
