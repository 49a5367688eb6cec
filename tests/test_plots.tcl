#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_plots.tcl   tests of the plot procedure and the rerun checks
# ----------------------------------------------------------------------------

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts plots.tcl]
source [file join $root tests testing.tcl]

proc check_equal {name value expected problemsName} {
    upvar $problemsName problems
    if {$value ne $expected} {
        lappend problems "$name '$value', expected '$expected'"
    }
}

proc check_near {name value expected problemsName} {
    upvar $problemsName problems
    if {![string is double -strict $value] || abs($value - $expected) > 1e-9 * max(1.0, abs($expected))} {
        lappend problems "$name $value, expected $expected"
    }
}

proc check_fails {name script problemsName} {
    upvar $problemsName problems
    if {![catch {uplevel 1 $script} result]} {
        lappend problems "$name accepted: $result"
    }
}

# ---------------------------------------------------------------- ticks

set problems {}
foreach {span count expected} {
    10      5  2
    1       5  0.2
    0.2     5  0.05
    64      5  10
    141.3   5  20
    2.2     5  0.5
    0.0031  5  0.0005
    7e-6    4  2e-6
} {
    check_near "step of $span in $count" [plot::tick_step $span $count] $expected problems
}
check_fails "zero span"     {plot::tick_step 0 5} problems
check_fails "negative span" {plot::tick_step -1 5} problems
check_fails "text span"     {plot::tick_step abc 5} problems
report tick_step $problems

set problems {}
foreach {low high expected} {
    -141.3  0      {-160 0 20}
    3.3     5.5    {3 5.5 0.5}
    -0.812  0.14   {-1 0.2 0.2}
    0.02    1.81   {0 2 0.5}
    5       5      {4.4 5.6 0.2}
} {
    set range [plot::nice_range $low $high]
    foreach name {low high step} value $range wanted $expected {
        check_near "$name of $low to $high" $value $wanted problems
    }
}
check_fails "reversed range" {plot::nice_range 2 1} problems
check_fails "nan end"        {plot::nice_range nan 1} problems
check_fails "text end"       {plot::nice_range 0 1.0e} problems
report nice_range $problems

set problems {}
set ticks [plot::ticks 5.25 5.45 0.05]
check_equal "tick count" [llength $ticks] 5 problems
check_near "last tick" [lindex $ticks end] 5.45 problems
check_equal "ticks -160 to 0" [llength [plot::ticks -160 0 20]] 9 problems
check_equal "label 5.3"   [plot::tick_label 5.3 0.05] 5.30 problems
check_equal "label -0"    [plot::tick_label -1e-12 0.2] 0.0 problems
check_equal "label -160"  [plot::tick_label -160.0 20] -160 problems
check_equal "label 0.25"  [plot::tick_label 0.25 0.05] 0.25 problems
report ticks $problems

set problems {}
foreach {magnitude expected} {
    5.35e-6  {-6 u}
    0.08     {-3 m}
    1.8      {0 {}}
    999      {0 {}}
    1000     {3 k}
    0        {0 {}}
} {
    check_equal "prefix of $magnitude" [plot::prefix $magnitude] $expected problems
}
set axis [plot::axis {3.0e-6 5.5e-6} time s 1]
check_equal "time label" [dict get $axis label] "time (us)" problems
check_near  "time low"   [dict get $axis low] 3.0 problems
check_near  "time high"  [dict get $axis high] 5.5 problems
check_near  "time factor" [dict get $axis factor] 1e6 problems
set axis [plot::axis {-0.812 0.14} "outp - outn" V 0 {0}]
check_equal "voltage label" [dict get $axis label] "outp - outn (V)" problems
check_near  "voltage low" [dict get $axis low] -1.0 problems
set axis [plot::axis {-0.079 0.021} "common mode less ref" V 1 {0}]
check_equal "millivolt label" [dict get $axis label] "common mode less ref (mV)" problems
check_near  "millivolt low" [dict get $axis low] -80 problems
check_fails "empty axis" {plot::axis {} time s 1} problems
check_fails "bad fixed axis" {plot::fixed_axis 64 0 8 bin} problems
report axes $problems

# ---------------------------------------------------------------- scaling

