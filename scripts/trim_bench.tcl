# ----------------------------------------------------------------------------
# trim_bench.tcl   production trim of pk_iref through ngspice
# ----------------------------------------------------------------------------
# Command testbench: tclsh scripts/trim_bench.tcl, started by signoff from the
# project root for each corner and sample. Each code read is one ngspice run
# in SIGNOFF_DIR. Every deck includes the same header, and with it the same
# seed, so all the runs of a sample share one mismatch draw.

source [file join [file dirname [file dirname [file normalize [info script]]]] trim trim.tcl]

proc fail {message} {
    puts stderr "trim_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        fail "$name is not set or does not exist"
    }
}
set folder $::env(SIGNOFF_DIR)

# ---------------------------------------------------------------- one code

proc deck {code} {
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    return [join [list \
        "trim: pk_iref at code $code, itest forced to 0.9 V" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        "" \
        "vsup   vdd     0       pwl(0 0  1u {vdd})" \
        "ven    en      0       pwl(0 0  2u 0  2.01u {vdd})" \
        "vten   ten     0       pwl(0 0  1u {vdd})" \
        "xref   vdd 0 en ten $bits ibias itest pk_iref" \
        "vforce itest   0       pwl(0 0  1u 0.9)" \
        "vbias  ibias   diode   0" \
        "xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1" \
        "+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725" \
        "" \
        ".save i(vforce) i(vbias)" \
        ".tran 10n 10u" \
        ".control" \
        "set num_threads=1" \
        "run" \
        "meas tran itest avg i(vforce) from=9u to=10u" \
        "meas tran ibias avg i(vbias) from=9u to=10u" \
        "let itest_ua = itest * 1e6" \
        "let ibias_ua = ibias * 1e6" \
        "echo \"itest_ua = \$&itest_ua\"" \
        "echo \"ibias_ua = \$&ibias_ua\"" \
        ".endc" \
        ".end"] \n]
}

# Returns {itest_ua ibias_ua} for a code, simulating each code once.
proc simulate {code} {
    global folder results
    if {[info exists results($code)]} {
        return $results($code)
    }
    set name [format "code_%02d" $code]
    set handle [open [file join $folder $name.sp] w]
    puts $handle [deck $code]
    close $handle

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        fail "ngspice failed at code $code: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors {^\s*(?:Error|ERROR|Fatal|FATAL|error:).*$|Timestep too small|simulation\(s\) aborted|^Undefined parameter.*$|Unable to open.*$|no such vector.*$}
    if {[regexp -line $errors $text line]} {
        fail "ngspice reported at code $code: [string trim $line]"
    }
    set results($code) [list \
        [::pk_trim::parse_figure $text itest_ua] \
        [::pk_trim::parse_figure $text ibias_ua]]
    return $results($code)
}

proc read_itest {code} {
    return [lindex [simulate $code] 0]
}

# ---------------------------------------------------------------- trim

cd $folder
if {[catch {
    set result [::pk_trim::trim read_itest]
    set code [dict get $result code]
    set final [lindex [simulate $code] 1]
    set middle [lindex [simulate 18] 1]
    set bottom [lindex [simulate 0] 1]
    set top [lindex [simulate 31] 1]
} message]} {
    fail $message
}

puts [format "error_pct = %.4f" [expr {($final / $::pk_trim::nominal_ua - 1.0) * 100.0}]]
puts "code = $code"
puts [format "code0_ratio = %.4f" [expr {$bottom / $middle}]]
puts [format "code31_ratio = %.4f" [expr {$top / $middle}]]
