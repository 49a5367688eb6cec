#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# mismatch_groups.tcl   netlists with mismatch on one device group
# ----------------------------------------------------------------------------
# tclsh scripts/mismatch_groups.tcl [OUTPUT [CELL:INSTANCE ...]]
# tclsh scripts/mismatch_groups.tcl shares RUNS

namespace eval mismatch_groups {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # group, cell, instance patterns
    # The kit draws each device's threshold or value shift over
    # sqrt(area * mult). Every device outside the chosen group gets a mult of
    # 1e12, which leaves its draw in place but scales it to nothing, so each
    # group sees the same draws as a run with every device mismatched.
    variable groups {
        1  pk_stage1 {XM1 XM2}
        2  pk_stage1 {XM4 XM5}
        3  pk_stage1 {XM3}
        4  pk_stage1 {XR1 XR2 XC1 XC2}
        4  pk_stage2 {XC1 XC2 XR1 XR2 XM9 XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17}
        5  pk_stage2 {XM1 XM2}
        6  pk_stage2 {XM3 XM4}
        7  pk_stage2 {XM5 XM7}
        8  pk_stage2 {XM6 XM8}
        9  pk_cmfb   {*}
        10 pk_bias   {XM5*}
        11 pk_bias   {XM6*}
        12 pk_bias   {XM7*}
        13 pk_bias   {XM8 XM9 XM10 XM11 XM12 XM13}
        14 pk_bias   {XR1 XM1 XM2* XM17 XM3 XM4 XM14 XM15 XM16 XC1}
        15 pk_iref   {*}
        16 pk_load   {*}
    }
    variable cells {pk_iref pk_bias pk_stage1 pk_stage2 pk_cmfb}

    variable names {
        -1 "no device"
        0  "every device"
        1  "stage-1 pair"
        2  "stage-1 loads"
        3  "stage-1 tail"
        4  "passives, park and start-up clamp"
        5  "stage-2 PMOS drivers"
        6  "stage-2 cascodes"
        7  "stage-2 sinks, vbias part"
        8  "stage-2 sinks, ctrl part"
        9  "detector switches, logic and capacitors"
        10 "replica PMOS"
        11 "replica cascodes"
        12 "replica sink units"
        13 "replica amplifier"
        14 "master, cascode gate branch and clamp"
        15 "pk_iref"
        16 "test load"
    }
}

# group = 0 mismatches every device, a negative group none
proc mismatch_groups::expression {group} {
    return "mult=\{(group == 0 || group == $group) ? 1 : 1e12\}"
}

proc mismatch_groups::group_of {cell instance} {
    variable groups
    foreach {number group_cell patterns} $groups {
        if {$group_cell ne $cell} {
            continue
        }
        foreach pattern $patterns {
            if {[string match $pattern $instance]} {
                return $number
            }
        }
    }
    error "$instance of $cell is in no group"
}

# ---------------------------------------------------------------- netlists

# Each kit device's mult=1 becomes the group expression. Capacitors carry no
# mult, so theirs is appended to the instance's last line.
# Instances named in inert keep their place, and so their draws, with every
# terminal on the rail of their type, so that a design with added devices
# can be compared with the one before on equal draws.
proc mismatch_groups::edit {text cell {inert {}}} {
    set lines [split $text "\n"]
    set count [llength $lines]
    set edited {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^(x\S+)\s} $line -> instance]} {
            lappend edited $line
            continue
        }
        set last $index
        while {$last + 1 < $count && [string match "+*" [lindex $lines [expr {$last + 1}]]]} {
            incr last
        }
        set block [join [lrange $lines $index $last] "\n"]
        if {![string match "*sky130_fd_pr__*" $block]} {
            lappend edited $block
            set index $last
            continue
        }
        foreach pattern $inert {
            if {[string match "$cell:*" $pattern] && [string match [lindex [split $pattern :] 1] $instance]} {
                set rail [expr {[string match "*pfet*" $block] ? "vdd" : "vss"}]
                regsub {^(\S+)\s+\S+\s+\S+\s+\S+\s+\S+} $block "\\1 $rail $rail $rail $rail" block
            }
        }
        set group [group_of $cell $instance]
        set replacement [expression $group]
        set changed [regsub -all {mult=1(?=\s|$)} $block $replacement block]
        if {$changed > 1} {
            error "$instance of $cell has $changed mult entries"
        }
        if {$changed == 0} {
            if {![string match -nocase "*sky130_fd_pr__cap_mim*" $block]} {
                error "$instance of $cell has no mult and is not a capacitor"
            }
            append block " $replacement"
        }
        lappend edited $block
        set index $last
    }
    return [join $edited "\n"]
}

proc mismatch_groups::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc mismatch_groups::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- deck

