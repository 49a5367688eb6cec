phase-keeper common-mode loop testbench
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain in each clock phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- supplies and pins

vdd    vdd   0 {vdd}
vwell  well  0 0.9
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}

* gain stage held in the sample phase with the detector in phase 1
* (phase = 1), or in the amplify phase with the detector in phase 2
.param phase = 1
xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase={phase}
xref   ref 0 pk_ref
xlevel vinp vinn 0 pk_level difference=0

* ---------------------------------------------------------------- macro
* Assembled as pk_top is, with its wire loads, but with the stage-2 drains
* of pk_core (drvp, drvn) apart from the outputs, so that the probes can
* sit between them.

xiref  vdd 0 en ten t0 t1 t2 t3 t4 ncas itest                  pk_iref
xbias  vdd 0 en ncas o1cm ref ntail vbias vrep vrep              pk_bias
xcore  vdd 0 en inp inn drvp drvn outp outn ref p1 p2
+      ntail ncas vbias o1cm ctrl                                pk_core
cw_ncas  ncas  0 40f
cw_ntail ntail 0 40f
cw_vbias vbias 0 40f
cw_o1cm  o1cm  0 30f
cw_ref   ref   0 20f

xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load

* ---------------------------------------------------------------- loop break
* Zero-volt sources from the stage-2 drains to the outputs, driven in phase,
* with current sources on the drain side, for Middlebrook's double
* injection. The break at the outputs opens every common-mode path at
* once. Broken at ctrl, the rest of the circuit keeps a positive
* common-mode path through the gain stage and the OTA inputs, whose gain
* exceeds one, and the usual margin reading no longer applies.

vbreakp outp drvp dc 0 ac 1
vbreakn outn drvn dc 0 ac 1
ibreakp 0    drvp dc 0 ac 0
ibreakn 0    drvn dc 0 ac 0

* ---------------------------------------------------------------- amplify-phase DC
* The summing nodes and the bottom plates hold their DC by charge alone in
* the amplify phase. Each summing node takes the DC of the output that
* resets it, and the bottom plates, joined by their switch, that of the
* input they sampled. The inductors are open at every analysed frequency.
* In the sample phase the closed switches do this, and an inductor across
* a closed switch stopped the operating point from converging, so the
* series resistors open these paths there.

.param path = {1 + (2-phase)*1e15}
lresetp inn      resetp  1e12
rresetp resetp   outp    {path}
lresetn inp      resetn  1e12
rresetn resetn   outn    {path}
lbottom xload.bp bottom  1e12
rbottom bottom   vinp    {path}

* ---------------------------------------------------------------- common mode at DC
* ctrl holds its DC by charge alone and takes it here from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC. The inductor rather
* than a 1 Tohm resistor makes the closure exact, because junction leakage
* on ctrl reaches 1 pA at 125 C and would move ctrl by about a volt through
* 1 Tohm. It opens the loop above 0.1 Hz all the same.

bctl ctlset 0 v = v(vbias) + (v(outp) + v(outn))/2 - v(ref)
lctl ctlset ctrl 1e12

* ---------------------------------------------------------------- run
* One copy of the macro, held in each phase in turn. The sample-phase
* operating point converges or not by the luck of its starting point, and
* a failed one falls back to a transient one, in which the inductors are
* open and the closures do not hold (39 mV on ctrl at tt). Each operating
* point is therefore checked, once before and once after the ac runs: each
* inductor must carry no voltage. Up to five hints for ctrl and vbias are
* tried, and if none holds, no figure is printed. The first plain iteration
* is skipped (noopiter), which converged more often.

.options noopiter
.param hint = 0.72
.nodeset v(ctrl)={hint} v(vbias)={hint} v(o1cm)={vdd-1.03}
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9
.csparam ref_level = {vref}
.save v(outp) v(outn) v(drvp) v(drvn) v(inp) v(inn) v(ctlset) v(ctrl)
+ v(xload.bp) v(vinp) i(vbreakp) i(vbreakn)

.control
set num_threads=1
setplot const
compose hints values 0.72 0.66 0.78 0.6 0.84

* ================================================================ phase 1
let tries = 0
let closed = 1
while closed > 1u and tries < 5
  setplot const
  let hint_value = hints[tries]
  alterparam phase = 1
  alterparam hint = $&hint_value
  reset
  op
  let closure = abs(v(ctlset) - v(ctrl)) + abs(v(inn) - v(outp))
  let closure = closure + abs(v(inp) - v(outn)) + abs(v(xload.bp) - v(vinp))
  set op_plot = $curplot
  setplot const
  let closed = {$op_plot}.closure
  let tries = tries + 1
end
setplot const
let closed1   = closed
let out_cm1   = 1000*(({$op_plot}.v(outp) + {$op_plot}.v(outn))/2 - ref_level)
let in_cm1    = 1000*(({$op_plot}.v(inp) + {$op_plot}.v(inn))/2 - ref_level)
let out_diff1 = 1000*({$op_plot}.v(outp) - {$op_plot}.v(outn))
setplot {$op_plot}

