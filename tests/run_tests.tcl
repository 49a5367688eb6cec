#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_tests.tcl   runs every tests/test_*.tcl, fails on any failure
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

set failed {}
foreach file $files {
    set name [file tail $file]
    puts "---- $name"
    if {[catch {exec [info nameofexecutable] $file >@ stdout 2>@ stderr} message]} {
        lappend failed $name
        puts "$name: FAILED ($message)"
    }
}

if {[llength $failed] > 0} {
    puts "failed: [join $failed {, }]"
    exit 1
}
puts "all [llength $files] test files passed"
