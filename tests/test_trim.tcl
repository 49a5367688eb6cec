# ----------------------------------------------------------------------------
# test_trim.tcl   tests of the pk_iref trim procedure and parser
# ----------------------------------------------------------------------------
# Run from anywhere: tclsh tests/test_trim.tcl. Prints one line per case and
# exits non-zero on any failure.

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. trim trim.tcl]

set failures 0

proc report {status name {detail ""}} {
    if {$status ne "pass"} {
        incr ::failures
    }
    puts [format "%-4s  %-22s %s" [string toupper $status] $name $detail]
}

proc slurp {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Case files hold "key value..." lines; readings lines add up in order.
proc read_case {name} {
    set case [dict create readings {}]
    foreach line [split [slurp $name] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        if {$key eq "readings"} {
            dict lappend case readings {*}[lrange $line 1 end]
        } else {
            dict set case $key [lrange $line 1 end]
        }
    }
    return $case
}

proc read_table {name} {
    set table [dict create itest_ua {} ibias_ua {}]
    foreach line [split [slurp $name] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line code itest ibias
        dict lappend table itest_ua $itest
        dict lappend table ibias_ua $ibias
    }
    return $table
}

# A part that answers only at codes 0 to 31, from its list of itest readings.
proc part_reading {readings code} {
    if {![string is integer -strict $code] || $code < 0 || $code >= [llength $readings]} {
        error "part asked for code '$code'"
    }
    return [lindex $readings $code]
}

# ---------------------------------------------------------------- known currents

foreach name {
    low_end high_end bottom carry step_down step_up copy_up copy_down
    over_range under_range
} {
    if {[catch {
        set case [read_case trim_$name.txt]
        set table [read_table [dict get $case table]]
        if {[llength [dict get $case readings]] != 32} {
            error "case has [llength [dict get $case readings]] readings"
        }
        set command [list part_reading [dict get $case readings]]
        set failed [catch {::pk_trim::trim $command $table} result]
    } message]} {
        report fail $name "cannot run: $message"
        continue
    }

    if {[dict exists $case error]} {
        set pattern [lindex [dict get $case error] 0]
        if {!$failed} {
            report fail $name "trimmed to code [dict get $result code], expected $pattern error"
        } elseif {![string match "*$pattern*" $result]} {
            report fail $name "wrong error: $result"
        } else {
            report pass $name $result
        }
        continue
    }

    if {$failed} {
        report fail $name "error: $result"
        continue
    }
    set code [dict get $result code]
    set measured [dict get $result measured]
    set reference [dict get $result reference_ua]
    set wanted [dict get $case reference]
    set detail [format "code %d, read %s, %.4f uA" $code $measured $reference]
    if {$code != [dict get $case code]} {
        report fail $name "$detail, expected code [dict get $case code]"
    } elseif {$measured ne [dict get $case measured]} {
        report fail $name "$detail, expected reads [dict get $case measured]"
    } elseif {abs($reference - $wanted) > 0.0005} {
        report fail $name "$detail, expected $wanted uA"
    } else {
        report pass $name $detail
    }
}

# ---------------------------------------------------------------- parser

set text [slurp trim_output_good.log]
if {[catch {
    list [::pk_trim::parse_figure $text itest_ua] [::pk_trim::parse_figure $text ibias_ua]
} values]} {
    report fail parse_good $values
} elseif {$values ne {19.9373 20.0041}} {
    report fail parse_good "read $values, expected 19.9373 20.0041"
} else {
    report pass parse_good "itest_ua and ibias_ua read as $values"
}

foreach name {missing nan garbled text empty twice cut} {
    if {[catch {slurp trim_output_$name.log} text]} {
        report fail parse_$name "cannot run: $text"
    } elseif {[catch {::pk_trim::parse_figure $text itest_ua} value]} {
        report pass parse_$name $value
    } else {
        report fail parse_$name "read $value from a bad line"
    }
}

# ---------------------------------------------------------------- bad readings

proc read_log {name code} {
    return [::pk_trim::parse_figure [slurp $name] itest_ua]
}
set table [read_table trim_table_ideal.txt]
foreach {name command} {
    trim_nan_output  {read_log trim_output_nan.log}
    trim_zero        {apply {code {return 0.0}}}
    trim_negative    {apply {code {return -19.9}}}
    trim_word        {apply {code {return nan}}}
} {
    if {[catch {::pk_trim::trim $command $table} result]} {
        report pass $name $result
    } else {
        report fail $name "trimmed to code [dict get $result code]"
    }
}

set short [dict create itest_ua [lrange [dict get $table itest_ua] 0 30] \
    ibias_ua [lrange [dict get $table ibias_ua] 0 30]]
if {[catch {::pk_trim::trim {apply {code {return 20.0}}} $short} result]} {
    report pass table_short $result
} else {
    report fail table_short "trimmed with 31 codes"
}

# ---------------------------------------------------------------- design table

if {[catch {
    set design $::pk_trim::design_table
    ::pk_trim::check_table $design
    set ibias [dict get $design ibias_ua]
    list [lindex $ibias 18] [expr {[lindex $ibias 0] / [lindex $ibias 18]}] \
        [expr {[lindex $ibias 31] / [lindex $ibias 18]}]
} values]} {
    report fail design_table $values
} else {
    lassign $values middle bottom top
    set detail [format "code 18 %.3f uA, code 0 %.3f, code 31 %.3f of it" $middle $bottom $top]
    if {abs($middle / 20.0 - 1.0) > 0.01 || $bottom > 0.65 || $top < 1.45} {
        report fail design_table $detail
    } else {
        report pass design_table $detail
    }
}

puts "$failures failed"
exit [expr {$failures > 0}]
