# ----------------------------------------------------------------------------
# trim.tcl   pk_iref production trim procedure
# ----------------------------------------------------------------------------
# The tester forces 0.9 V on itest with ten high and reads the itest current.
# The caller passes the measurement as a command prefix, called with one
# argument (the code to apply) and returning the itest current in uA.

package require Tcl 8.6
package provide pk_trim 1.0

namespace eval ::pk_trim {
    variable nominal_ua     20.0
    variable untrimmed_code 18
    variable code_count     32
    variable design_table   {}
    variable number         {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    namespace export parse_figure trim
}

# The table is generated after the schematic, so it may be missing while the
# table itself is being made. A trim with no table then fails in check_table.
set ::pk_trim::table_file [file join [file dirname [info script]] trim_table.tcl]
if {[file exists $::pk_trim::table_file]} {
    source $::pk_trim::table_file
}

# ---------------------------------------------------------------- output parser

# Returns the value of the one line "name = number" in ngspice output text.
proc ::pk_trim::parse_figure {text name} {
    variable number
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        if {$key ne $name} {
            continue
        }
        if {![regexp $number $value]} {
            error "pk_trim: $name is not a number: '$value'"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "pk_trim: no line '$name = number' in the output"
    }
    if {[llength $found] > 1} {
        error "pk_trim: $name is printed [llength $found] times"
    }
    set value [expr {double([lindex $found 0])}]
    if {!(abs($value) < 1e300)} {
        error "pk_trim: $name is out of range: '[lindex $found 0]'"
    }
    return $value
}

# ---------------------------------------------------------------- table

proc ::pk_trim::check_table {table} {
    variable code_count
    variable number
    foreach key {itest_ua ibias_ua} {
        if {![dict exists $table $key]} {
            error "pk_trim: table has no $key"
        }
        set values [dict get $table $key]
        if {[llength $values] != $code_count} {
            error "pk_trim: table $key has [llength $values] codes, not $code_count"
        }
        set previous 0.0
        foreach value $values {
            if {![regexp $number $value] || !($value > $previous)} {
                error "pk_trim: table $key does not rise with code"
            }
            set previous $value
        }
    }
}

# Reference current estimated from an itest reading at a code.
proc ::pk_trim::reference {table code itest} {
    set copy [expr {[lindex [dict get $table ibias_ua] $code] / [lindex [dict get $table itest_ua] $code]}]
    return [expr {$itest * $copy}]
}

# Reference current that the table predicts at code, from a reading at known.
proc ::pk_trim::predict {table reference known code} {
    set ibias [dict get $table ibias_ua]
    return [expr {$reference * [lindex $ibias $code] / [lindex $ibias $known]}]
}

proc ::pk_trim::measure {command code} {
    variable number
    set value [uplevel #0 [linsert $command end $code]]
    if {![regexp $number $value] || !($value > 0.0 && $value < 1e300)} {
        error "pk_trim: measurement at code $code gave '$value'"
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------- procedure

# Returns a dict: code, untrimmed_ua, reference_ua (estimated from the last
# reading), measured (the codes read, in order) and readings (itest in uA).
proc ::pk_trim::trim {command {table {}}} {
    variable nominal_ua
    variable untrimmed_code
    variable code_count
    variable design_table
    if {$table eq {}} {
        set table $design_table
    }
    check_table $table
    set last [expr {$code_count - 1}]

    # untrimmed reading
    set start $untrimmed_code
    set reading [measure $command $start]
    set measured [list $start]
    set readings [list $reading]
    set untrimmed [reference $table $start $reading]

    # range check
    set lowest [predict $table $untrimmed $start 0]
    set highest [predict $table $untrimmed $start $last]
    if {$nominal_ua < $lowest} {
        error [format "pk_trim: over-range, untrimmed %.3f uA is above %.3f uA even at code 0" \
            $untrimmed [expr {$untrimmed * $nominal_ua / $lowest}]]
    }
    if {$nominal_ua > $highest} {
        error [format "pk_trim: under-range, untrimmed %.3f uA is below %.3f uA even at code %d" \
            $untrimmed [expr {$untrimmed * $nominal_ua / $highest}] $last]
    }

    # first code from the table
    set code 0
    set best Inf
    for {set candidate 0} {$candidate < $code_count} {incr candidate} {
        set distance [expr {abs([predict $table $untrimmed $start $candidate] - $nominal_ua)}]
        if {$distance < $best} {
            set best $distance
            set code $candidate
        }
    }
    if {$code == $start} {
        set current $untrimmed
    } else {
        set reading [measure $command $code]
        lappend measured $code
        lappend readings $reading
        set current [reference $table $code $reading]
    }

    # one step to the nearer code
    set neighbour [expr {$current < $nominal_ua ? $code + 1 : $code - 1}]
    if {$neighbour >= 0 && $neighbour <= $last} {
        set expected [predict $table $current $code $neighbour]
        if {abs($expected - $nominal_ua) < abs($current - $nominal_ua)} {
            set code $neighbour
            set reading [measure $command $code]
            lappend measured $code
            lappend readings $reading
            set current [reference $table $code $reading]
        }
    }

    return [dict create code $code untrimmed_ua $untrimmed reference_ua $current \
        measured $measured readings $readings]
}
