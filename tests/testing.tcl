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

# Runs the post-script named by the global script as signoff does, in
# folder, and returns {exit_code output}.
proc run_post {folder} {
    global script
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $script 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

proc check_near {name value expected tolerance problemsName} {
    upvar $problemsName problems
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        lappend problems "$name $value, expected [format %.4f $expected] +/- $tolerance"
    }
}
