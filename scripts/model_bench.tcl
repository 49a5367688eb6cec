# ----------------------------------------------------------------------------
# model_bench.tcl   OTA model fit and its THD against the transistors
# ----------------------------------------------------------------------------
# Command testbench, started by signoff from the project root at each corner.
# The block runs are ngspice decks in SIGNOFF_DIR that include the same
# header and netlist, pk_iref and pk_bias come from their own netlists as in
# the plain benches, and the thd deck is benches/thd.sp itself.

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] thd.tcl]

# Runs still going are ended before the bench gives up.
proc fail {message} {
    global running
    foreach {name channel} [array get running] {
        catch {exec kill {*}[pid $channel]}
    }
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        fail "$name is not set or does not exist"
    }
}
set root   [pwd]
set folder $::env(SIGNOFF_DIR)

# trim code of the run, 18 unless the corner or the row sets one
set code 18
if {[info exists ::env(SIGNOFF_CODE)]} {
    if {![string is double -strict $::env(SIGNOFF_CODE)]} {
        fail "SIGNOFF_CODE '$::env(SIGNOFF_CODE)' is not a number"
    }
    set code [expr {round($::env(SIGNOFF_CODE))}]
}

# ---------------------------------------------------------------- common parts
# The amplify phase is held by DC levels, with the summing nodes and bottom
# plates closed at DC through 1e12 H inductors and ctrl through one from
# vbias + (outp + outn)/2 - ref, as in the plain .ac benches. One source
# between the summing nodes and the OTA inputs carries the differential
# test signal, split by noiseless controlled sources.

set netlists [join [list \
    ".include $::env(SIGNOFF_HEADER)" \
    ".include $::env(SIGNOFF_NETLIST)" \
    ".include $root/build/netlist/pk_iref.spice" \
    ".include $root/build/netlist/pk_bias.spice"] \n]
set cells [join [list $netlists \
    ".include $root/spice/pk_top.spice" \
    ".include $root/benches/pk_load.spice" \
    ".include $root/benches/pk_clocks.spice"] \n]

set amplify_phase [string map [list @code@ $code] {
vdd    vdd   0 {vdd}
vwell  well  0 0.9
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=@code@
xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase=2
xlevel vinp vinn 0 pk_level difference=0
xref   ref 0 pk_ref
xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest pinp pinn outp outn ref p1 p2 pk_top
xload  well well 0 vinp vinn sump sumn outp outn p1 p1b p2 p2b p1e p1eb pk_load

lresetp sumn     outp 1e12
lresetn sump     outn 1e12
lbottom xload.bp vinp 1e12

vdiff diff 0 dc 0 ac 1
einp  pinp sump diff 0  0.5
einn  pinn sumn diff 0 -0.5

bctl ctlset 0 v = v(xdut.vbias) + (v(outp) + v(outn))/2 - v(ref)
lctl ctlset xdut.ctrl 1e12

.nodeset v(xdut.ctrl)=0.72 v(xdut.vbias)=0.72 v(xdut.o1cm)={vdd-1.03}
.nodeset v(outp)=0.9 v(outn)=0.9 v(pinp)=0.9 v(pinn)=0.9
}]

# Each inductor must carry no voltage, or the operating point fell back to
# a transient one with the closures open.
set closure_check {
let closure = abs(v(ctlset) - v(xdut.ctrl)) + abs(v(sumn) - v(outp))
let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
echo "closure_v = $&closure"
}

# ---------------------------------------------------------------- open loop
# Gain and phase from .ac at the balanced operating point, and the feedback
# factor of the amplify phase, the share of the output difference that
# reaches the OTA inputs through Cf with Cs, the input capacitance and the
# wiring against it.

# The nulling zero holds the phase near -90 degrees up to the unity-gain
# frequency, so the second pole is read from the phase at two to three
# times it.
set pole_multiples {2 2.5 3}

