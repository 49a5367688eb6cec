# ----------------------------------------------------------------------------
# testing.tcl   result reporting shared by the test files
# ----------------------------------------------------------------------------

set failures 0

proc report {name problems} {
    global failures
    if {[llength $problems] == 0} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: [join $problems {; }]"
        incr failures
    }
}
