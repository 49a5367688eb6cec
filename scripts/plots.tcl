#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plots.tcl   datasheet plots from runs of the benches
# ----------------------------------------------------------------------------
# tclsh scripts/plots.tcl, from the project's root

set plots_folder [file dirname [file normalize [info script]]]
source [file join $plots_folder thd.tcl]
source [file join $plots_folder crossings.tcl]

namespace eval plot {
    variable width    640
    variable height   430
    variable left     72
    variable right    20
    variable top      52
    variable bottom   100
    variable font     DejaVu-Sans
    variable colors   {#1f4e9c #c0392b #2e7d32 #7b1fa2}
    variable prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T}

    # a decimal or exponent number, nothing else (no nan, inf or hex)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ================================================================ plot procedure

# ---------------------------------------------------------------- ticks

# Tick step of 1, 2 or 5 times a power of ten, the smallest at least two
# thirds of span / count.
proc plot::tick_step {span count} {
    if {![string is double -strict $span] || $span <= 0 || $count < 1} {
        error "no tick step for a span of '$span' in $count ticks"
    }
    set raw [expr {double($span) / $count}]
    set power [expr {pow(10.0, floor(log10($raw)))}]
    foreach multiple {1 2 5 10} {
        set step [expr {$multiple * $power}]
        if {$step >= $raw / 1.5} {
            return $step
        }
    }
    return [expr {10.0 * $power}]
}

# Range widened outward to whole steps, and its step.
proc plot::nice_range {low high {count 5}} {
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value != $value} {
            error "range end '$value' is not a number"
        }
    }
    if {$high < $low} {
        error "range $low to $high is reversed"
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low  [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [tick_step [expr {$high - $low}] $count]
    set nice_low  [expr {floor($low / $step + 1e-9) * $step}]
    set nice_high [expr {ceil($high / $step - 1e-9) * $step}]
    return [list $nice_low $nice_high $step]
}

# Ticks at whole steps within low to high, rounded to the step.
proc plot::ticks {low high step} {
    set ticks {}
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last  [expr {int(floor($high / $step + 1e-9))}]
    for {set index $first} {$index <= $last} {incr index} {
        lappend ticks [expr {$index * $step}]
    }
    return $ticks
}

proc plot::tick_label {value step} {
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set label [format "%.${decimals}f" $value]
    if {[regexp {^-0\.?0*$} $label]} {
        set label [string range $label 1 end]
    }
    return $label
}

# Engineering prefix for values up to magnitude: {exponent prefix}.
proc plot::prefix {magnitude} {
    variable prefixes
    if {$magnitude <= 0} {
        return {0 {}}
    }
    set exponent [expr {3 * int(floor(log10($magnitude) / 3.0 + 1e-9))}]
    set exponent [expr {min(12, max(-15, $exponent))}]
    return [list $exponent [dict get $prefixes $exponent]]
}

# ---------------------------------------------------------------- scaling

# Pixel of value on an axis from low to high drawn from first to last pixel.
proc plot::scale {value low high first last} {
    if {$high == $low} {
        error "axis from $low to $high has no span"
    }
    return [expr {$first + ($value - $low) * ($last - $first) / double($high - $low)}]
}

# Points {x y x y ...} within x_low to x_high, reduced to the lowest and the
# highest of each of columns slices in the order they came, so that a
# dense trace keeps its envelope.
proc plot::envelope {points x_low x_high columns} {
    if {[llength $points] % 2 != 0} {
        error "points list of odd length [llength $points]"
    }
    set kept {}
    set column -1
    foreach {x y} $points {
        if {$x < $x_low || $x > $x_high} {
            continue
        }
        set this [expr {min($columns - 1, int(($x - $x_low) / ($x_high - $x_low) * $columns))}]
        if {$this != $column} {
            if {$column >= 0} {
                lappend kept {*}[envelope_slice $slice]
            }
            set column $this
            set slice {}
        }
        lappend slice $x $y
    }
    if {$column >= 0} {
        lappend kept {*}[envelope_slice $slice]
    }
    return $kept
}

proc plot::envelope_slice {slice} {
    if {[llength $slice] <= 4} {
        return $slice
    }
    set low_index 1
    set high_index 1
    for {set index 3} {$index < [llength $slice]} {incr index 2} {
        if {[lindex $slice $index] < [lindex $slice $low_index]} {
            set low_index $index
        }
        if {[lindex $slice $index] > [lindex $slice $high_index]} {
            set high_index $index
        }
    }
    set first [expr {min($low_index, $high_index)}]
    set second [expr {max($low_index, $high_index)}]
    set kept [lrange $slice [expr {$first - 1}] $first]
    if {$second != $first} {
        lappend kept {*}[lrange $slice [expr {$second - 1}] $second]
    }
    return $kept
}

# ---------------------------------------------------------------- data files

# Columns of a wrdata file written with wr_singlescale and wr_vecnames. The
# header must give exactly the names, and every field must be a number.
# Returns one list per column.
proc plot::read_columns {path names} {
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

# Interleaved {x y ...} from two columns, each scaled.
proc plot::pairs {xs ys {x_factor 1.0} {y_factor 1.0} {y_offset 0.0}} {
    if {[llength $xs] != [llength $ys]} {
        error "columns of [llength $xs] and [llength $ys] values"
    }
    set points {}
    foreach x $xs y $ys {
        lappend points [expr {$x * $x_factor}] [expr {($y - $y_offset) * $y_factor}]
    }
    return $points
}

# ---------------------------------------------------------------- drawing

proc plot::quoted {text} {
    if {[regexp {["\\]} $text]} {
        error "label '$text' holds a quote or backslash"
    }
    return "\"$text\""
}

# Axis dict (low, high, step, factor, label) covering values and extra, in
# SI units. With use_prefix the axis reads in an engineering prefix of the
# unit, which factor converts to; without it the unit stays as given (dBc).
proc plot::axis {values quantity unit use_prefix {extra {}}} {
    set all [concat $values $extra]
    if {[llength $all] == 0} {
        error "no values for the $quantity axis"
    }
    set low  [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set exponent 0
    set symbol {}
    if {$use_prefix} {
        lassign [prefix [expr {max(abs($low), abs($high))}]] exponent symbol
    }
    set factor [expr {pow(10.0, -$exponent)}]
    lassign [nice_range [expr {$low * $factor}] [expr {$high * $factor}]] low high step
    set label $quantity
    if {"$symbol$unit" ne ""} {
        append label " ($symbol$unit)"
    }
    return [dict create low $low high $high step $step factor $factor label $label]
}

# Axis of a given range and step, in the units given.
proc plot::fixed_axis {low high step label} {
    if {!($high > $low) || !($step > 0)} {
        error "axis from $low to $high in steps of $step"
    }
    return [dict create low $low high $high step $step factor 1.0 label $label]
}

# Words of text in lines of at most size characters.
proc plot::wrap {text size} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length "$line $word"] <= $size} {
            append line " $word"
        } else {
            lappend lines $line
            set line $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Writes one plot as an MVG drawing. spec is a dict:
#   title, caption (list of paragraphs), x, y (axes from plot::axis)
#   traces  list of dicts: points (in axis units), label, style (line or
#           stem), color and dots {x y ...} if wanted
#   bands   list of {x_low x_high color label}, shaded behind the traces
#   marks   list of {x label}, dashed vertical lines
#   levels  list of {y label}, dashed horizontal lines
#   tags    list of {x y label}, small text above a point
proc plot::draw {mvg_path spec} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font
    variable colors

    set x [dict get $spec x]
    set y [dict get $spec y]
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    set map_x [list apply {{axis x0 x1 value} {
        format %.2f [plot::scale $value [dict get $axis low] [dict get $axis high] $x0 $x1]
    }} $x $x0 $x1]
    set map_y [list apply {{axis y0 y1 value} {
        format %.2f [plot::scale $value [dict get $axis low] [dict get $axis high] $y0 $y1]
    }} $y $y0 $y1]

    # The image grows downward to fit the caption.
    set caption_lines {}
    foreach paragraph [dict get $spec caption] {
        lappend caption_lines {*}[wrap $paragraph [expr {int(($x1 - $x0) / 5.4)}]]
    }
    set image_height [expr {max($height, $y0 + 48 + 13 * [llength $caption_lines])}]

    set mvg {}
    lappend mvg "viewbox 0 0 $width $image_height" \
        "fill white" "rectangle 0,0 $width,$image_height" \
        "font '$font'" "stroke-antialias 1"

    # bands
    set legend {}
    foreach band [expr {[dict exists $spec bands] ? [dict get $spec bands] : {}}] {
        lassign $band low high color label
        set low  [expr {max($low, [dict get $x low])}]
        set high [expr {min($high, [dict get $x high])}]
        if {$high <= $low} {
            continue
        }
        lappend mvg "stroke none" "fill '$color'" \
            "rectangle [{*}$map_x $low],$y1 [{*}$map_x $high],$y0"
        if {$label ne "" && [lsearch -exact -index 1 $legend $label] < 0} {
            lappend legend [list band $label $color]
        }
    }

    # grid and ticks
    lappend mvg "stroke '#d8d8d8'" "stroke-width 1" "fill none"
    set x_ticks [ticks [dict get $x low] [dict get $x high] [dict get $x step]]
    set y_ticks [ticks [dict get $y low] [dict get $y high] [dict get $y step]]
    foreach tick $x_ticks {
        set pixel [{*}$map_x $tick]
        lappend mvg "line $pixel,$y0 $pixel,$y1"
    }
    foreach tick $y_ticks {
        set pixel [{*}$map_y $tick]
        lappend mvg "line $x0,$pixel $x1,$pixel"
    }

    # reference lines
    lappend mvg "stroke '#555555'" "stroke-dasharray 5 3"
    set notes {}
    foreach mark [expr {[dict exists $spec marks] ? [dict get $spec marks] : {}}] {
        lassign $mark value label
        set pixel [{*}$map_x $value]
        lappend mvg "line $pixel,$y0 $pixel,$y1"
        lappend notes "text [expr {$pixel + 3}],[expr {$y1 + 12}] [quoted $label]"
    }
    foreach level [expr {[dict exists $spec levels] ? [dict get $spec levels] : {}}] {
        lassign $level value label
        set pixel [{*}$map_y $value]
        lappend mvg "line $x0,$pixel $x1,$pixel"
        lappend notes "text [expr {$x0 + 4}],[expr {$pixel - 4}] [quoted $label]"
    }
    lappend mvg "stroke-dasharray none"

    # traces
    set index 0
    set columns [expr {int($x1 - $x0)}]
    foreach trace [dict get $spec traces] {
        set color [lindex $colors [expr {$index % [llength $colors]}]]
        incr index
        if {[dict exists $trace color]} {
            set color [dict get $trace color]
        }
        set style [expr {[dict exists $trace style] ? [dict get $trace style] : "line"}]
        set points [dict get $trace points]
        if {[llength $points] < 2} {
            error "trace '[dict get $trace label]' has no points"
        }
        lappend mvg "stroke '$color'" "stroke-width 1.5" "fill none"
        if {$style eq "stem"} {
            foreach {value_x value_y} $points {
                set pixel_x [{*}$map_x $value_x]
                set pixel_y [{*}$map_y $value_y]
                lappend mvg "line $pixel_x,$y0 $pixel_x,$pixel_y" \
                    "circle $pixel_x,$pixel_y [expr {$pixel_x + 2}],$pixel_y"
            }
        } else {
            set reduced [envelope $points [dict get $x low] [dict get $x high] $columns]
            set line {}
            foreach {value_x value_y} $reduced {
                lappend line "[{*}$map_x $value_x],[{*}$map_y $value_y]"
            }
            if {[llength $line] == 1} {
                lappend line [lindex $line 0]
            }
            lappend mvg "polyline [join $line { }]"
        }
        if {[dict exists $trace dots]} {
            lappend mvg "fill '$color'"
            foreach {value_x value_y} [dict get $trace dots] {
                set pixel_x [{*}$map_x $value_x]
                set pixel_y [{*}$map_y $value_y]
                lappend mvg "circle $pixel_x,$pixel_y [expr {$pixel_x + 3.5}],$pixel_y"
            }
        }
        lappend legend [list line [dict get $trace label] $color]
    }

    # frame
    lappend mvg "stroke black" "stroke-width 1" "fill none" \
        "rectangle $x0,$y1 $x1,$y0"

    # labels
    lappend mvg "stroke none" "fill black" "font-size 11" "text-anchor middle"
    foreach tick $x_ticks {
        lappend mvg "text [{*}$map_x $tick],[expr {$y0 + 15}] [quoted [tick_label $tick [dict get $x step]]]"
    }
    lappend mvg "text-anchor end"
    foreach tick $y_ticks {
        lappend mvg "text [expr {$x0 - 5}],[expr {[{*}$map_y $tick] + 4}] [quoted [tick_label $tick [dict get $y step]]]"
    }
    lappend mvg "text-anchor middle" "font-size 12" \
        "text [expr {($x0 + $x1) / 2.0}],[expr {$y0 + 33}] [quoted [dict get $x label]]" \
        "push graphic-context" "translate 16,[expr {($y0 + $y1) / 2.0}]" "rotate -90" \
        "text 0,0 [quoted [dict get $y label]]" "pop graphic-context" \
        "font-size 13" \
        "text [expr {$width / 2.0}],20 [quoted [dict get $spec title]]"
    lappend mvg "text-anchor start" "font-size 10" "fill '#444444'"
    set line_y [expr {$y0 + 48}]
    foreach line $caption_lines {
        lappend mvg "text $x0,$line_y [quoted $line]"
        incr line_y 13
    }
    lappend mvg "fill '#555555'" {*}$notes

    # tags above points
    lappend mvg "text-anchor middle" "font-size 9"
    foreach tag [expr {[dict exists $spec tags] ? [dict get $spec tags] : {}}] {
        lassign $tag value_x value_y label
        lappend mvg "text [{*}$map_x $value_x],[expr {[{*}$map_y $value_y] - 6}] [quoted $label]"
    }
    lappend mvg "text-anchor start"

    # legend, one row above the frame
    set legend_x $x0
    set legend_y [expr {$y1 - 9}]
    lappend mvg "font-size 11"
    foreach entry $legend {
        lassign $entry kind label color
        if {$kind eq "band"} {
            lappend mvg "stroke '#999999'" "fill '$color'" \
                "rectangle $legend_x,[expr {$legend_y - 9}] [expr {$legend_x + 18}],[expr {$legend_y + 1}]"
        } else {
            lappend mvg "stroke '$color'" "stroke-width 2" \
                "line $legend_x,[expr {$legend_y - 4}] [expr {$legend_x + 18}],[expr {$legend_y - 4}]"
        }
        lappend mvg "stroke none" "fill black" \
            "text [expr {$legend_x + 23}],$legend_y [quoted $label]"
        set legend_x [expr {$legend_x + 23 + 6.5 * [string length $label] + 18}]
    }

    set channel [open $mvg_path w]
    puts $channel [join $mvg "\n"]
    close $channel
    return $mvg_path
}

# MVG to an 8-bit PNG without time stamps, so that a rerun changes no bytes
# unless the plot changed.
proc plot::render {mvg_path png_path} {
    exec magick mvg:$mvg_path -strip -define png:exclude-chunks=date,time \
        +dither -colors 64 PNG8:$png_path 2>@1
    if {![file isfile $png_path] || [file size $png_path] == 0} {
        error "magick wrote no $png_path"
    }
    return [file size $png_path]
}

# ================================================================ runs

namespace eval plots {
    variable config    signoff/phase_keeper.toml
    variable corner    tt
    variable benches   {thd cmstep startup}
    variable out       build/plots
    variable tolerance 1e-6

    # Lines added to each bench's run.sp for its rerun. The new vectors are
    # written from the bench's own transient plots, named in the order the
    # deck runs them.
    variable saves
    variable writes
    set saves(thd) {v(p1) v(p2)}
    set writes(thd) {
        "setplot tran1"
        "let plot_difference = v(outp) - v(outn)"
        "set wr_singlescale"
        "set wr_vecnames"
        "wrdata plot_amplify.txt plot_difference v(p1) v(p2)"
    }
    set saves(cmstep) {v(ref)}
    set writes(cmstep) {
        "setplot tran2"
        "let plot_step = cm - v(ref)"
        "let plot_no_step = tran1.cm - tran1.v(ref)"
        "set wr_singlescale"
        "set wr_vecnames"
        "wrdata plot_cmstep.txt plot_step plot_no_step"
    }
    set saves(startup) {v(en) v(hold) v(ref)}
    set writes(startup) {
        "set wr_singlescale"
        "set wr_vecnames"
        "setplot tran1"
        "let plot_cm = cm"
        "wrdata plot_startup_ramp.txt plot_cm v(en) v(ref)"
        "setplot tran2"
        "let plot_cm = cm"
        "wrdata plot_startup_low.txt plot_cm v(hold) v(ref)"
    }
}

# ---------------------------------------------------------------- deck copy

# The deck text with .save lines for nodes added ahead of .control and
# lines added ahead of .endc. The deck must hold one control block.
proc plots::extend_deck {text nodes lines} {
    set deck_lines [split $text "\n"]
    set control [lsearch -all -regexp $deck_lines {^\s*\.control\s*$}]
    set end     [lsearch -all -regexp $deck_lines {^\s*\.endc\s*$}]
    if {[llength $control] != 1 || [llength $end] != 1 || [lindex $end 0] < [lindex $control 0]} {
        error "deck holds [llength $control] .control and [llength $end] .endc lines, expected one each in order"
    }
    set control [lindex $control 0]
    set end [lindex $end 0]
    set added_saves {}
    if {[llength $nodes] > 0} {
        set added_saves [list ".save [join $nodes { }]"]
    }
    return [join [concat \
        [lrange $deck_lines 0 [expr {$control - 1}]] \
        $added_saves \
        [lrange $deck_lines $control [expr {$end - 1}]] \
        $lines \
        [lrange $deck_lines $end end]] "\n"]
}

# ---------------------------------------------------------------- figures

# Figures a bench printed in an ngspice log, as a dict.
proc plots::log_figures {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {![regexp $plot::number $value]} {
                error "$path: figure $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# Every figure of the rerun must equal signoff's, so the plots show the run
# that signoff judged.
proc plots::compare_figures {bench signoff_figures rerun_figures} {
    variable tolerance
    if {[lsort [dict keys $signoff_figures]] ne [lsort [dict keys $rerun_figures]]} {
        error "$bench rerun printed [lsort [dict keys $rerun_figures]], signoff's run [lsort [dict keys $signoff_figures]]"
    }
    dict for {name value} $signoff_figures {
        set again [dict get $rerun_figures $name]
        if {abs($again - $value) > $tolerance * max(abs($value), 1e-3)} {
            error "$bench rerun gave $name = $again, signoff's run $value"
        }
    }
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

# Copies the bench's run folder, extends its deck and starts ngspice on it
# with signoff's start-up file. Returns the open pipe.
proc plots::start_rerun {bench} {
    variable out
    variable saves
    variable writes

    set from [run_folder $bench]
    set to [file normalize [file join $out rerun $bench]]
    file delete -force $to
    file mkdir $to
    foreach name {run.sp cells.spice} {
        if {![file isfile [file join $from $name]]} {
            error "no [file join $from $name]"
        }
    }
    file copy [file join $from cells.spice] $to
    set channel [open [file join $from run.sp] r]
    set deck [read $channel]
    close $channel
    set channel [open [file join $to run.sp] w]
    puts -nonewline $channel [extend_deck $deck $saves($bench) $writes($bench)]
    close $channel

    set init [file normalize [file join $out signoff spice]]
    if {![file isfile [file join $init .spiceinit]]} {
        error "no signoff start-up file in $init"
    }
    puts "---- rerun of $bench in $to"
    set script "cd [list $to] && SPICE_USERINIT_DIR=[list $init] ngspice -b run.sp >run.log 2>&1"
    return [open |[list sh -c $script] r]
}

# Waits for a rerun, then checks its figures against signoff's run.
proc plots::finish_rerun {bench channel} {
    variable out
    if {[catch {close $channel} message]} {
        error "$bench rerun failed: $message (see [file join $out rerun $bench run.log])"
    }
    set rerun [file join $out rerun $bench]
    compare_figures $bench [log_figures [file join [run_folder $bench] run.log]] \
        [log_figures [file join $rerun run.log]]
    puts "$bench rerun: [log_figures [file join $rerun run.log]]"
    return $rerun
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

proc plots::summary_figure {summaries bench name} {
    foreach line $summaries {
        if {[string match "$bench *" $line] && [regexp "\[ :,\]$name=(\[^, \]+)" $line -> value]} {
            if {![regexp $plot::number $value]} {
                error "$bench figure $name is '$value'"
            }
            return $value
        }
    }
    error "no figure $name in the $bench summary"
}

# ---------------------------------------------------------------- plots

proc plots::thd_spectrum {mvg_path summaries caption} {
    variable corner
    set values [thd::read_samples [file join [run_folder thd] thd_samples.txt]]
    set count [llength $values]
    set fundamental [thd::bin_amplitude $values $thd::fundamental_bin]
    set levels [dict create]
    for {set bin 1} {2 * $bin <= $count} {incr bin} {
        set amplitude [thd::bin_amplitude $values $bin]
        dict set levels $bin [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $fundamental) : -300.0}]
    }
    set floor [expr {max([tcl::mathfunc::min {*}[dict values $levels]], -200.0)}]

    # harmonics apart from the other bins
    set harmonics [dict create]
    for {set harmonic 2} {$harmonic <= $thd::last_harmonic} {incr harmonic} {
        dict set harmonics [thd::harmonic_bin $harmonic $count $thd::fundamental_bin] H$harmonic
    }
    set other {}
    set marked {}
    set tags {}
    dict for {bin level} $levels {
        set level [expr {max($level, $floor)}]
        if {[dict exists $harmonics $bin]} {
            lappend marked $bin $level
            lappend tags [list $bin $level [dict get $harmonics $bin]]
        } else {
            lappend other $bin $level
        }
    }
    set first_harmonic [lindex [dict keys $harmonics] 0]
    set last_harmonic [lindex [dict keys $harmonics] end]
    set thd_db [summary_figure $summaries thd thd_db]
    set spec [dict create \
        title   "thd bench at $corner: spectrum of the $count output samples" \
        caption [list \
            "Bins 1 to [expr {$count / 2}] of the DFT of the sampled outp - outn, [expr {$thd::fundamental_bin}] cycles in $count samples at 10 MHz, relative to the fundamental. THD over harmonics 2 to $thd::last_harmonic (bins $first_harmonic to $last_harmonic): [format %.1f $thd_db] dB." \
            $caption] \
        x [plot::fixed_axis 0 [expr {$count / 2}] 8 "DFT bin (78.125 kHz a bin)"] \
        y [plot::axis [list $floor 0] "level" "dBc" 0] \
        traces [list \
            [dict create points $other label "fundamental and other bins" style stem] \
            [dict create points $marked label "harmonics 2 to $thd::last_harmonic" style stem \
                color "#c0392b"]] \
        tags $tags]
    return [plot::draw $mvg_path $spec]
}

proc plots::amplify_phase {mvg_path rerun caption} {
    variable corner
    lassign [plot::read_columns [file join $rerun plot_amplify.txt] \
        {time plot_difference v(p1) v(p2)}] times differences p1 p2
    set samples [thd::read_samples [file join $rerun thd_samples.txt]]

    # sample times, as the bench's linearize step reads them
    set channel [open [file join $rerun thd_samples.txt] r]
    set sample_times {}
    foreach line [split [string trim [read $channel]] "\n"] {
        lappend sample_times [lindex $line 0]
    }
    close $channel

    # phases, where p1 or p2 is above half the supply
    set supply [tcl::mathfunc::max {*}$p1]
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

    # the amplify phase that ends in the largest sample
    set largest 0
    for {set index 0} {$index < [llength $samples]} {incr index} {
        if {abs([lindex $samples $index]) > abs([lindex $samples $largest])} {
            set largest $index
        }
    }
    set sample_time [lindex $sample_times $largest]
    set chosen {}
    foreach entry $phases {
        lassign $entry name low high
        if {$name eq "amplify" && $low < $sample_time && $high > $sample_time} {
            set chosen $entry
        }
    }
    if {$chosen eq ""} {
        error "no amplify phase holds the sample at $sample_time s"
    }
    lassign $chosen -> amplify_start amplify_end
    set factor 1e9
    set x [plot::axis [list [expr {($amplify_start - 8e-9) * $factor}] \
        [expr {($amplify_end + 8e-9) * $factor}]] "time" "ns" 0]
    set start_time [expr {[dict get $x low] / $factor}]
    set end_time [expr {[dict get $x high] / $factor}]

    set window_times {}
    set window_values {}
    foreach time $times difference $differences {
        if {$time >= $start_time && $time <= $end_time} {
            lappend window_times $time
            lappend window_values $difference
        }
    }
    if {[llength $window_times] < 10} {
        error "[llength $window_times] points from $start_time to $end_time s"
    }

    set bands {}
    foreach entry $phases {
        lassign $entry name low high
        if {$high < $start_time || $low > $end_time} {
            continue
        }
        lassign [dict get {sample {"#eeeeee" "sample (p1)"} amplify {"#e3ecf7" "amplify (p2)"}} $name] \
            color label
        lappend bands [list [expr {$low * $factor}] [expr {$high * $factor}] $color $label]
    }
    set sample_value [lindex $samples $largest]
    set spec [dict create \
        title   "thd bench at $corner: differential output over one amplify phase" \
        caption [list \
            "outp - outn of the 234.375 kHz THD test signal in the amplify phase of its largest sample ([format %.4f $sample_value] V at [format %.1f [expr {$sample_time * 1e9}]] ns). The phases are shaded where p1 or p2 is above half the supply, and the dot is the sample the THD is taken from." \
            $caption] \
        x $x \
        y [plot::axis $window_values "outp - outn" "V" 0 {0}] \
        traces [list [dict create points [plot::pairs $window_times $window_values $factor] \
            label "outp - outn" dots [list [expr {$sample_time * $factor}] $sample_value]]] \
        bands $bands \
        marks [list [list [expr {$sample_time * $factor}] "sampled"]]]
    return [plot::draw $mvg_path $spec]
}

proc plots::cm_step {mvg_path rerun summaries caption} {
    variable corner
    lassign [plot::read_columns [file join $rerun plot_cmstep.txt] \
        {time plot_step plot_no_step}] times step still
    set start_time 3.0e-6
    set end_time 5.5e-6
    set window_times {}
    set raw {}
    set difference {}
    foreach time $times with $step without $still {
        if {$time >= $start_time && $time <= $end_time} {
            lappend window_times $time
            lappend raw $with
            lappend difference [expr {$with - $without}]
        }
    }
    set x [plot::axis [list $start_time $end_time] "time" "s" 1]
    set y [plot::axis [concat $raw $difference] "common mode less ref" "V" 1 {0}]
    set factor_x [dict get $x factor]
    set factor_y [dict get $y factor]
    set ringing [summary_figure $summaries cmstep ringing_pct]
    set spec [dict create \
        title   "cmstep bench at $corner: output common mode less ref, 50 mV step on ref" \
        caption [list \
            "ref steps up 50 mV at 3.5 us. The clock ripple is removed by subtracting the same quantity in the bench's run without the step, as the bench does for its ringing figure ([format %.4g $ringing] %)." \
            $caption] \
        x $x \
        y $y \
        traces [list \
            [dict create points [plot::pairs $window_times $raw $factor_x $factor_y] label "as simulated" \
                color "#a8b8d8"] \
            [dict create points [plot::pairs $window_times $difference $factor_x $factor_y] label "clock ripple removed"]] \
        marks [list [list [expr {3.5e-6 * $factor_x}] "ref step"]]]
    return [plot::draw $mvg_path $spec]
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

proc plots::cm_startup {mvg_path rerun summaries caption} {
    variable corner
    lassign [plot::read_columns [file join $rerun plot_startup_ramp.txt] \
        {time plot_cm v(en) v(ref)}] ramp_times ramp_cm enable ramp_ref
    lassign [plot::read_columns [file join $rerun plot_startup_low.txt] \
        {time plot_cm v(hold) v(ref)}] low_times low_cm hold low_ref
    set ramp_start [edge_time $ramp_times $enable]
    set low_start  [edge_time $low_times $hold]

    set span 10e-6
    set traces {}
    set all {}
    foreach case {ramp low} label {"supply ramp, from en rising" "outputs held low, from release"} {
        set start [set ${case}_start]
        set shifted {}
        set values {}
        foreach time [set ${case}_times] value [set ${case}_cm] {
            set offset [expr {$time - $start}]
            if {$offset >= -1e-6 && $offset <= $span} {
                lappend shifted $offset
                lappend values $value
            }
        }
        lappend all {*}$values
        lappend traces [list $shifted $values $label]
    }

    # ref's mean over the last microsecond of the ramp case
    set total 0.0
    set count 0
    set last_time [lindex $ramp_times end]
    foreach time $ramp_times level $ramp_ref {
        if {$time >= $last_time - 1e-6} {
            set total [expr {$total + $level}]
            incr count
        }
    }
    set ref_level [expr {$total / $count}]

    set x [plot::fixed_axis -1 [expr {$span * 1e6}] 1 "time from en rising or release (us)"]
    set y [plot::axis $all "output common mode" "V" 0 [list 0 $ref_level]]
    set plot_traces {}
    foreach trace $traces {
        lassign $trace shifted values label
        lappend plot_traces [dict create points [plot::pairs $shifted $values 1e6] label $label]
    }
    set settle [summary_figure $summaries startup cm_settle_us]
    set spec [dict create \
        title   "startup bench at $corner: output common mode from enable" \
        caption [list \
            "Both cases of the bench: en rising 2 us after a 10 us supply ramp, and the release of bench pull-downs that hold outp and outn near 0 V with en high. The period averages of the slower case stay within 5 mV of its final level from [format %.2f $settle] us on." \
            $caption] \
        x $x \
        y $y \
        traces $plot_traces \
        levels [list [list $ref_level [format "ref, %.3f V" $ref_level]]]]
    return [plot::draw $mvg_path $spec]
}

# ---------------------------------------------------------------- main

proc plots::main {} {
    variable out
    variable corner

    file mkdir $out
    set summaries [signoff_runs]

    # Two ngspice runs at once at most, the long cmstep rerun beside the
    # other two.
    set cmstep_channel [start_rerun cmstep]
    set channel [start_rerun thd]
    set thd_folder [finish_rerun thd $channel]
    set channel [start_rerun startup]
    set startup_folder [finish_rerun startup $channel]
    set cmstep_folder [finish_rerun cmstep $cmstep_channel]

    # rerun samples against signoff's
    set signoff_samples [thd::read_samples [file join [run_folder thd] thd_samples.txt]]
    set rerun_samples [thd::read_samples [file join $thd_folder thd_samples.txt]]
    foreach first $signoff_samples second $rerun_samples {
        if {abs($first - $second) > 1e-6} {
            error "thd rerun sample $second differs from signoff's $first"
        }
    }

    set run "signoff sim at $corner on the extracted pk_core, design of commit [revision]"
    set rerun "$run, its deck rerun by hand to write the waveforms. Made by make plots."
    set drawings [list \
        thd_spectrum  [thd_spectrum  [file join $out thd_spectrum.mvg] $summaries "$run. Made by make plots."] \
        amplify_phase [amplify_phase [file join $out amplify_phase.mvg] $thd_folder $rerun] \
        cm_step       [cm_step       [file join $out cm_step.mvg] $cmstep_folder $summaries $rerun] \
        cm_startup    [cm_startup    [file join $out cm_startup.mvg] $startup_folder $summaries $rerun]]
    foreach {name mvg_path} $drawings {
        set png_path [file join doc $name.png]
        set size [plot::render $mvg_path $png_path]
        if {$size > 100000} {
            error "$png_path is $size bytes, over 100 kB"
        }
        puts "$png_path: $size bytes"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
