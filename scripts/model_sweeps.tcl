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

# ---------------------------------------------------------------- frequency
# every odd bin up to Nyquist, at the specified 1.6 Vpp

set handle [open [file join $output model_thd_frequency.txt] w]
header $handle "model THD against input frequency, 1.6 Vpp target swing, 10 MS/s"
puts $handle [format "%-6s %-14s %-12s %-12s" bin frequency_hz swing_vpp thd_db]
for {set bin 1} {$bin < 64} {incr bin 2} {
    lassign [model_run frequency_$bin $bin [expr {1.6 / 2.0 / $gain}]] frequency thd swing
    puts $handle [format "%-6d %-14.1f %-12.4f %-12.2f" $bin $frequency $swing $thd]
}
close $handle
