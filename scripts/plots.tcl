#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl   datasheet plots from the thd, cmstep and startup runs
# ----------------------------------------------------------------------------

set plots_folder [file dirname [file normalize [info script]]]
source [file join $plots_folder thd.tcl]
source [file join $plots_folder crossings.tcl]

namespace eval plots {
    variable config    signoff/phase_keeper.toml
    variable corner    tt
    variable benches   {thd cmstep startup}
    variable out       build/plots
    variable scripts   doc/plots
    variable largest   100000
    variable number    $wrdata::number
}

# ---------------------------------------------------------------- data files

# Columns of a wrdata file written with wr_singlescale and wr_vecnames. The
# header must give exactly the names, and every field must be a number.
# Returns one list per column.
proc plots::read_columns {path names} {
    variable number
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text "\n"] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$path: header '[join $header]', expected '[join $names]'"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "line $line_number of $path: expected $count fields, got '$line'"
        }
        for {set index 0} {$index < $count} {incr index} {
            set field [lindex $fields $index]
            if {![regexp $number $field]} {
                error "line $line_number of $path: '$field' is not a number"
            }
            lset columns $index end+1 [expr {double($field)}]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two rows"
    }
    set previous -inf
    foreach time [lindex $columns 0] {
        if {$time < $previous} {
            error "$path: [lindex $names 0] goes backward at $time"
        }
        set previous $time
    }
    return $columns
}

# Rows of a gnuplot data file, blocks apart by two blank lines.
proc plots::write_data {path blocks} {
    set texts {}
    foreach rows $blocks {
        if {[llength $rows] == 0} {
            error "empty block for $path"
        }
        set lines {}
        foreach row $rows {
            lappend lines [join $row " "]
        }
        lappend texts [join $lines "\n"]
    }
    set channel [open $path w]
    puts $channel [join $texts "\n\n\n"]
    close $channel
}

# ---------------------------------------------------------------- plot data

# Rows {bin level_dbc} for bins 1 to half the count, and {bin level
# harmonic} for harmonics 2 to 10, relative to the fundamental.
proc plots::spectrum {values} {
    set count [llength $values]
    set fundamental [thd::bin_amplitude $values $thd::fundamental_bin]
    if {$fundamental <= 0.0} {
        error "no fundamental at bin $thd::fundamental_bin"
    }
    set harmonics [dict create]
    for {set harmonic 2} {$harmonic <= $thd::last_harmonic} {incr harmonic} {
        dict set harmonics [thd::harmonic_bin $harmonic $count $thd::fundamental_bin] $harmonic
    }
    set other {}
    set marked {}
    for {set bin 1} {2 * $bin <= $count} {incr bin} {
        set amplitude [thd::bin_amplitude $values $bin]
        set level [expr {$amplitude > 0.0 ? max(20.0 * log10($amplitude / $fundamental), -200.0) : -200.0}]
        if {[dict exists $harmonics $bin]} {
            lappend marked [list $bin [format %.3f $level] [dict get $harmonics $bin]]
        } else {
            lappend other [list $bin [format %.3f $level]]
        }
    }
    return [list $other $marked]
}

# Rows {instant common_mode_less_ref_mv difference_v} from the outputs and
# ref at the sampling instants, counted from 1.
proc plots::sampled_common_mode {path count} {
    lassign [read_columns $path {sample_time plot_outp plot_outn plot_ref}] times outp outn ref
    if {[llength $times] != $count} {
        error "$path holds [llength $times] samples, expected $count"
    }
    set rows {}
    set instant 0
    foreach p $outp n $outn level $ref {
        incr instant
        lappend rows [list $instant [format %.4f [expr {1000.0 * (($p + $n) / 2.0 - $level)}]] \
            [format %.6f [expr {$p - $n}]]]
    }
    return $rows
}

# Phases {name start end}, where p1 or p2 is above half the supply.
proc plots::phases {times p1 p2} {
    set supply [tcl::mathfunc::max {*}$p1 {*}$p2]
    if {$supply <= 0.0} {
        error "the clocks never rise"
    }
    set phases {}
    set phase {}
    set phase_start [lindex $times 0]
    foreach time $times level1 $p1 level2 $p2 {
        set now [expr {$level1 > $supply / 2 ? "sample" : ($level2 > $supply / 2 ? "amplify" : "")}]
        if {$now ne $phase} {
            if {$phase ne ""} {
                lappend phases [list $phase $phase_start $time]
            }
            set phase $now
            set phase_start $time
        }
    }
    if {$phase ne ""} {
        lappend phases [list $phase $phase_start [lindex $times end]]
    }
    return $phases
}