set openloop_deck [join [list \
    "model: open-loop gain, poles and feedback factor, amplify phase" \
    $cells $amplify_phase \
    ".save v(outp) v(outn) v(pinp) v(pinn) v(sump) v(sumn) v(ctlset) v(xdut.ctrl)" \
    "+ v(xload.bp) v(vinp)" \
    ".control" \
    "set num_threads=1" \
    "op" \
    $closure_check \
    "ac dec 40 10 10g" \
    "let gain = (v(outp) - v(outn))/(v(pinp) - v(pinn))" \
    "let gain_db = db(gain)" \
    "let phase_deg = 180/pi*cph(gain)" \
    "let feedback = mag((v(sumn) - v(sump))/(v(outp) - v(outn)))" \
    "meas ac a0_db find gain_db at=10" \
    "meas ac unity_hz when gain_db=0 fall=last" \
    "meas ac unity_phase_deg find phase_deg at=unity_hz" \
    "meas ac beta find feedback at=1e6" \
    "echo \"beta = \$&beta\"" \
    "echo \"a0_db = \$&a0_db\"" \
    "echo \"unity_hz = \$&unity_hz\"" \
    "echo \"unity_phase_deg = \$&unity_phase_deg\"" \
    {*}[concat {*}[lmap multiple $pole_multiples {
        set name phase_[string map {. _} $multiple]
        list "let at_frequency = $multiple*unity_hz" \
             "meas ac $name find phase_deg at=\$&at_frequency" \
             "echo \"phase_deg = $multiple \$&$name\""
    }]] \
    ".endc" \
    ".end"] \n]

# ---------------------------------------------------------------- noise
# KLU gives wrong .noise results, so the sparse solver is selected, and the
# deck has no .save, because ngspice then writes no .noise data. The output
# noise is integrated from 1 kHz to 1 GHz, past every pole of the amplify
# phase.

set noise_deck [join [list \
    "model: input and output noise, amplify phase" \
    ".options sparse" \
    $cells $amplify_phase \
    ".control" \
    "set num_threads=1" \
    "op" \
    $closure_check \
    "noise v(outp,outn) vdiff lin 1 100k 100k" \
    "setplot noise1" \
    "let density = 1e9*inoise_spectrum" \
    "echo \"input_density_nv = \$&density\"" \
    "noise v(outp,outn) vdiff dec 20 1k 1g" \
    "let output_noise = 1e6*onoise_total" \
    "echo \"output_noise_uv = \$&output_noise\"" \
    ".endc" \
    ".end"] \n]

# The sample phase: the voltage left across the sampling capacitors when p1
# opens, the top plates at the OTA inputs in unity-gain reset and the bottom
# plates on the source. Integrated to 100 GHz, past the switches' poles, it
# is the sampled kT/C noise with the OTA's share. A controlled source,
# which makes no noise, forms the difference of the two capacitors.

set sample_noise_deck [join [list \
    "model: sampled noise, sample phase" \
    ".options sparse" \
    $cells \
    "vdd    vdd   0 {vdd}" \
    "vwell  well  0 0.9" \
    "xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=$code" \
    "xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase=1" \
    "xlevel vinp vinn 0 pk_level difference=0" \
    "xref   ref 0 pk_ref" \
    "xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top" \
    "xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load" \
    "bctl   ctlset 0 v = v(xdut.vbias) + (v(outp) + v(outn))/2 - v(ref)" \
    "lctl   ctlset xdut.ctrl 1e12" \
    "ecs    stored 0 vol = 'v(inp) - v(xload.bp) - v(inn) + v(xload.bn)'" \
    "vprobe probe 0 dc 0 ac 1" \
    "rprobe probe 0 1k" \
    ".nodeset v(xdut.ctrl)=0.72 v(xdut.vbias)=0.72 v(xdut.o1cm)={vdd-1.03}" \
    ".control" \
    "set num_threads=1" \
    "op" \
    "let closure = abs(v(ctlset) - v(xdut.ctrl))" \
    "echo \"closure_v = \$&closure\"" \
    "noise v(stored) vprobe dec 20 1k 100g" \
    "let stored_noise = 1e6*onoise_total" \
    "echo \"stored_noise_uv = \$&stored_noise\"" \
    ".endc" \
    ".end"] \n]

# ---------------------------------------------------------------- sampling network
# The sample phase at a set of DC input levels, the 1 kohm source a side
# into the input switches and Cs, with the top plates at the OTA inputs in
# unity-gain reset. The phase of the stored difference at 1 MHz gives the
# network's delay at each level. The switch resistance moves with the
# level, so the sample's delay does, which makes distortion that grows
# with the input frequency. Each level has its own alter, op and ac,
# because alter inside a loop does nothing. The two halves are mirrored,
# so the delay is even in the level and positive levels suffice.