set problems {}
check_near "left end"   [plot::scale 0 0 64 72 620] 72 problems
check_near "right end"  [plot::scale 64 0 64 72 620] 620 problems
check_near "middle"     [plot::scale 32 0 64 72 620] 346 problems
check_near "y bottom"   [plot::scale -160 -160 0 324 52] 324 problems
check_near "y top"      [plot::scale 0 -160 0 324 52] 52 problems
check_fails "no span"   {plot::scale 1 2 2 0 100} problems
report scale $problems

# A dense sine keeps its extremes and at most two points a column, and
# points outside the range are dropped.
set problems {}
set points {}
for {set index 0} {$index <= 10000} {incr index} {
    set time [expr {$index * 1e-3}]
    lappend points $time [expr {sin(2.0 * acos(-1.0) * $time)}]
}
set kept [plot::envelope $points 1.0 9.0 40]
if {[llength $kept] / 2 > 80} {
    lappend problems "kept [expr {[llength $kept] / 2}] points, at most 80 expected"
}
set xs {}
set ys {}
foreach {x y} $kept {
    lappend xs $x
    lappend ys $y
}
check_near "highest kept" [tcl::mathfunc::max {*}$ys] 1.0 problems
check_near "lowest kept"  [tcl::mathfunc::min {*}$ys] -1.0 problems
if {[tcl::mathfunc::min {*}$xs] < 1.0 || [tcl::mathfunc::max {*}$xs] > 9.0} {
    lappend problems "points outside 1 to 9 kept"
}
if {[lsort -real $xs] ne $xs} {
    lappend problems "kept points out of order"
}
check_equal "sparse trace" [plot::envelope {0 1 1 2 2 3} 0 2 100] {0 1 1 2 2 3} problems
check_fails "odd points" {plot::envelope {0 1 2} 0 2 10} problems
report envelope $problems

set problems {}
foreach line [plot::wrap [string repeat "word " 60] 50] {
    if {[string length $line] > 50} {
        lappend problems "line of [string length $line] characters"
    }
}
check_equal "one line" [plot::wrap "a short caption" 50] [list "a short caption"] problems
report wrap $problems

# ---------------------------------------------------------------- data files

set problems {}
set names {time plot_cm v(en)}
if {[catch {plot::read_columns [file join $cases plots_good.txt] $names} columns]} {
    lappend problems "good file failed: $columns"
} else {
    check_equal "columns" [llength $columns] 3 problems
    check_equal "rows" [llength [lindex $columns 0]] 4 problems
    check_near "last level" [lindex $columns 1 end] 0.9 problems
    check_near "last time" [lindex $columns 0 end] 1.5e-9 problems
}
report read_good $problems

foreach {case reason} {
    garbled  "a field that is not a number"
    nan      "a nan field"
    short    "a row with a field missing"
    cut      "a file cut off in a row"
    header   "the wrong vector names"
    backward "time going backward"
    empty    "a header and no rows"
    missing  "no file"
} {
    set problems {}
    check_fails $reason {plot::read_columns [file join $cases plots_$case.txt] $names} problems
    report read_$case $problems
}

set problems {}
check_fails "pairs of unequal columns" {plot::pairs {1 2 3} {1 2}} problems
foreach value [plot::pairs {1e-6 2e-6} {0.9 0.95} 1e6 1e3 0.9] expected {1.0 0.0 2.0 50.0} {
    check_near "scaled pair" $value $expected problems
}
report pairs $problems

# ---------------------------------------------------------------- drawing

# The MVG holds the title, every tick label and one polyline a trace, and
# every point lies within the image.
set problems {}
set folder [file join [file dirname [file normalize [info script]]] .. build test_plots]
file mkdir $folder
set spec [dict create \
    title   "test plot" \
    caption [list "a caption"] \
    x [plot::axis {0 1e-6} time s 1] \
    y [plot::axis {-0.5 0.5} level V 0] \
    traces [list \
        [dict create points {0 -0.5 0.5 0.5 1.0 0.0} label first] \
        [dict create points {0 0 1.0 0.1} label second dots {0.5 0.05}]] \
    bands [list [list 0.2 0.4 "#eeeeee" band]] \
    marks [list [list 0.5 "mark"]] \
    levels [list [list 0.25 "level"]]]