# The amplify phase {start end} that holds the sampling instant of the
# largest sample, and that instant {time value}.
proc plots::largest_amplify {phases sample_times samples} {
    if {[llength $samples] == 0 || [llength $samples] != [llength $sample_times]} {
        error "[llength $samples] samples at [llength $sample_times] instants"
    }
    set largest 0
    for {set index 0} {$index < [llength $samples]} {incr index} {
        if {abs([lindex $samples $index]) > abs([lindex $samples $largest])} {
            set largest $index
        }
    }
    set sample_time [lindex $sample_times $largest]
    foreach entry $phases {
        lassign $entry name low high
        if {$name eq "amplify" && $low < $sample_time && $high > $sample_time} {
            return [list [list $low $high] [list $sample_time [lindex $samples $largest]]]
        }
    }
    error "no amplify phase holds the sample at $sample_time s"
}

# Time of the first crossing of half the final level, rising or falling.
proc plots::edge_time {times levels} {
    set final [lindex $levels end]
    set first [lindex $levels 0]
    set middle [expr {($first + $final) / 2.0}]
    if {abs($final - $first) < 0.5} {
        error "no edge: level goes from $first to $final"
    }
    foreach time $times level $levels {
        if {($final > $first && $level > $middle) || ($final < $first && $level < $middle)} {
            return $time
        }
    }
    error "no crossing of $middle"
}

# Rows {time_us value} from start - before to start + after, times in us
# from start.
proc plots::window {times values start before after} {
    set rows {}
    foreach time $times value $values {
        set offset [expr {$time - $start}]
        if {$offset >= -$before && $offset <= $after} {
            lappend rows [list [format %.5f [expr {1e6 * $offset}]] [format %.6f $value]]
        }
    }
    if {[llength $rows] < 10} {
        error "[llength $rows] points in the window at $start s"
    }
    return $rows
}

# ---------------------------------------------------------------- figures

proc plots::summary_figure {summaries bench name} {
    variable number
    foreach line $summaries {
        if {[string match "$bench *" $line] && [regexp "\[ :,\]$name=(\[^, \]+)" $line -> value]} {
            if {![regexp $number $value]} {
                error "$bench figure $name is '$value'"
            }
            return $value
        }
    }
    error "no figure $name in the $bench summary"
}

# ---------------------------------------------------------------- runs

proc plots::signoff_runs {} {
    variable config
    variable corner
    variable benches
    variable out

    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 \
        -j 2 --out [file join $out signoff]]
    puts "---- [join $command]"
    set status [catch {exec {*}$command 2>@1} text]
    puts $text
    set summaries {}
    foreach bench $benches {
        lappend summaries [lindex [crossings::kept_lines $text $bench $corner] 0]
    }
    if {$status != 0 && ![regexp -line {^row \S+, missed} $text]} {
        error "signoff sim failed"
    }
    return $summaries
}

proc plots::run_folder {bench} {
    variable out
    variable corner
    return [file join $out signoff spec $bench $corner]
}

# ---------------------------------------------------------------- captions

# Last commit of the design, benches and sign-off configuration, marked
# when the tree differs from it.
proc plots::revision {} {
    set design {xschem spice layout benches signoff}
    set commit [exec git log -1 --format=%h -- {*}$design]
    if {$commit eq ""} {
        error "no commit holds the design"
    }
    if {[exec git status --porcelain -- {*}$design] ne ""} {
        append commit " with local changes"
    }
    return $commit
}

# gnuplot on one script, the strings passed as variables.
proc plots::draw {name data heading note {extra {}}} {
    variable scripts
    variable largest
    set output [file join doc $name.png]
    set settings [format {data='%s'; output='%s'; heading='%s'; note='%s'} $data $output \
        [string map {' ''} $heading] [string map {' ''} $note]]
    if {$extra ne ""} {
        append settings "; $extra"
    }
    exec gnuplot -e $settings [file join $scripts $name.gp] 2>@1
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    if {[file size $output] > $largest} {
        error "$output is [file size $output] bytes, over $largest"
    }
    puts "$output: [file size $output] bytes"
}

# ---------------------------------------------------------------- main

