phase-keeper clock ripple split testbench
* ----------------------------------------------------------------------------
* ripple.sp   common-mode ripple, load and detector held apart
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- held clocks
* The phases of pk_clocks, with the same period, edges and gaps. After
* pulses cycles every phase stops, at its level of the sample phase when
* stay = 0, or at that of the amplify phase when stay = 1. Two PULSE
* sources in series keep every edge a breakpoint, as in pk_clocks.

.subckt ripple_phase out vss from=0 to=1 first=0 width=46.9n period=100n
+ edge=0.3n pulses=1000 stay=0
vtrain train vss PULSE({from} {to} {first} {edge} {edge} {width} {period} {pulses})
vlast  out1  train PULSE(0 {stay*(to-from)} {first+pulses*period} {edge} {edge} 1 2 1)
rout   out1  out 100
.ends ripple_phase

.subckt ripple_clocks p1 p1b p2 p2b p1e p1eb vss pulses=1000 stay=0
.param period = 100n
.param edge   = 0.3n
.param gap    = 2.5n
.param early  = 1n
.param lead   = 1n
.param high   = {period/2-gap-2*edge}
.param fall1  = {period/2+lead}
.param rise2  = {fall1+edge+gap}

xp1   p1   vss ripple_phase from={vdd} to=0     first={fall1}
+ width={period-high-2*edge} pulses={pulses} stay={stay}
xp1b  p1b  vss ripple_phase from=0     to={vdd} first={fall1}
+ width={period-high-2*edge} pulses={pulses} stay={stay}
xp1e  p1e  vss ripple_phase from={vdd} to=0     first={fall1-early}
+ width={period-high-2*edge+early} pulses={pulses} stay={stay}
xp1eb p1eb vss ripple_phase from=0     to={vdd} first={fall1-early}
+ width={period-high-2*edge+early} pulses={pulses} stay={stay}
xp2   p2   vss ripple_phase from=0     to={vdd} first={rise2}
+ width={high} pulses={pulses} stay={stay}
xp2b  p2b  vss ripple_phase from={vdd} to=0     first={rise2}
+ width={high} pulses={pulses} stay={stay}
.ends ripple_clocks

* ---------------------------------------------------------------- macro and load
* The detector's p1 and p2 come from a clock set of their own, so that
* either side can be held while the other runs.

.param load_pulses     = 1000
.param load_stay       = 0
.param detector_pulses = 1000
.param detector_stay   = 0

vdd    vdd 0 {vdd}
xpins  en ten trim0 trim1 trim2 trim3 trim4 itest 0 pk_pins code={code}
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref dp1 dp2
+      pk_top
vwell  well  0 0.9
xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 ripple_clocks pulses={load_pulses} stay={load_stay}
xdclk  dp1 dp1b dp2 dp2b dp1e dp1eb 0 ripple_clocks
+      pulses={detector_pulses} stay={detector_stay}
xref   ref 0 pk_ref
xlevel vinp vinn 0 pk_level difference=0

.csparam ref_level = {vref}
.save v(outp) v(outn)

* ---------------------------------------------------------------- runs
* A held side stops after 30 cycles, 3 us, once the loop has settled
* from start-up, and the ripple is read from 5 us to 6 us as in cmhold.
* With the detector held, ctrl keeps its charge and the sensing
* capacitors alone close the loop, so the window also shows a slow drift.
.control
set num_threads=1

* both clocked
tran 0.5n 6u
let cm = (v(outp) + v(outn))/2
meas tran cm_max max cm from=5u to=6u
meas tran cm_min min cm from=5u to=6u
meas tran cm_avg avg cm from=5u to=6u
let ripple_mv = (cm_max - cm_min)*1000
let average_mv = (cm_avg - ref_level)*1000
echo "ripple_mv = $&ripple_mv"
echo "average_mv = $&average_mv"

* load held in the sample phase, detector clocked
alterparam load_pulses = 30
alterparam load_stay = 0
reset
tran 0.5n 6u
let cm = (v(outp) + v(outn))/2
meas tran cm_max max cm from=5u to=6u
meas tran cm_min min cm from=5u to=6u
let ripple_load_sample_mv = (cm_max - cm_min)*1000
echo "ripple_load_sample_mv = $&ripple_load_sample_mv"

* load held in the amplify phase, detector clocked
alterparam load_stay = 1
reset
tran 0.5n 6u
let cm = (v(outp) + v(outn))/2
meas tran cm_max max cm from=5u to=6u
meas tran cm_min min cm from=5u to=6u
let ripple_load_amplify_mv = (cm_max - cm_min)*1000
echo "ripple_load_amplify_mv = $&ripple_load_amplify_mv"

* load clocked, detector held in phase 1
alterparam load_pulses = 1000
alterparam load_stay = 0
alterparam detector_pulses = 30
alterparam detector_stay = 0
reset
tran 0.5n 6u
let cm = (v(outp) + v(outn))/2
meas tran cm_max max cm from=5u to=6u
meas tran cm_min min cm from=5u to=6u
let ripple_detector_phase1_mv = (cm_max - cm_min)*1000
echo "ripple_detector_phase1_mv = $&ripple_detector_phase1_mv"

* load clocked, detector held in phase 2
alterparam detector_stay = 1
reset
tran 0.5n 6u
let cm = (v(outp) + v(outn))/2
meas tran cm_max max cm from=5u to=6u
meas tran cm_min min cm from=5u to=6u
let ripple_detector_phase2_mv = (cm_max - cm_min)*1000
echo "ripple_detector_phase2_mv = $&ripple_detector_phase2_mv"
.endc

.end