set sample_levels {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}

set sampling_lines {}
foreach level $sample_levels {
    lappend sampling_lines \
        "alter vsp dc = [expr {0.9 + $level / 2.0}]" \
        "alter vsn dc = [expr {0.9 - $level / 2.0}]" \
        "op" \
        "let closure = abs(v(ctlset) - v(xdut.ctrl))" \
        "echo \"closure_v = \$&closure\"" \
        "ac lin 1 1meg 1meg" \
        "let stored = v(inp) - v(xload.bp) - v(inn) + v(xload.bn)" \
        "let delay = cph(-stored)/(-2*pi*frequency)" \
        "echo \"sample_delay_s = $level \$&delay\"" \
        "destroy all"
}

set sampling_deck [join [list \
    "model: delay of the sampling network against input level, sample phase" \
    $cells \
    "vdd    vdd   0 {vdd}" \
    "vwell  well  0 0.9" \
    "xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=$code" \
    "xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase=1" \
    "xref   ref 0 pk_ref" \
    "vsp    sp 0 dc 0.9 ac 0.5" \
    "vsn    sn 0 dc 0.9 ac -0.5" \
    "rsp    sp vinp 1k" \
    "rsn    sn vinn 1k" \
    "xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top" \
    "xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load" \
    "bctl   ctlset 0 v = v(xdut.vbias) + (v(outp) + v(outn))/2 - v(ref)" \
    "lctl   ctlset xdut.ctrl 1e12" \
    ".nodeset v(xdut.ctrl)=0.72 v(xdut.vbias)=0.72 v(xdut.o1cm)={vdd-1.03}" \
    ".control" \
    "set num_threads=1" \
    {*}$sampling_lines \
    ".endc" \
    ".end"] \n]

# ---------------------------------------------------------------- swing sweep
# The gain stage on the 10 MHz clock with DC levels, read at the sampling
# instant, so that the fit holds the transfer that the THD signal meets,
# with the common-mode kick of each amplify step. On a slow clock the
# static transfer held 3 dB more HD3 than the 10 MHz stage shows at tt.
# Each level is held for three periods and read at the end of the second
# amplify phase after the change, so that the amplify phase before the
# reading ran at the same level. Levels change 60 % into a period, while p2
# holds the input switches open. The two overdrive levels at the end show
# the output saturation, and the slope of their steps between a quarter
# and two thirds of the value at the end of the amplify phase is the slew
# rate.
#
# Every amplify phase of a level is read, difference and common mode, for
# the common-mode memory. After the sweep one level is held while ref
# steps by 50 mV, and the difference against the common mode at those
# instants is the differential path's sensitivity to its common mode.

set levels    {0 0.15 -0.15 0.2 -0.2 0.3 -0.3 0.35 -0.35 0.4 -0.4 0.425 -0.425 0.45 -0.45 0.9 -0.9}
# period of pk_clocks
set period_ns 100.0

# held level, its length and the period of the ref step, in periods
set coupling_level   0.4
set coupling_periods 10
set coupling_step    3

