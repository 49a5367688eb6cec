# ----------------------------------------------------------------------------
# model_fit.tcl   fits of the OTA model's parameters
# ----------------------------------------------------------------------------

package require math::linearalgebra

namespace eval ::pk_fit {
    variable pi     [expr {acos(-1.0)}]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------- figures

# The value printed as "name = number" in a log. A missing or garbled
# figure is an error, never a zero.
proc ::pk_fit::figure {text name} {
    variable number
    set matches [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $matches] == 0} {
        error "no figure $name"
    }
    if {[llength $matches] > 2} {
        error "figure $name printed more than once"
    }
    set value [lindex $matches 1]
    if {![regexp $number $value]} {
        error "figure $name is '$value', not a number"
    }
    return [expr {double($value)}]
}

# Columns of a wrdata file, as a list of rows of numbers.
proc ::pk_fit::read_columns {path columns} {
    variable number
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set line_number 0
    foreach line [split [string trim $text] "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "line $line_number of $path: expected $columns numbers, got '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "line $line_number of $path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path is empty"
    }
    return $rows
}

# ---------------------------------------------------------------- compression

# Least-squares series y = sum of c x^p over the given powers p.
proc ::pk_fit::series {xs ys powers} {
    if {[llength $xs] != [llength $ys]} {
        error "polynomial fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] <= [llength $powers]} {
        error "polynomial fit: [llength $xs] points for [llength $powers] coefficients"
    }
    set matrix {}
    foreach x $xs {
        lappend matrix [lmap power $powers {expr {pow($x, $power)}}]
    }
    return [::math::linearalgebra::leastSquaresSVD $matrix $ys]
}

# The static transfer of the amplify phase, input difference against
# output difference, read as vin = (v + k2 v^2 + k3 v^3 + k5 v^5 + k7 v^7)/a0
# + offset over |v| <= span. Gain at the output v is
# a0/(1 + 2 k2 v + 3 k3 v^2 + 5 k5 v^4 + 7 k7 v^6). The fifth and seventh
# powers carry the compression that sharpens near the top of the swing at
# the hot corners, where a cubic alone overstates it at 0.8 V by 6 dB of
# THD.
proc ::pk_fit::compression {rows span} {
    set outputs {}
    set inputs  {}
    foreach row $rows {
        lassign $row output input
        if {abs($output) <= $span} {
            lappend outputs $output
            lappend inputs  $input
        }
    }
    set coefficients [series $outputs $inputs {0 1 2 3 5 7}]
    lassign $coefficients c0 c1 c2 c3 c5 c7
    if {$c1 <= 0.0} {
        error "compression fit: slope $c1 is not positive"
    }
    return [dict create \
        a0     [expr {1.0 / $c1}] \
        k2     [expr {$c2 / $c1}] \
        k3     [expr {$c3 / $c1}] \
        k5     [expr {$c5 / $c1}] \
        k7     [expr {$c7 / $c1}] \
        offset $c0 \
        points [llength $outputs]]
}

# Static gain at the output v over a0.
proc ::pk_fit::relative_gain {fit v} {
    dict with fit {
        return [expr {1.0 / (1.0 + 2.0 * $k2 * $v + 3.0 * $k3 * $v ** 2 + 5.0 * $k5 * $v ** 4
                              + 7.0 * $k7 * $v ** 6)}]
    }
}

# Input difference of the OTA at each reading of a clocked sweep of the
# stage, vin = beta (gain x level - output), for the levels that do not
# overdrive it. Returns rows of output and input difference.
proc ::pk_fit::stage_transfer {levels outputs beta gain overdrive} {
    if {[llength $levels] != [llength $outputs]} {
        error "[llength $outputs] readings for [llength $levels] levels"
    }
    set rows {}
    foreach level $levels output $outputs {
        if {abs($level) < $overdrive} {
            lappend rows [list $output [expr {$beta * ($gain * $level - $output)}]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------- poles

# Second pole of a two-pole amplifier with DC gain a0 that crosses unity at
# unity_hz with phase margin margin_deg. Above 89 degrees the second pole
# is beyond the fit's reach, so ten times the unity-gain frequency stands.
proc ::pk_fit::second_pole {a0 unity_hz margin_deg} {
    variable pi
    set first [expr {$unity_hz / sqrt($a0 * $a0 - 1.0)}]
    set left [expr {$margin_deg * $pi / 180.0 - ($pi / 2.0 - atan($unity_hz / $first))}]
    if {$left <= 0.0} {
        error "phase margin $margin_deg deg leaves no room for a first pole at $first Hz"
    }
    set second [expr {$unity_hz * tan($left)}]
    if {$margin_deg >= 89.0 || $second > 10.0 * $unity_hz} {
        return [expr {10.0 * $unity_hz}]
    }
    return $second
}

# ---------------------------------------------------------------- common mode

# Error left by each refresh, from the common mode's step response at
# successive sampling instants. The loop settles to a small static error,
# so the ratios are taken between successive differences, from the first
# difference below half the first one on, while they stay above 1e-4 of it.
proc ::pk_fit::decay {errors} {
    if {[llength $errors] < 4} {
        error "decay fit: [llength $errors] samples"
    }
    set steps {}
    foreach previous [lrange $errors 0 end-1] value [lrange $errors 1 end] {
        lappend steps [expr {double($previous) - $value}]
    }
    set first [lindex $steps 0]
    if {$first == 0.0} {
        error "decay fit: the first refresh moved nothing"
    }
    set product 1.0
    set count 0
    foreach previous [lrange $steps 0 end-1] value [lrange $steps 1 end] {
        if {abs($value) > 1e-4 * abs($first) && abs($previous) < 0.5 * abs($first)} {
            set ratio [expr {$value / $previous}]
            if {$ratio <= 0.0 || $ratio >= 1.0} {
                error "decay fit: ratio $ratio between refreshes is not a decay"
            }
            set product [expr {$product * $ratio}]
            incr count
        }
    }
    if {$count < 2} {
        error "decay fit: only $count ratios in reach"
    }
    return [expr {pow($product, 1.0 / $count)}]
}

# Static error the loop settles to: the last sample less the rest of the
# geometric tail.
proc ::pk_fit::settled {errors decay} {
    set last [lindex $errors end]
    set step [expr {double([lindex $errors end-1]) - $last}]
    return [expr {$last - $step * $decay / (1.0 - $decay)}]
}
