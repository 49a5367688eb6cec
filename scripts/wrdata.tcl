# ----------------------------------------------------------------------------
# wrdata.tcl   reader of ngspice wrdata files on an even time step
# ----------------------------------------------------------------------------

namespace eval wrdata {
    # a decimal or exponent number, nothing else (no nan, inf or hex)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Returns {times values} from wrdata's two columns. The times must rise at
# one step, because a reversed or reshuffled file would otherwise pass
# unseen through a spectrum or a windowed reading.
proc wrdata::read_evenly {path} {
    variable number

    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times  {}
    set values {}
    set line_number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "line $line_number of $path: expected time and value, got '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $line_number of $path: '$field' is not a number"
            }
        }
        lappend times  [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }
    if {[llength $times] < 2} {
        error "$path holds [llength $times] points"
    }

    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} {
        error "times in $path do not increase"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set this_step [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($this_step - $step) > 1e-3 * $step} {
            error "times in $path are not evenly spaced at line [expr {$index + 1}]"
        }
    }
    return [list $times $values]
}
