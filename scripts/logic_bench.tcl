# ----------------------------------------------------------------------------
# logic_bench.tcl   Icarus testbenches of pk_ctrl, built and run
# ----------------------------------------------------------------------------
# Command testbench: tclsh scripts/logic_bench.tcl, started by signoff from
# the project root. It works in SIGNOFF_DIR, or in build/logic by hand.

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Icarus 13 is needed for real ports and parameters; an older iverilog
# elsewhere on PATH would not build the model.
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {[catch {exec iverilog -V 2>@1} version] && ![string match "Icarus Verilog*" $version]} {
    fail "iverilog -V failed: $version"
}
if {![regexp {Icarus Verilog version ([0-9]+)} $version -> major] || $major < 13} {
    fail "Icarus 13 or later needed, found: [lindex [split $version \n] 0]"
}

# ---------------------------------------------------------------- benches

set benches [dict create \
    logic [list rtl/pk_ctrl.sv model/pk_top_model.sv model/pk_ota_model.sv rtl/tb/pk_ctrl_tb.sv] \
    reset [list rtl/pk_ctrl.sv rtl/tb/pk_ctrl_reset_tb.sv]]

dict for {name sources} $benches {
    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            fail "missing source $source"
        }
        lappend files $path
    }
    set image [file join $folder $name.vvp]
    set log   [file join $folder $name.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$files >[file join $folder $name.build.log] 2>@1} message]} {
        puts stderr [read_text [file join $folder $name.build.log]]
        fail "$name bench did not compile"
    }
    if {[catch {exec vvp -n $image >$log 2>@1} message]} {
        puts stderr [read_text $log]
        fail "$name bench did not run: [lindex [split $message \n] 0]"
    }
    set output($name) [read_text $log]
}

# ---------------------------------------------------------------- figures

# A figure counts only when it appears exactly once, and the logic bench
# prints its count of checks beside it.
proc figure {text name} {
    if {[regexp -line -all "^$name = " $text] != 1
            || ![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
        fail "no single integer $name in the bench output"
    }
    return $value
}

if {![regexp -line {^checks run: ([0-9]+)$} $output(logic) -> checks] || $checks == 0} {
    fail "the logic bench reports no checks run"
}
set failures [figure $output(logic) failures]
set unknowns [figure $output(reset) reset_unknowns]

foreach line [split $output(logic) \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
puts "checks run: $checks"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
