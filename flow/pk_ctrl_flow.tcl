# ----------------------------------------------------------------------------
# pk_ctrl_flow.tcl   pk_ctrl through the stock flow, routed and timed
# ----------------------------------------------------------------------------
# Command testbench (tclsh flow/pk_ctrl_flow.tcl), also run by `make flow`.
# The flow works in SIGNOFF_DIR when signoff starts it, else in build/flow.

package require json

proc fail {message} {
    puts stderr "pk_ctrl_flow: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tail_of {path {lines 25}} {
    if {![file exists $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_text $path]] \n] end-[expr {$lines - 1}] end] \n]
}

# ---------------------------------------------------------------- set-up

set flow_dir [file normalize [file dirname [info script]]]
set root     [file dirname $flow_dir]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not set or is not a folder"
    }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# nproc honours OMP_NUM_THREADS, which signoff sets to 1, so under signoff
# the flow runs on one core and by hand on up to four.
set cores 4
if {![catch {exec nproc} count] && $count < $cores} {
    set cores $count
}

set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# ---------------------------------------------------------------- stock flow

set log   [file join $work flow.log]
set start [clock seconds]
set status [catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=$cores finish >$log 2>@1
} message]
set elapsed [expr {[clock seconds] - $start}]
if {$status} {
    puts stderr [tail_of $log]
    fail "stock flow failed after $elapsed s: [lindex [split $message \n] 0]"
}
puts "stock flow: $elapsed s on $cores cores"

set results [file join $work results sky130hd pk_ctrl base]
set logs    [file join $work logs sky130hd pk_ctrl base]

# ---------------------------------------------------------------- route violations

set metrics [file join $logs 5_2_route.json]
if {![file exists $metrics]} {
    fail "missing detailed-route metrics 5_2_route.json"
}
if {[catch {json::json2dict [read_text $metrics]} route]} {
    fail "unparsed detailed-route metrics: $route"
}
set key detailedroute__route__drc_errors
if {![dict exists $route $key] || ![string is integer -strict [dict get $route $key]]} {
    fail "no integer $key in 5_2_route.json"
}
set violations [dict get $route $key]

# ---------------------------------------------------------------- timing

set figures {}
dict for {corner liberty} $corners {
    if {![file exists $liberty]} {
        fail "missing $corner library $liberty"
    }
    set report [file join $work sta_$corner.log]
    set env(PK_RESULTS) $results
    set env(PK_LIBERTY) $liberty
    set env(PK_CORNER)  $corner
    if {[catch {
        exec openroad -no_init -exit [file join $flow_dir pk_ctrl_sta.tcl] >$report 2>@1
    } message]} {
        puts stderr [tail_of $report]
        fail "timing at the $corner corner failed: [lindex [split $message \n] 0]"
    }
    set text [read_text $report]

    set number {(-?[0-9]+(?:\.[0-9]+)?)}
    if {![regexp -line "^corner = $corner\$" $text]} {
        fail "timing report for $corner names another corner"
    }
    if {![regexp -line {^constraints_complete = 1$} $text]} {
        fail "check_setup found missing constraints at the $corner corner"
    }
    foreach check {setup hold} {
        if {[regexp -line -all "^${check}_slack_ns = " $text] != 1
                || ![regexp -line "^${check}_slack_ns = $number\$" $text -> slack]} {
            fail "no single $check slack at the $corner corner"
        }
        if {abs($slack) > 1000.0} {
            fail "$check slack $slack ns at the $corner corner, no timed path"
        }
        dict set figures ${check}_slack_${corner}_ns $slack
    }
}

# ---------------------------------------------------------------- figures

foreach corner {slow fast} {
    foreach check {setup hold} {
        set name ${check}_slack_${corner}_ns
        puts "$name = [dict get $figures $name]"
    }
}
puts "route_violations = $violations"
