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

# Every line "name = number number ..." of a log, as a list of rows with
# the given count of numbers. No line, or a garbled one, is an error.
proc ::pk_fit::rows {text name columns} {
    variable number
    set rows {}
    foreach {line fields} [regexp -all -inline -line "^$name = (.*)\$" $text] {
        set row [regexp -all -inline {\S+} $fields]
        if {[llength $row] != $columns} {
            error "$name: expected $columns numbers, got '$fields'"
        }
        foreach field $row {
            if {![regexp $number $field]} {
                error "$name: '$field' is not a number"
            }
        }
        lappend rows [lmap field $row {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        error "no figure $name"
    }
    return $rows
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
# unity_hz, from its phase at frequencies beyond the crossing, given as
# pairs of frequency and phase in degrees. The first pole stands at
# unity_hz / sqrt(a0^2 - 1). Past it, each phase leaves an excess e with
# tan(e) = f / pole2, and 1 / pole2 is fitted to those by least squares.
proc ::pk_fit::second_pole {a0 unity_hz phases} {
    variable pi
    variable number
    if {$a0 <= 1.0} {
        error "second pole: DC gain $a0 is not above 1"
    }
    if {[llength $phases] < 2 || [llength $phases] % 2 != 0} {
        error "second pole: phases must be pairs of frequency and degrees, got '$phases'"
    }
    set first [expr {$unity_hz / sqrt($a0 * $a0 - 1.0)}]
    set product 0.0
    set square  0.0
    foreach {frequency degrees} $phases {
        if {![regexp $number $frequency] || ![regexp $number $degrees]} {
            error "second pole: '$frequency $degrees' is not a frequency and a phase"
        }
        set excess [expr {-$degrees * $pi / 180.0 - atan($frequency / $first)}]
        if {$excess <= 0.0 || $excess >= $pi / 2.0} {
            error "second pole: phase $degrees deg at $frequency Hz leaves no second pole"
        }
        set product [expr {$product + $frequency * tan($excess)}]
        set square  [expr {$square + $frequency ** 2}]
    }
    return [expr {$square / $product}]
}

# ---------------------------------------------------------------- sampling network

# Delay of the sampling network against the differential input level,
# even in the level because the halves are mirrored, tau(v) = tau0 +
# tau2 v^2 + tau4 v^4 + tau6 v^6 + tau8 v^8, from rows of level and delay.
# At the slow corners the delay has a sharp peak just off mid-rail, which
# lower powers smooth away.
proc ::pk_fit::sample_delay {rows} {
    set levels {}
    set delays {}
    foreach row $rows {
        lassign $row level delay
        if {$delay <= 0.0} {
            error "sampling network: delay $delay s at $level V is not positive"
        }
        lappend levels $level
        lappend delays $delay
    }
    lassign [series $levels $delays {0 2 4 6 8}] tau0 tau2 tau4 tau6 tau8
    return [dict create tau0 $tau0 tau2 $tau2 tau4 $tau4 tau6 $tau6 tau8 $tau8]
}

proc ::pk_fit::delay_at {fit v} {
    dict with fit {
        return [expr {$tau0 + $tau2 * $v ** 2 + $tau4 * $v ** 4 + $tau6 * $v ** 6 + $tau8 * $v ** 8}]
    }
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

# The output common mode at successive sampling instants, against the
# output difference v at each. Each amplify step kicks the common mode by
# a share of v^2 that is still there at its sampling instant, and the
# refreshes carry a memory of past kicks, s(n) = decay s(n-1) +
# (1 - decay) v(n-1)^2. Fitted as cm(n) = offset + kick v(n)^2 + memory s(n)
# + start decay^n, where the last term is what is left of the start-up.
proc ::pk_fit::kick_memory {outputs cms decay} {
    if {[llength $outputs] != [llength $cms]} {
        error "common-mode memory: [llength $cms] common-mode readings for [llength $outputs] outputs"
    }
    if {[llength $outputs] < 6} {
        error "common-mode memory: [llength $outputs] readings"
    }
    if {$decay <= 0.0 || $decay >= 1.0} {
        error "common-mode memory: decay $decay is not between 0 and 1"
    }
    set memory 0.0
    set previous 0.0
    set left 1.0
    set matrix {}
    set states {}
    foreach output $outputs {
        set memory [expr {$decay * $memory + (1.0 - $decay) * $previous ** 2}]
        lappend matrix [list 1.0 [expr {$output ** 2}] $memory $left]
        lappend states $memory
        set previous $output
        set left [expr {$left * $decay}]
    }
    lassign [::math::linearalgebra::leastSquaresSVD $matrix $cms] offset kick memory start
    return [dict create offset $offset kick $kick memory $memory start $start states $states]
}

# Input error of the stage against its output common mode at one held
# level, e = offset + slope cm, from rows of input error and common mode.
# The slope over the output v at that level is the differential path's
# sensitivity to its common mode, g = slope / v, in 1/V.
proc ::pk_fit::cm_coupling {rows output} {
    if {[llength $rows] < 3} {
        error "common-mode coupling: [llength $rows] readings"
    }
    if {abs($output) < 0.1} {
        error "common-mode coupling: output $output V is too small to read a gain"
    }
    set cms    [lmap row $rows {lindex $row 1}]
    set errors [lmap row $rows {lindex $row 0}]
    set span [expr {[tcl::mathfunc::max {*}$cms] - [tcl::mathfunc::min {*}$cms]}]
    if {$span < 1e-3} {
        error "common-mode coupling: the common mode moved $span V only"
    }
    lassign [series $cms $errors {0 1}] offset slope
    return [expr {$slope / $output}]
}