proc sweep_deck {} {
    global cells levels period_ns code coupling_level coupling_periods coupling_step
    set start_ns [expr {5.6 * $period_ns}]
    set hold_ns  [expr {3.0 * $period_ns}]
    set points "0 0"
    set index 0
    foreach level [concat $levels [list $coupling_level]] {
        set time [expr {$start_ns + $index * $hold_ns}]
        append points [format " %gn %s %gn %s" $time [lindex $points end] [expr {$time + 1}] $level]
        incr index
    }
    set count    [llength $levels]
    set coupling [expr {$start_ns + $count * $hold_ns}]
    set step_ns  [expr {$coupling + $coupling_step * $period_ns}]
    set stop_us  [expr {($coupling + ($coupling_periods + 0.6) * $period_ns) / 1000.0}]
    set rise_ns  [expr {$start_ns + ($count - 2) * $hold_ns + 0.9 * $period_ns + 3.8}]
    set fall_ns  [expr {$rise_ns + $hold_ns}]
    set slew_lines {}
    foreach {name at} [list rise $rise_ns fall $fall_ns] {
        lappend slew_lines \
            "meas tran final_$name find difference at=[expr {$at + $period_ns / 2.0 - 4.0}]n" \
            "let low_$name = 0.25*final_$name" \
            "let high_$name = 0.65*final_$name" \
            "meas tran low_time_$name when difference=\$&low_$name cross=1 td=${at}n" \
            "meas tran high_time_$name when difference=\$&high_$name cross=1 td=${at}n" \
            "let slew_$name = abs(high_$name - low_$name)/(high_time_$name - low_time_$name)"
    }

    return [join [list \
        "model: stage transfer and slew rate against output swing, clocked" \
        $cells \
        "vdd    vdd 0 {vdd}" \
        "vwell  well 0 0.9" \
        "xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=$code" \
        "xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top" \
        "xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load" \
        "xclocks p1 p1b p2 p2b p1e p1eb 0 pk_clocks" \
        "vref   sref 0 pwl(0 {vref} ${step_ns}n {vref} [expr {$step_ns + 0.3}]n {vref + 0.05})" \
        "rref   sref ref 1k" \
        "vlevel level 0 pwl($points)" \
        "bp     sp 0 v = 0.9 + v(level)/2" \
        "bn     sn 0 v = 0.9 - v(level)/2" \
        "rp     sp vinp 1k" \
        "rn     sn vinn 1k" \
        ".save v(outp) v(outn)" \
        ".control" \
        "set num_threads=1" \
        "tran 0.2n ${stop_us}u 0 0.2n" \
        "let difference = v(outp) - v(outn)" \
        "let cm = (v(outp) + v(outn))/2" \
        "let k = 0" \
        "while k < $count" \
        "  let instant = [expr {$start_ns + 2.4 * $period_ns}]n + k*${hold_ns}n" \
        "  meas tran sampled find difference at=\$&instant" \
        "  echo \"swing_v = \$&sampled\"" \
        "  let k = k + 1" \
        "end" \
        "let k = 0" \
        "while k < [expr {3 * $count}]" \
        "  let instant = [expr {$start_ns + 1.4 * $period_ns}]n + k*${period_ns}n" \
        "  meas tran sampled find difference at=\$&instant" \
        "  meas tran sampled_cm find cm at=\$&instant" \
        "  echo \"instant_v = \$&sampled \$&sampled_cm\"" \
        "  let k = k + 1" \
        "end" \
        "let k = 0" \
        "while k < $coupling_periods" \
        "  let instant = [expr {$coupling + 1.4 * $period_ns}]n + k*${period_ns}n" \
        "  meas tran sampled find difference at=\$&instant" \
        "  meas tran sampled_cm find cm at=\$&instant" \
        "  echo \"coupling_v = \$&sampled \$&sampled_cm\"" \
        "  let k = k + 1" \
        "end" \
        {*}$slew_lines \
        "let slew = 1e-6*(slew_rise + slew_fall)/2" \
        "echo \"slew_v_per_us = \$&slew\"" \
        ".endc" \
        ".end"] \n]
}

# ---------------------------------------------------------------- common-mode step
# ref steps by 50 mV at 1.5 us with no input. What is left of the step at
# each later sampling instant gives the share that each refresh leaves and
# the small static error the loop settles to, which sets its gain.

set cmstep_deck [join [list \
    "model: common-mode refresh after a step on ref, clocked" \
    $cells \
    "vdd    vdd 0 {vdd}" \
    "vwell  well 0 0.9" \
    "xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=$code" \
    "xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top" \
    "xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load" \
    "xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks" \
    "xin    vinp vinn 0 pk_level difference=0" \
    "vref   sref 0 pwl(0 {vref} 1.5u {vref} 1.5003u {vref + 0.05})" \
    "rref   sref ref 1k" \
    ".save v(outp) v(outn)" \
    ".control" \
    "set num_threads=1" \
    "tran 0.05n 3.5u 0 0.05n" \
    "let cm = (v(outp) + v(outn))/2" \
    "meas tran before find cm at=1.5u" \
    "let k = 0" \
    "while k < 20" \
    "  let instant = 1.6u + k*100n" \
    "  meas tran sampled find cm at=\$&instant" \
    "  let left = 1000*(0.05 - (sampled - before))" \
    "  echo \"cm_left_mv = \$&left\"" \
    "  let k = k + 1" \
    "end" \
    ".endc" \
    ".end"] \n]