proc plots::main {} {
    variable out
    variable corner

    if {[auto_execok gnuplot] eq ""} {
        error "no gnuplot on PATH"
    }
    file mkdir [file join $out data]
    set summaries [signoff_runs]
    set thd_folder     [run_folder thd]
    set cmstep_folder  [run_folder cmstep]
    set startup_folder [run_folder startup]

    set run "signoff sim at $corner, extracted pk_core, design of commit [revision]; make plots"
    set data [file join $out data]

    # thd spectrum, from signoff's own samples
    set samples [thd::read_samples [file join [run_folder thd] thd_samples.txt]]
    set thd_db [summary_figure $summaries thd thd_db]
    write_data [file join $data thd_spectrum.dat] [spectrum $samples]
    draw thd_spectrum [file join $data thd_spectrum.dat] \
        [format "thd at %s: spectrum of the 128 output samples, THD %.1f dB" $corner $thd_db] $run

    # common mode at the same instants
    set rows [sampled_common_mode [file join $thd_folder plot_samples.txt] [llength $samples]]
    foreach row $rows sample $samples {
        if {abs([lindex $row 2] - $sample) > 1e-5} {
            error "plot sample [lindex $row 2] V differs from the THD sample $sample V"
        }
    }
    write_data [file join $data thd_common_mode.dat] [list $rows]
    set levels [lmap row $rows {lindex $row 1}]
    draw thd_common_mode [file join $data thd_common_mode.dat] \
        [format "thd at %s: output common mode less ref at the sampling instants, %.1f to %.1f mV" \
            $corner [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]] $run

    # amplify phase of the largest sample
    lassign [read_columns [file join $thd_folder plot_amplify.txt] {time plot_difference v(p1) v(p2)}] \
        times differences p1 p2
    lassign [read_columns [file join $thd_folder plot_samples.txt] {sample_time plot_outp plot_outn plot_ref}] \
        sample_times
    lassign [largest_amplify [phases $times $p1 $p2] $sample_times $samples] span point
    lassign $span start end
    set rows {}
    foreach time $times difference $differences level1 $p1 level2 $p2 {
        if {$time >= $start - 8e-9 && $time <= $end + 8e-9} {
            lappend rows [list [format %.4f [expr {1e9 * $time}]] [format %.6f $difference] \
                [format %.4f $level1] [format %.4f $level2]]
        }
    }
    lassign $point sample_time sample_value
    write_data [file join $data amplify_phase.dat] \
        [list $rows [list [list [format %.4f [expr {1e9 * $sample_time}]] $sample_value]]]
    draw amplify_phase [file join $data amplify_phase.dat] \
        "thd at $corner: outp - outn over the amplify phase of its largest sample" $run

    # common-mode step, ripple removed by the run without the step
    lassign [read_columns [file join $cmstep_folder plot_cmstep.txt] {time plot_step plot_clean}] \
        times step clean
    set rows {}
    foreach time $times with $step without $clean {
        if {$time >= 3.0e-6 && $time <= 5.5e-6} {
            lappend rows [list [format %.5f [expr {1e6 * $time}]] [format %.4f [expr {1000.0 * $with}]] \
                [format %.4f [expr {1000.0 * $without}]]]
        }
    }
    write_data [file join $data cm_step.dat] [list $rows]
    draw cm_step [file join $data cm_step.dat] \
        [format "cmstep at %s: 50 mV step on ref at 3.5 us, ringing %.2f %%" $corner \
            [summary_figure $summaries cmstep ringing_pct]] $run

    # start-up, both cases from their own start
    lassign [read_columns [file join $startup_folder plot_startup_ramp.txt] {time plot_cm v(en) v(ref)}] \
        ramp_times ramp_cm enable ramp_ref
    lassign [read_columns [file join $startup_folder plot_startup_low.txt] {time plot_cm v(hold) v(ref)}] \
        low_times low_cm hold
    set ramp [window $ramp_times $ramp_cm [edge_time $ramp_times $enable] 1e-6 10e-6]
    set low  [window $low_times $low_cm [edge_time $low_times $hold] 1e-6 10e-6]
    write_data [file join $data cm_startup.dat] [list $ramp $low]
    draw cm_startup [file join $data cm_startup.dat] \
        [format "startup at %s: output common mode, settled within 5 mV after %.2f us" $corner \
            [summary_figure $summaries startup cm_settle_us]] $run \
        "ref=[lindex $ramp_ref end]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