set mvg_path [plot::draw [file join $folder test.mvg] $spec]
set channel [open $mvg_path r]
set mvg [read $channel]
close $channel
check_equal "polylines" [regexp -all -line {^polyline } $mvg] 2 problems
foreach label {"test plot" "time (us)" "level (V)" "0.0" "1.0" "-0.4" "first" "second" "band" "mark"} {
    if {[string first "\"$label\"" $mvg] < 0} {
        lappend problems "no label $label"
    }
}
foreach pair [regexp -all -inline {[-0-9.]+,[-0-9.]+} [join [regexp -all -inline -line {^polyline .*$} $mvg]]] {
    lassign [split $pair ,] x y
    if {$x < $plot::left || $x > $plot::width - $plot::right || $y < $plot::top || $y > $plot::height - $plot::bottom} {
        lappend problems "point $pair outside the frame"
    }
}
check_fails "quote in a label" {plot::quoted {say "x"}} problems
check_fails "trace without points" {
    plot::draw [file join $folder bad.mvg] [dict replace $spec traces [list [dict create points {} label none]]]
} problems
report draw $problems

# A long caption makes the image taller, and tags go into the drawing.
set problems {}
set long_spec [dict replace $spec caption [list [string repeat "caption words " 60]] \
    tags [list [list 0.5 0.25 "H3"]]]
set channel [open [plot::draw [file join $folder long.mvg] $long_spec] r]
set long_mvg [read $channel]
close $channel
if {![regexp -line {^viewbox 0 0 (\d+) (\d+)$} $long_mvg -> image_width image_height]} {
    lappend problems "no viewbox"
} elseif {$image_height <= $plot::height} {
    lappend problems "image height $image_height with a long caption"
}
if {[string first {"H3"} $long_mvg] < 0} {
    lappend problems "no tag H3"
}
report caption_height $problems

# ---------------------------------------------------------------- reruns

set problems {}
set deck "title\n.save v(a)\n.control\ntran 1n 1u\n.endc\n.end"
set extended [split [plots::extend_deck $deck {v(b) v(c)} {"wrdata x.txt v(b)"}] "\n"]
check_equal "extended deck" $extended \
    [list title ".save v(a)" ".save v(b) v(c)" .control "tran 1n 1u" "wrdata x.txt v(b)" .endc .end] problems
check_fails "no control block" {plots::extend_deck "title\n.end" {} {}} problems
check_fails "two control blocks" {
    plots::extend_deck "t\n.control\n.endc\n.control\n.endc\n.end" {} {}
} problems
check_fails "reversed control block" {plots::extend_deck "t\n.endc\n.control\n.end" {} {}} problems
report extend_deck $problems

set problems {}
if {[catch {plots::log_figures [file join $cases plots_run.log]} figures]} {
    lappend problems "log failed: $figures"
} else {
    check_equal "figure names" [dict keys $figures] \
        {step_final_mv ringing_pct kick_p1_mv kick_p1_pct kick_p2_mv kick_p2_pct} problems
    check_near "kick_p2_pct" [dict get $figures kick_p2_pct] 0.266007 problems
    if {[catch {plots::compare_figures cmstep $figures $figures} message]} {
        lappend problems "same figures differ: $message"
    }
    check_fails "moved figure" {
        plots::compare_figures cmstep $figures [dict replace $figures kick_p2_pct 0.27]
    } problems
    check_fails "lost figure" {
        plots::compare_figures cmstep $figures [dict remove $figures ringing_pct]
    } problems
}
check_fails "nan figure"  {plots::log_figures [file join $cases plots_run_nan.log]} problems
check_fails "no figures"  {plots::log_figures [file join $cases plots_run_none.log]} problems
check_fails "no log"      {plots::log_figures [file join $cases plots_run_missing.log]} problems
report figures $problems

set problems {}
set summaries {{cmstep tt: step_final=0.049787, period=0.0088938..0.049782, ringing_pct=0, kick_p2_pct=0.26601}}
check_near "summary figure" [plots::summary_figure $summaries cmstep kick_p2_pct] 0.26601 problems
check_fails "range figure"  {plots::summary_figure $summaries cmstep period} problems
check_fails "absent figure" {plots::summary_figure $summaries cmstep cm_settle_us} problems
check_fails "other bench"   {plots::summary_figure $summaries startup ringing_pct} problems
report summary_figure $problems

set problems {}
check_near "rising edge"  [plots::edge_time {0 1 2 3} {0 0 1.8 1.8}] 2 problems
check_near "falling edge" [plots::edge_time {0 1 2 3} {1.8 1.8 0 0}] 2 problems
check_fails "no edge"     {plots::edge_time {0 1 2} {0.9 0.9 0.9}} problems
report edge_time $problems