# ---------------------------------------------------------------- thd
# The thd bench as it stands, with the netlists included here.

proc thd_deck {} {
    global netlists root code
    set handle [open [file join $root benches thd.sp] r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/spice/pk_core\.spice} $line]} {
            continue
        }
        if {[regexp {^\.param\s+code\s*=} $line]} {
            set line ".param code = $code"
        }
        lappend body [string map [list {$ROOT} $root] $line]
    }
    return [join [concat [list $title $netlists] $body] \n]
}

# ---------------------------------------------------------------- runs

set ngspice_errors {^\s*(?:Error|ERROR|Fatal|FATAL|error:).*$|Timestep too small|simulation\(s\) aborted|^Undefined parameter.*$|Unable to open.*$|no such vector.*$|^\s*Warning: .*not found.*$}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Starts ngspice on a deck in the background, in the run folder. The
# channel turns readable when the run ends.
proc start {name text} {
    global folder running
    write_file [file join $folder $name.sp] $text
    set channel [open "|sh -c {exec ngspice -b $name.sp > $name.log 2>&1}" r]
    set running($name) $channel
    fileevent $channel readable [list ended $name]
}

# Collects an ended run and starts the next deck of the queue. close
# raises the error of a non-zero exit.
proc ended {name} {
    global folder running ngspice_errors logs queue
    set channel $running($name)
    fileevent $channel readable {}
    unset running($name)
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $name.sp: $message"
    }
    set log [read_file [file join $folder $name.log]]
    if {[regexp -line $ngspice_errors $log line]} {
        fail "ngspice reported on $name.sp: [string trim $line]"
    }
    set logs($name) $log
    incr ::ended_count
    if {[llength $queue] > 0} {
        set queue [lassign $queue next text]
        start $next $text
    }
}

array set running {}
array set logs {}
cd $folder

# two runs at a time, the longest first
set queue [list \
    thd          [thd_deck] \
    sweep        [sweep_deck] \
    cmstep       $cmstep_deck \
    openloop     $openloop_deck \
    noise        $noise_deck \
    sample_noise $sample_noise_deck \
    sampling     $sampling_deck]
foreach slot {1 2} {
    set queue [lassign $queue name text]
    start $name $text
}
set ended_count 0
while {[array size running] > 0} {
    vwait ended_count
}
foreach name {thd sweep cmstep openloop noise sample_noise sampling} {
    set ${name}_log $logs($name)
}

# ---------------------------------------------------------------- fit

proc check_closures {name log} {
    set closures [regexp -all -inline -line {^closure_v = (\S+)$} $log]
    if {[llength $closures] == 0} {
        fail "$name printed no closure check"
    }
    foreach {line value} $closures {
        if {![string is double -strict $value] || abs($value) > 1e-6} {
            fail "$name: the operating point does not hold its closures ($value V)"
        }
    }
}

