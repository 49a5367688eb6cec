#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_sweeps.tcl   model THD against output swing and frequency
# ----------------------------------------------------------------------------
# usage: tclsh scripts/model_sweeps.tcl RUN_FOLDER OUTPUT_FOLDER
# RUN_FOLDER is a model bench run, which holds the fitted parameters.

source [file join [file dirname [info script]] thd.tcl]

proc fail {message} {
    puts stderr "model_sweeps: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: model_sweeps.tcl RUN_FOLDER OUTPUT_FOLDER"
}
lassign $argv run output
set root       [file normalize [file join [file dirname [info script]] ..]]
set run        [file normalize $run]
set output     [file normalize $output]
set parameters [file join $run pk_model_parameters.svh]
if {![file isfile $parameters]} {
    fail "no fitted parameters in $run"
}
set work [file join $root build model_sweeps]
file mkdir $work $output

# ---------------------------------------------------------------- build

set sources [lmap name {pk_ota_model.sv pk_thd_tb.sv} {file join $root model $name}]
if {[catch {exec iverilog -g2012 -I $run -o [file join $work pk_thd_tb.vvp] {*}$sources \
        2>@1} message]} {
    fail "iverilog failed: $message"
}

# ---------------------------------------------------------------- one run

set count       128
set sample_rate 10.0e6
set gain        2.0

proc model_run {name bin amplitude} {
    global work sample_rate count
    set frequency [expr {$bin * $sample_rate / $count}]
    set samples [file join $work $name.txt]
    file delete $samples
    if {[catch {exec vvp -n [file join $work pk_thd_tb.vvp] +frequency=$frequency \
            +amplitude=$amplitude +samples=$samples > [file join $work $name.log] 2>@1} message]} {
        fail "vvp failed on $name: $message"
    }
    if {[catch {thd::folded [thd::read_samples $samples] $bin} result]} {
        fail "$name: $result"
    }
    return [linsert $result 0 $frequency]
}

proc header {handle title} {
    global parameters
    set commit [exec git -C [file dirname [info script]] rev-parse --short HEAD]
    puts $handle "# $title"
    puts $handle "# real-number model, parameters fitted by the model bench in [file tail [file dirname [file dirname $parameters]]]/[file tail [file dirname $parameters]] at commit $commit"
    puts $handle "# written by scripts/model_sweeps.tcl (make model-sweeps); THD counts harmonics 2 to 10 at their folded bins"
    set handle_in [open $parameters r]
    foreach line [split [string trim [read $handle_in]] \n] {
        puts $handle "# $line"
    }
    close $handle_in
}

# ---------------------------------------------------------------- swing
# 3 cycles in 128 samples, as in the thd bench

set handle [open [file join $output model_thd_swing.txt] w]
header $handle "model THD against differential output swing, 234.375 kHz input"
puts $handle [format "%-12s %-12s %-12s" target_vpp swing_vpp thd_db]
foreach target {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8} {
    set amplitude [expr {$target / 2.0 / $gain}]
    lassign [model_run swing_$target 3 $amplitude] frequency thd swing
    puts $handle [format "%-12.2f %-12.4f %-12.2f" $target $swing $thd]
}
close $handle

# ---------------------------------------------------------------- transistors
# The thd deck of the model bench's run, with the sine moved to a higher
# bin, for a few spot checks of the model's frequency record. Two runs at a
# time, with the run's own start-up file.

set spot_bins {21 41 61}
set spice_init [file normalize [file join $run .. .. .. spice]]
if {![file isfile [file join $spice_init .spiceinit]]} {
    fail "no signoff start-up file in $spice_init"
}
set handle [open [file join $run thd.sp] r]
set thd_deck [read $handle]
close $handle
if {[regsub -all {frequency=234\.375k} $thd_deck {frequency=@FREQUENCY@} thd_deck] != 1} {
    fail "the thd deck of $run holds no single 234.375k sine"
}

proc spot_start {bin} {
    global work thd_deck sample_rate count spice_init
    set folder [file join $work spot_$bin]
    file mkdir $folder
    set frequency [format %.6gk [expr {$bin * $sample_rate / $count / 1000.0}]]
    set handle [open [file join $folder thd.sp] w]
    puts $handle [string map [list @FREQUENCY@ $frequency] $thd_deck]
    close $handle
    file delete [file join $folder thd_samples.txt]
    set ::env(SPICE_USERINIT_DIR) $spice_init
    return [open "|sh -c {cd [file normalize $folder] && exec ngspice -b thd.sp > thd.log 2>&1}" r]
}

proc spot_finish {bin channel} {
    global work
    if {[catch {close $channel} message]} {
        fail "ngspice failed on the spot check at bin $bin: $message"
    }
    set samples [file join $work spot_$bin thd_samples.txt]
    if {[catch {thd::folded [thd::read_samples $samples] $bin} result]} {
        fail "spot check at bin $bin: $result"
    }
    return $result
}

foreach {first second} [concat $spot_bins {{}}] {
    set channels [list $first [spot_start $first]]
    if {$second ne {}} {
        lappend channels $second [spot_start $second]
    }
    foreach {bin channel} $channels {
        set spot($bin) [spot_finish $bin $channel]
    }
}

set handle [open [file join $run command.log] r]
set bench_log [read $handle]
close $handle
if {![regexp -line {^thd_transistor_db = (\S+)$} $bench_log line value] || ![string is double -strict $value]} {
    fail "no thd_transistor_db in the model bench's log of $run"
}
set spot(3) [list $value]

# ---------------------------------------------------------------- frequency
# every odd bin up to Nyquist, at the specified 1.6 Vpp, with the spot checks
# of the transistors beside the model

set handle [open [file join $output model_thd_frequency.txt] w]
header $handle "model THD against input frequency, 1.6 Vpp target swing, 10 MS/s"
puts $handle "# transistor_thd_db: thd bench of the same run, extracted pk_core, sine of 0.411 V at that bin"
puts $handle [format "%-6s %-14s %-12s %-12s %-18s" bin frequency_hz swing_vpp thd_db transistor_thd_db]
for {set bin 1} {$bin < 64} {incr bin 2} {
    lassign [model_run frequency_$bin $bin [expr {1.6 / 2.0 / $gain}]] frequency thd swing
    set transistor -
    if {[info exists spot($bin)]} {
        set transistor [format %.2f [lindex $spot($bin) 0]]
    }
    puts $handle [format "%-6d %-14.1f %-12.4f %-12.2f %-18s" $bin $frequency $swing $thd $transistor]
}
close $handle