* voltage injection
ac dec 20 1 10g
let vf = v(outp) + v(outn)
let vr = v(drvp) + v(drvn)
set voltage_plot = $curplot

* current injection
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 20 1 10g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -vr/vf and
* Ti = iret/ifwd. ifwd is the current into the outputs' side, iret the
* rest of the injected current. The margin is read at the last 0 dB
* crossing.
let drive = vecmax(mag(v(outp) - v(drvp))) + vecmax(mag(v(outn) - v(drvn)))
let ti = (2 + i(vbreakp) + i(vbreakn))/(-i(vbreakp) - i(vbreakn))
let tv = -{$voltage_plot}.vr/{$voltage_plot}.vf
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac unity when gain=0 fall=last
meas ac cross find phase_deg when gain=0 fall=last
let pm = 180 + cross
let ugf = unity/1e6
set current_plot = $curplot
setplot const
let pm1    = {$current_plot}.pm
let ugf1   = {$current_plot}.ugf
let drive1 = {$current_plot}.drive

* the same operating point again, after the ac runs
op
let closure = abs(v(ctlset) - v(ctrl)) + abs(v(inn) - v(outp))
let closure = closure + abs(v(inp) - v(outn)) + abs(v(xload.bp) - v(vinp))
set op_plot = $curplot
setplot const
let closed1 = closed1 + {$op_plot}.closure

* ================================================================ phase 2
let tries = 0
let closed = 1
while closed > 1u and tries < 5
  setplot const
  let hint_value = hints[tries]
  alterparam phase = 2
  alterparam hint = $&hint_value
  reset
  op
  let closure = abs(v(ctlset) - v(ctrl)) + abs(v(inn) - v(outp))
  let closure = closure + abs(v(inp) - v(outn)) + abs(v(xload.bp) - v(vinp))
  set op_plot = $curplot
  setplot const
  let closed = {$op_plot}.closure
  let tries = tries + 1
end
setplot const
let closed2   = closed
let out_cm2   = 1000*(({$op_plot}.v(outp) + {$op_plot}.v(outn))/2 - ref_level)
let in_cm2    = 1000*(({$op_plot}.v(inp) + {$op_plot}.v(inn))/2 - ref_level)
let out_diff2 = 1000*({$op_plot}.v(outp) - {$op_plot}.v(outn))
setplot {$op_plot}

* voltage injection
ac dec 20 1 10g
let vf = v(outp) + v(outn)
let vr = v(drvp) + v(drvn)
set voltage_plot = $curplot

* current injection
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(outp) - v(drvp))) + vecmax(mag(v(outn) - v(drvn)))
let ti = (2 + i(vbreakp) + i(vbreakn))/(-i(vbreakp) - i(vbreakn))
let tv = -{$voltage_plot}.vr/{$voltage_plot}.vf
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac unity when gain=0 fall=last
meas ac cross find phase_deg when gain=0 fall=last
let pm = 180 + cross
let ugf = unity/1e6
set current_plot = $curplot
setplot const
let pm2    = {$current_plot}.pm
let ugf2   = {$current_plot}.ugf
let drive2 = {$current_plot}.drive

* the same operating point again, after the ac runs
op
let closure = abs(v(ctlset) - v(ctrl)) + abs(v(inn) - v(outp))
let closure = closure + abs(v(inp) - v(outn)) + abs(v(xload.bp) - v(vinp))
set op_plot = $curplot
setplot const
let closed2 = closed2 + {$op_plot}.closure

* ================================================================ figures
* operating point against ref, the larger of the two phases
let out_cm = out_cm1
if abs(out_cm2) > abs(out_cm1)
  let out_cm = out_cm2
end
let in_cm = in_cm1
if abs(in_cm2) > abs(in_cm1)
  let in_cm = in_cm2
end
let out_diff = out_diff1
if abs(out_diff2) > abs(out_diff1)
  let out_diff = out_diff2
end

* An alter can miss its source without an error (through @$name in a
* loop, for one). The probes must carry no voltage in the current runs.
if closed1 > 1u or closed2 > 1u
  echo "Error: the operating point does not hold its closures, $&closed1 V and $&closed2 V"
else
  echo "out_cm_mv = $&out_cm"
  echo "in_cm_mv = $&in_cm"
  echo "out_diff_mv = $&out_diff"
  if drive1 < 1e-9 and drive2 < 1e-9
    echo "pm_phase1_deg = $&pm1"
    echo "ugf_phase1_mhz = $&ugf1"
    echo "pm_phase2_deg = $&pm2"
    echo "ugf_phase2_mhz = $&ugf2"
  else
    echo "Error: a probe still carries the voltage drive in a current run"
  end
end
.endc

.end