if {[catch {
    check_closures openloop $openloop_log
    check_closures noise $noise_log
    check_closures sample_noise $sample_noise_log

    set a0_db      [::pk_fit::figure $openloop_log a0_db]
    set unity_hz   [::pk_fit::figure $openloop_log unity_hz]
    set unity_deg  [::pk_fit::figure $openloop_log unity_phase_deg]
    set margin_deg [expr {180.0 + $unity_deg}]
    set a0         [expr {pow(10.0, $a0_db / 20.0)}]
    set phases     [::pk_fit::rows $openloop_log phase_deg 2]
    if {[llength $phases] != [llength $pole_multiples]} {
        error "openloop printed [llength $phases] phases, expected [llength $pole_multiples]"
    }
    set pole2_hz   [::pk_fit::second_pole $a0 $unity_hz [concat {*}[lmap row $phases {
        list [expr {[lindex $row 0] * $unity_hz}] [lindex $row 1]
    }]]]

    check_closures sampling $sampling_log
    set delays     [::pk_fit::rows $sampling_log sample_delay_s 2]
    if {[llength $delays] != [llength $sample_levels]} {
        error "sampling printed [llength $delays] delays, expected [llength $sample_levels]"
    }
    set sampling   [::pk_fit::sample_delay $delays]

    set beta       [::pk_fit::figure $openloop_log beta]
    # The test load drives the stage inverting (outp falls as vinp rises),
    # and the model is written non-inverting, so its output is outn - outp.
    set swings     [lmap {line value} [regexp -all -inline -line {^swing_v = (\S+)$} $sweep_log] {
        expr {-double($value)}
    }]
    set v_high     [tcl::mathfunc::max {*}[lrange $swings end-1 end]]
    set v_low      [tcl::mathfunc::min {*}[lrange $swings end-1 end]]

    set slew       [::pk_fit::figure $sweep_log slew_v_per_us]
    set left       [lmap {line value} [regexp -all -inline -line {^cm_left_mv = (\S+)$} $cmstep_log] {
        expr {double($value)}
    }]
    if {[llength $left] != 20} {
        error "cmstep printed [llength $left] common-mode samples, expected 20"
    }
    set cm_decay   [::pk_fit::decay $left]
    set cm_gain    [expr {1.0 - [::pk_fit::settled $left $cm_decay] / 50.0}]
    set cm_tau_ns  [expr {-100.0 / log($cm_decay)}]

    # common-mode memory, from every amplify phase of the levels that do
    # not overdrive the stage
    set instants   [::pk_fit::rows $sweep_log instant_v 2]
    if {[llength $instants] != 3 * [llength $levels]} {
        error "sweep printed [llength $instants] instants, expected [expr {3 * [llength $levels]}]"
    }
    set driven     [expr {3 * ([llength $levels] - 2)}]
    set memory_fit [::pk_fit::kick_memory \
        [lmap row [lrange $instants 0 $driven-1] {expr {-[lindex $row 0]}}] \
        [lmap row [lrange $instants 0 $driven-1] {lindex $row 1}] $cm_decay]

    # The first two instants of the held level still carry the overdrive
    # before it.
    set coupled    [lrange [::pk_fit::rows $sweep_log coupling_v 2] 2 end]
    if {[llength $coupled] != $coupling_periods - 2} {
        error "sweep printed [expr {[llength $coupled] + 2}] coupling instants, expected $coupling_periods"
    }
    set coupled_output [expr {-[tcl::mathfunc::max {*}[lmap row $coupled {lindex $row 0}]]}]
    set cm_coupling [::pk_fit::cm_coupling [lmap row $coupled {
        list [expr {$beta * (2.0 * $coupling_level + [lindex $row 0])}] [lindex $row 1]
    }] $coupled_output]

    # The static transfer is fitted without the gain that the common-mode
    # memory moved at each reading, the second instant of each level. The
    # overdrive levels come last, so the rows keep the order of the levels.
    set states     [dict get $memory_fit states]
    set memory     [dict get $memory_fit memory]
    set transfer   {}
    set index      0
    foreach row [::pk_fit::stage_transfer $levels $swings $beta 2.0 0.5] {
        lassign $row output input
        set shift [expr {$memory * [lindex $states [expr {3 * $index + 1}]]}]
        lappend transfer [list $output [expr {$input - $cm_coupling * $shift * $output}]]
        incr index
    }
    set static     [::pk_fit::compression $transfer 0.95]

    set density_nv [::pk_fit::figure $noise_log input_density_nv]
    set noise_uv   [::pk_fit::figure $noise_log output_noise_uv]
    set stored_uv  [::pk_fit::figure $sample_noise_log stored_noise_uv]

    set transistor [::thd::analyze [::thd::read_samples [file join $folder thd_samples.txt]]]
} message]} {
    fail $message
}

# ---------------------------------------------------------------- noise estimate
# ngspice has no periodic noise analysis, so the noise of one output sample
# is estimated from the two held phases: the charge sampled on Cs, doubled
# by the stage, and the amplify phase's own output noise, added in power.

set gain         2.0
set full_scale   1.6
set sample_uv    [expr {hypot($gain * $stored_uv, $noise_uv)}]
set range_db     [expr {20.0 * log10($full_scale / (2.0 * sqrt(2.0)) / ($sample_uv * 1e-6))}]

