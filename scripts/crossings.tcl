#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl   runs benches at corner crossings and records their prints
# ----------------------------------------------------------------------------
# tclsh scripts/crossings.tcl CONFIG OUTPUT JOBS "CORNERS" "BENCHES" "TRIMMED"

# Crossings run at the untrimmed code, and the lock corners of TRIMMED
# (corner=code) at the codes that the trim procedure picks there. The trim
# bench searches the codes itself and takes none.
namespace eval crossings {
    variable untrimmed_code 18
    variable own_code       {trim}
}

# ---------------------------------------------------------------- trimmed codes

# Returns a dict corner -> code from "corner=code ...", codes 0 to 31.
proc crossings::parse_codes {text} {
    set codes [dict create]
    foreach item $text {
        if {![regexp {^(\w+)=([0-9]+)$} $item -> corner code] || $code > 31} {
            error "trimmed code '$item' is not corner=code with a code from 0 to 31"
        }
        if {[dict exists $codes $corner]} {
            error "corner $corner has two trimmed codes"
        }
        dict set codes $corner [scan $code %d]
    }
    if {[dict size $codes] == 0} {
        error "no trimmed codes"
    }
    return $codes
}

# signoff sim's arguments for one run. Every bench but those that pick
# their own code runs at the code given, and its lines then name it.
proc crossings::command {config corner bench code out} {
    variable own_code
    set command [list signoff sim $config $bench --corner $corner --samples 0]
    if {$bench ni $own_code} {
        lappend command --at code=$code
    }
    return [concat $command [list -j 1 --out $out]]
}

# ---------------------------------------------------------------- output of one run

# The lines of a signoff sim output worth keeping: its summary lines and
# its row verdicts. Fails unless the bench printed figures at the corner.
# A missed row is kept as a result, since signoff's exit status mixes the
# two. Given a code, every summary line must name it.
proc crossings::kept_lines {text bench corner {code {}}} {
    set summaries 0
    set kept {}
    foreach line [split $text "\n"] {
        set line [string trimright $line]
        if {[string match "$bench $corner*:*" $line]} {
            set head [string range $line 0 [expr {[string first ": " $line] - 1}]]
            set named [format {^%s %s\M.* code=%s(\.0*)?(\s|$)} $bench $corner $code]
            if {$code ne {} && ![regexp $named $head]} {
                error "$bench at $corner did not run at code $code: $line"
            }
            set body [string trim [string range $line [expr {[string first ": " $line] + 2}] end]]
            foreach pair [split [regsub -all {, } $body "\n"] "\n"] {
                if {![regexp {^\w+=\S+$} $pair] || [regexp {=none$} $pair]} {
                    error "$bench at $corner gave no figures: $line"
                }
            }
            incr summaries
            lappend kept $line
        } elseif {[string match "row *" $line]} {
            lappend kept $line
        }
    }
    if {$summaries == 0} {
        error "$bench at $corner printed no summary line"
    }
    return $kept
}

# ---------------------------------------------------------------- runs

# Runs go side by side, jobs at a time, each signoff sim on one thread of
# its own. Each run's text is kept whole and read after all have ended.
proc crossings::start {config corner code bench} {
    variable text
    variable running
    set out [file join build crossings $corner.code$code.$bench]
    set command [command $config $corner $bench $code $out]
    puts "---- [join $command]"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set text($corner,$code,$bench) ""
    incr running
    fileevent $channel readable [list crossings::collect $channel $corner,$code,$bench]
}

proc crossings::collect {channel key} {
    variable text
    variable running
    append text($key) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
    }
}

# runs holds corner code pairs
proc crossings::run_all {config jobs runs benches} {
    variable running 0
    set queue {}
    foreach {corner code} $runs {
        foreach bench $benches {
            lappend queue [list $corner $code $bench]
        }
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            start $config {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait crossings::running
    }
}

proc crossings::main {arguments} {
    variable untrimmed_code
    variable own_code

    if {[llength $arguments] != 6} {
        puts stderr "usage: crossings.tcl CONFIG OUTPUT JOBS \"CORNERS\" \"BENCHES\" \"TRIMMED\""
        exit 1
    }
    lassign $arguments config output jobs corners benches trimmed
    if {[catch {parse_codes $trimmed} codes]} {
        puts stderr "crossings.tcl: $codes"
        exit 1
    }
    set runs {}
    foreach corner $corners {
        lappend runs $corner $untrimmed_code
    }
    dict for {corner code} $codes {
        lappend runs $corner $code
    }

    set lines [list \
        "# ----------------------------------------------------------------------------" \
        "# [file tail $output]   bench prints at the corner crossings" \
        "# ----------------------------------------------------------------------------"]
    lappend lines {*}{
        "# Generated by make crossings (scripts/crossings.tcl), one signoff sim a"
        "# bench and corner, without samples. Do not edit. The crossings run at"
        "# the untrimmed code 18 and the lock corners at their trimmed codes, given"
        "# on each line as code=. The trim bench picks its own code at each corner."
    }
    lappend lines "# configuration $config"
    set failed {}
    run_all $config $jobs $runs $benches
    foreach {corner code} $runs {
        lappend lines "" "# ---- $corner at code $code"
        foreach bench $benches {
            set run_text $crossings::text($corner,$code,$bench)
            puts $run_text
            set expected [expr {$bench in $own_code ? {} : $code}]
            if {[catch {kept_lines $run_text $bench $corner $expected} kept]} {
                lappend failed $kept
                lappend lines "FAILED $bench $corner: $kept"
            } else {
                lappend lines {*}$kept
            }
        }
    }

    set channel [open $output w]
    puts $channel [join $lines "\n"]
    close $channel
    if {[llength $failed] > 0} {
        puts stderr "crossings.tcl: [llength $failed] runs gave no figures"
        foreach message $failed {
            puts stderr "  $message"
        }
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossings::main $::argv
}