# ---------------------------------------------------------------- plots from run files

# Samples of three cycles in 128, as the thd bench writes them.
proc write_samples {path} {
    set channel [open $path w]
    for {set index 0} {$index < 128} {incr index} {
        set time [expr {1.3e-6 + $index * 100e-9}]
        set value [expr {0.8 * sin(2.0 * acos(-1.0) * 3 * $index / 128.0) \
            + 1e-4 * sin(2.0 * acos(-1.0) * 9 * $index / 128.0)}]
        puts $channel [format "%.10e %.10e" $time $value]
    }
    close $channel
}

# Waveforms of the clocked output on a 0.5 ns grid: zero in the sample
# phase, the value of the sample that ends it in the amplify phase, which
# runs 1 ns past each multiple of 100 ns as the bench clocks do. Without p2
# the clock never reaches the amplify phase.
proc write_amplify {path samples {with_p2 1}} {
    set channel [open $path w]
    puts $channel " time plot_difference v(p1) v(p2)"
    for {set step 2400} {$step <= 28000} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set phase [expr {$step % 200}]
        set p1 [expr {$phase >= 4 && $phase < 100 ? 1.8 : 0.0}]
        set p2 [expr {$with_p2 && ($phase >= 107 || $phase < 2) ? 1.8 : 0.0}]
        set index [expr {($step / 200) - 13 + ($phase >= 107 ? 1 : 0)}]
        set index [expr {min(127, max(0, $index))}]
        set value [expr {$p2 > 0 ? [lindex $samples $index] : 0.0}]
        puts $channel [format "%.10e %.10e %.10e %.10e" $time $value $p1 $p2]
    }
    close $channel
}

set problems {}
set run_folder [file join $folder rerun]
file mkdir $run_folder
write_samples [file join $run_folder thd_samples.txt]
set samples [thd::read_samples [file join $run_folder thd_samples.txt]]
write_amplify [file join $run_folder plot_amplify.txt] $samples
if {[catch {plots::amplify_phase [file join $folder amplify.mvg] $run_folder "run"} result]} {
    lappend problems "amplify phase failed: $result"
} else {
    set channel [open $result r]
    set mvg [read $channel]
    close $channel
    check_equal "polylines" [regexp -all -line {^polyline } $mvg] 1 problems
    foreach label {"sampled" "amplify (p2)" "sample (p1)" "time (ns)"} {
        if {[string first "\"$label\"" $mvg] < 0} {
            lappend problems "no label $label"
        }
    }
}
write_amplify [file join $run_folder plot_amplify.txt] $samples 0
check_fails "no amplify phase" {
    plots::amplify_phase [file join $folder amplify.mvg] $run_folder "run"
} problems
set channel [open [file join $run_folder plot_amplify.txt] w]
puts $channel " time plot_difference v(p1)\n 0 0 0\n 1e-9 0 0"
close $channel
check_fails "no p2 column" {
    plots::amplify_phase [file join $folder amplify.mvg] $run_folder "run"
} problems
report amplify_phase $problems

set problems {}
set plots::out [file join $folder signoff_out]
set thd_folder [plots::run_folder thd]
file mkdir $thd_folder
write_samples [file join $thd_folder thd_samples.txt]
set summaries {{thd tt: power_mw=2.227, thd_db=-94.188, swing_vpp=1.6296}}
if {[catch {plots::thd_spectrum [file join $folder spectrum.mvg] $summaries "run"} result]} {
    lappend problems "spectrum failed: $result"
} else {
    set channel [open $result r]
    set mvg [read $channel]
    close $channel
    for {set harmonic 2} {$harmonic <= 10} {incr harmonic} {
        if {[string first "\"H$harmonic\"" $mvg] < 0} {
            lappend problems "no tag H$harmonic"
        }
    }
    if {[string first "-94.2 dB" $mvg] < 0} {
        lappend problems "no THD figure in the caption"
    }
}
check_fails "no thd figure" {
    plots::thd_spectrum [file join $folder spectrum.mvg] {{thd tt: power_mw=2.227}} "run"
} problems
file delete [file join $thd_folder thd_samples.txt]
check_fails "no samples" {
    plots::thd_spectrum [file join $folder spectrum.mvg] $summaries "run"
} problems
report thd_spectrum $problems

file delete -force $folder
if {$failures > 0} {
    puts "$failures failed"
    exit 1
}