# ---------------------------------------------------------------- model run
# The THD comparison runs the model without noise, because the transistors'
# transient is noiseless too.

set parameters [list \
    fit_a0          [dict get $static a0] \
    fit_k2          [dict get $static k2] \
    fit_k3          [dict get $static k3] \
    fit_k5          [dict get $static k5] \
    fit_k7          [dict get $static k7] \
    fit_f_unity     $unity_hz \
    fit_f_pole2     $pole2_hz \
    fit_slew        $slew \
    fit_v_high      $v_high \
    fit_v_low       $v_low \
    fit_beta        $beta \
    fit_tau_s0      [dict get $sampling tau0] \
    fit_tau_s2      [dict get $sampling tau2] \
    fit_tau_s4      [dict get $sampling tau4] \
    fit_tau_s6      [dict get $sampling tau6] \
    fit_tau_s8      [dict get $sampling tau8] \
    fit_cm_gain     $cm_gain \
    fit_cm_decay    $cm_decay \
    fit_cm_kick     [dict get $memory_fit kick] \
    fit_cm_memory   [dict get $memory_fit memory] \
    fit_cm_coupling $cm_coupling \
    fit_v_noise     0.0]

set lines {}
foreach {name value} $parameters {
    lappend lines [format "localparam real %-15s = %.9g;" $name $value]
}
write_file [file join $folder pk_model_parameters.svh] [join $lines \n]

set sources [lmap name {pk_ota_model.sv pk_thd_tb.sv} {file join $root model $name}]
if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder pk_thd_tb.vvp] {*}$sources \
        > [file join $folder iverilog.log] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n [file join $folder pk_thd_tb.vvp] > [file join $folder vvp.log] 2>@1} message]} {
    fail "vvp failed: $message"
}
if {[catch {::thd::analyze [::thd::read_samples [file join $folder model_samples.txt]]} model]} {
    fail "model samples: $model"
}

# ---------------------------------------------------------------- figures

set thd_transistor [dict get $transistor thd_db]
set thd_model      [dict get $model thd_db]
set gain_at_swing  [::pk_fit::relative_gain $static 0.8]

puts [format "a0_db = %.3f"              [expr {20.0 * log10([dict get $static a0])}]]
puts [format "a0_ac_db = %.3f"           $a0_db]
puts [format "compression_pct = %.3f"    [expr {100.0 * (1.0 - $gain_at_swing)}]]
puts [format "ugf_mhz = %.3f"            [expr {$unity_hz / 1e6}]]
puts [format "pole2_mhz = %.3f"          [expr {$pole2_hz / 1e6}]]
puts [format "pole2_over_ugf = %.3f"     [expr {$pole2_hz / $unity_hz}]]
puts [format "margin_deg = %.2f"         $margin_deg]
puts [format "sample_delay_ns = %.4f"    [expr {1e9 * [dict get $sampling tau0]}]]
puts [format "sample_delay_change_ps = %.2f" [expr {1e12 * ([::pk_fit::delay_at $sampling 0.4] - [dict get $sampling tau0])}]]
puts [format "beta = %.4f"               $beta]
puts [format "slew_v_per_us = %.2f"      $slew]
puts [format "v_high = %.4f"             $v_high]
puts [format "v_low = %.4f"              $v_low]
puts [format "cm_gain = %.4f"            $cm_gain]
puts [format "cm_decay = %.4f"           $cm_decay]
puts [format "cm_tau_ns = %.1f"          $cm_tau_ns]
puts [format "cm_kick_mv = %.3f"         [expr {1e3 * [dict get $memory_fit kick] * 0.8 ** 2}]]
puts [format "cm_memory_mv = %.3f"       [expr {1e3 * [dict get $memory_fit memory] * 0.8 ** 2}]]
puts [format "cm_coupling_per_v = %.5f"  $cm_coupling]
puts [format "vn_100k_nv = %.2f"         $density_nv]
puts [format "sample_noise_uv = %.2f"    $sample_uv]
puts [format "dynamic_range_db = %.2f"   $range_db]
puts [format "thd_model_db = %.3f"       $thd_model]
puts [format "thd_transistor_db = %.3f"  $thd_transistor]
puts [format "thd_delta_db = %.3f"       [expr {$thd_model - $thd_transistor}]]
