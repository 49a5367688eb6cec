#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model_corners.tcl   fitted model figures of each corner in one table
# ----------------------------------------------------------------------------
# usage: tclsh scripts/model_corners.tcl OUTPUT RUNS CORNER...
# RUNS holds one signoff sim output folder for each corner.

set figures {a0_db a0_ac_db compression_pct ugf_mhz pole2_mhz pole2_over_ugf margin_deg beta
             slew_v_per_us v_high v_low sample_delay_ns sample_delay_change_ps
             cm_gain cm_decay cm_tau_ns cm_kick_mv cm_memory_mv cm_coupling_per_v
             vn_100k_nv sample_noise_uv dynamic_range_db
             thd_model_db thd_transistor_db thd_delta_db}

# model agreement, model THD less the transistors'
set agreement_db 3.0

proc fail {message} {
    puts stderr "model_corners: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: model_corners.tcl OUTPUT RUNS CORNER..."
}
set output  [lindex $argv 0]
set runs    [lindex $argv 1]
set corners [lrange $argv 2 end]

# ---------------------------------------------------------------- read

foreach corner $corners {
    set log [file join $runs $corner spec model $corner command.log]
    if {![file isfile $log]} {
        fail "no model bench log for $corner ($log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $text line value]
                || ![string is double -strict $value]} {
            fail "$corner: no figure $name in $log"
        }
        set table($corner,$name) $value
    }
}

# ---------------------------------------------------------------- write

set commit [exec git rev-parse --short HEAD]
set handle [open $output w]
puts $handle "# model bench figures at each corner, fitted on the extracted pk_core"
puts $handle "# written by scripts/model_corners.tcl (make model-corners) at commit $commit"
puts $handle "# dynamic_range_db is an estimate: full scale over the noise of one output sample"
puts $handle "# sample_delay_change_ps is the sampling network's delay at 0.4 V input less that at 0 V"
puts $handle "# cm_kick_mv and cm_memory_mv are the output common mode that a 0.8 V output leaves"
puts -nonewline $handle [format "%-24s" figure]
foreach corner $corners {
    puts -nonewline $handle [format " %12s" $corner]
}
puts $handle ""
foreach name $figures {
    puts -nonewline $handle [format "%-24s" $name]
    foreach corner $corners {
        puts -nonewline $handle [format " %12s" $table($corner,$name)]
    }
    puts $handle ""
}
set outside [lmap corner $corners {
    if {abs($table($corner,thd_delta_db)) <= $agreement_db} continue
    set corner
}]
if {[llength $outside] == 0} {
    puts $handle "# thd_delta_db is within $agreement_db dB at every corner"
} else {
    puts $handle "# thd_delta_db is outside $agreement_db dB at [join $outside {, }]"
}
close $handle