# cmhold's first run alone, the load from the edited copy, the group as a
# parameter
proc mismatch_groups::deck {text output} {
    set end [string first {echo "ripple_mv = $&ripple_mv"} $text]
    if {$end < 0} {
        error "cmhold.sp has no ripple_mv print"
    }
    set end [expr {[string first "\n" $text $end] + 1}]
    set body [string range $text 0 [expr {$end - 1}]]
    set load {.include $ROOT/benches/pk_load.spice}
    if {[string first $load $body] < 0} {
        error "cmhold.sp does not include the load"
    }
    set body [string map [list $load ".include \$ROOT/$output/pk_load.spice\n.param group = 0"] $body]
    append body "let study_group = group\n"
    append body "echo \"study_group = \$&study_group\"\n"
    append body ".endc\n\n.end\n"
    return [string map {.control ".csparam group = {group}\n.control"} $body]
}

# ---------------------------------------------------------------- shares

# Figures of every run of one signoff sim folder, as a dict
# group -> sample -> figure -> value. Run folders are named
# CORNER_group_G_sample_K.
proc mismatch_groups::read_runs {folder figures} {
    set found [dict create]
    foreach run [glob -nocomplain -directory $folder -type d *_group_*_sample_*] {
        if {![regexp {_group_(-?[0-9.]+)_sample_([0-9]+)$} $run -> group sample]} {
            continue
        }
        set group [expr {int($group)}]
        set log [file join $run run.log]
        if {![file isfile $log]} {
            error "no log in $run"
        }
        set text [read_file $log]
        foreach figure $figures {
            if {![regexp "\n$figure = (\[^\n\]+)" $text -> value] || ![string is double -strict $value]} {
                error "$figure missing in $log"
            }
            dict set found $group $sample $figure $value
        }
    }
    return $found
}

proc mismatch_groups::variance {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [list $mean [expr {$squares / ($count - 1)}]]
}

# Each group's sigma and its share of the every-device variance, on the
# samples that every group ran, for each figure
proc mismatch_groups::shares {folder} {
    variable names

    set figures {average_mv sampled_mv error_mv}
    set runs [read_runs $folder $figures]
    if {![dict exists $runs 0]} {
        error "$folder has no run with every device mismatched"
    }
    set samples [lsort -integer [dict keys [dict get $runs 0]]]
    foreach group [dict keys $runs] {
        set kept {}
        foreach sample $samples {
            if {[dict exists $runs $group $sample]} {
                lappend kept $sample
            }
        }
        set samples $kept
    }
    set groups [lsort -integer [dict keys $runs]]
    puts "[llength $samples] samples on equal draws, groups $groups"
    puts [format "%-5s %-42s %10s %9s %9s %9s" group devices figure mean sigma share]
    foreach figure $figures {
        set all {}
        foreach sample $samples {
            lappend all [dict get $runs 0 $sample $figure]
        }
        lassign [variance $all] mean_all variance_all
        set total 0.0
        set summed [lrepeat [llength $samples] 0.0]
        foreach group $groups {
            set values {}
            foreach sample $samples {
                lappend values [dict get $runs $group $sample $figure]
            }
            lassign [variance $values] mean group_variance
            if {$group > 0} {
                set total [expr {$total + $group_variance}]
                set index 0
                foreach value $values {
                    lset summed $index [expr {[lindex $summed $index] + $value - $mean}]
                    incr index
                }
            }
            puts [format "%-5s %-42s %10s %9.3f %9.3f %8.1f%%" $group [dict get $names $group] $figure \
                $mean [expr {sqrt($group_variance)}] [expr {100.0 * $group_variance / $variance_all}]]
        }
        set residual {}
        foreach value $all deviation $summed {
            lappend residual [expr {$value - $mean_all - $deviation}]
        }
        lassign [variance $residual] - residual_variance
        puts [format "%-5s %-42s %10s %9s %9.3f %8.1f%%" sum "groups added" $figure - \
            [expr {sqrt($total)}] [expr {100.0 * $total / $variance_all}]]
        puts [format "%-5s %-42s %10s %9s %9.3f" rest "every device less the sum, per sample" $figure - \
            [expr {sqrt($residual_variance)}]]
    }
}

proc mismatch_groups::main {arguments} {
    variable root
    variable cells

    if {[lindex $arguments 0] eq "shares"} {
        shares [lindex $arguments 1]
        return
    }
    set output [expr {[llength $arguments] ? [lindex $arguments 0] : "build/mismatch-groups"}]
    set inert [lrange $arguments 1 end]
    file mkdir [file join $root $output]
    foreach cell $cells {
        set text [read_file [file join $root build netlist $cell.spice]]
        write_file [file join $root $output $cell.spice] [edit $text $cell $inert]
    }
    set load [read_file [file join $root benches pk_load.spice]]
    write_file [file join $root $output pk_load.spice] [edit $load pk_load]
    set hold [read_file [file join $root benches cmhold.sp]]
    write_file [file join $root $output cmhold_first.sp] [deck $hold $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mismatch_groups::main $argv
}
