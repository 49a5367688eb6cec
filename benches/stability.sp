phase-keeper loop stability testbench
* ----------------------------------------------------------------------------
* stability.sp   differential and replica loop gains
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- supplies and pins

vdd    vdd   0 {vdd}
vwell  well  0 0.9
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}

* gain stage and detector held in the sample phase (phase = 1) or the
* amplify phase (phase = 2)
.param phase = 1
xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase={phase}
xref   ref 0 pk_ref
xlevel vinp vinn 0 pk_level difference=0

* ---------------------------------------------------------------- macro
* Assembled as pk_top is, with its wire loads, but with sense and rep of
* pk_bias apart for the replica loop's probe.

xiref  vdd 0 en ten t0 t1 t2 t3 t4 ncas itest                  pk_iref
xbias  vdd 0 en ncas o1cm ref ntail vbias rep sense              pk_bias
xcore  vdd 0 en inp inn outp outn outp outn ref p1 p2
+      ntail ncas vbias o1cm ctrl                                pk_core
cw_ncas  ncas  0 40f
cw_ntail ntail 0 40f
cw_vbias vbias 0 40f
cw_o1cm  o1cm  0 30f
cw_ref   ref   0 20f

xload  well well 0 vinp vinn sump sumn outp outn p1 p1b p2 p2b p1e p1eb pk_load

* ---------------------------------------------------------------- loop breaks
* Differential loop: sources between the summing nodes and the OTA inputs,
* zero volts at DC, and current sources on the summing nodes, for
* Middlebrook's double injection. The two sides are driven in antiphase.
* Replica loop: the same between sense and rep. A probe without drive is
* a short, so each loop is measured with the other closed.

vbreakp inp   sump dc 0 ac 1
vbreakn inn   sumn dc 0 ac 1 180
ibreakp 0     sump dc 0 ac 0
ibreakn 0     sumn dc 0 ac 0 180
vbreakr sense rep  dc 0 ac 0
ibreakr 0     rep  dc 0 ac 0

* ---------------------------------------------------------------- amplify-phase DC
* The summing nodes and the bottom plates hold their DC by charge alone in
* the amplify phase. Each summing node takes the DC of the output that
* resets it, and the bottom plates, joined by their switch, that of the
* input they sampled. The inductors are open at every analysed frequency.
* In the sample phase the closed switches do this, and an inductor across
* a closed switch stopped the operating point from converging, so the
* series resistors open these paths there.

.param path = {1 + (2-phase)*1e15}
lresetp sumn     resetp  1e12
rresetp resetp   outp    {path}
lresetn sump     resetn  1e12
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
.save v(outp) v(outn) v(inp) v(inn) v(sump) v(sumn) v(sense) v(rep)
+ v(ctlset) v(ctrl) v(xload.bp) v(vinp)
+ i(vbreakp) i(vbreakn) i(vbreakr)

.control
set num_threads=1
setplot const
compose hints values 0.72 0.66 0.78 0.6 0.84

* ================================================================ sample phase
let tries = 0
let closed = 1
while closed > 1u and tries < 5
  setplot const
  let hint_value = hints[tries]
  alterparam phase = 1
  alterparam hint = $&hint_value
  reset
  op
  let closure = abs(v(ctlset) - v(ctrl)) + abs(v(sumn) - v(outp))
  let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
  set op_plot = $curplot
  setplot const
  let closed = {$op_plot}.closure
  let tries = tries + 1
end
setplot const
let closed1    = closed
let out_cm1    = 1000*(({$op_plot}.v(outp) + {$op_plot}.v(outn))/2 - ref_level)
let in_cm1     = 1000*(({$op_plot}.v(inp) + {$op_plot}.v(inn))/2 - ref_level)
let out_diff1  = 1000*({$op_plot}.v(outp) - {$op_plot}.v(outn))
setplot {$op_plot}

* differential loop, voltage injection
ac dec 20 1 10g
let vf = v(inp) - v(inn)
let vr = v(sump) - v(sumn)
set voltage_plot = $curplot

* differential loop, current injection
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let drive = drive + vecmax(mag(v(sense) - v(rep)))
let ti = (2 + i(vbreakp) - i(vbreakn))/(i(vbreakn) - i(vbreakp))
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
let pm_sample  = {$current_plot}.pm
let ugf_sample = {$current_plot}.ugf
let drive1     = {$current_plot}.drive
setplot {$current_plot}

* replica loop, voltage injection
alter @ibreakp[acmag]=0
alter @ibreakn[acmag]=0
alter @vbreakr[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let vf = v(sense)
let vr = v(rep)
set voltage_plot = $curplot
setplot const
let drive1 = drive1 + {$voltage_plot}.drive
setplot {$voltage_plot}

* replica loop, current injection
alter @vbreakr[acmag]=0
alter @ibreakr[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let drive = drive + vecmax(mag(v(sense) - v(rep)))
let ti = (1 + i(vbreakr))/(-i(vbreakr))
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
let pm_replica1  = {$current_plot}.pm
let ugf_replica1 = {$current_plot}.ugf
let drive1       = drive1 + {$current_plot}.drive

* the same operating point again, after the ac runs
op
let closure = abs(v(ctlset) - v(ctrl)) + abs(v(sumn) - v(outp))
let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
set op_plot = $curplot
setplot const
let closed1 = closed1 + {$op_plot}.closure

* ================================================================ amplify phase
let tries = 0
let closed = 1
while closed > 1u and tries < 5
  setplot const
  let hint_value = hints[tries]
  alterparam phase = 2
  alterparam hint = $&hint_value
  reset
  op
  let closure = abs(v(ctlset) - v(ctrl)) + abs(v(sumn) - v(outp))
  let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
  set op_plot = $curplot
  setplot const
  let closed = {$op_plot}.closure
  let tries = tries + 1
end
setplot const
let closed2    = closed
let out_cm2    = 1000*(({$op_plot}.v(outp) + {$op_plot}.v(outn))/2 - ref_level)
let in_cm2     = 1000*(({$op_plot}.v(inp) + {$op_plot}.v(inn))/2 - ref_level)
let out_diff2  = 1000*({$op_plot}.v(outp) - {$op_plot}.v(outn))
setplot {$op_plot}

* differential loop, voltage injection
ac dec 20 1 10g
let vf = v(inp) - v(inn)
let vr = v(sump) - v(sumn)
set voltage_plot = $curplot

* differential loop, current injection
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let drive = drive + vecmax(mag(v(sense) - v(rep)))
let ti = (2 + i(vbreakp) - i(vbreakn))/(i(vbreakn) - i(vbreakp))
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
let pm_amplify  = {$current_plot}.pm
let ugf_amplify = {$current_plot}.ugf
let drive2      = {$current_plot}.drive
setplot {$current_plot}

* replica loop, voltage injection
alter @ibreakp[acmag]=0
alter @ibreakn[acmag]=0
alter @vbreakr[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let vf = v(sense)
let vr = v(rep)
set voltage_plot = $curplot
setplot const
let drive2 = drive2 + {$voltage_plot}.drive
setplot {$voltage_plot}

* replica loop, current injection
alter @vbreakr[acmag]=0
alter @ibreakr[acmag]=1
ac dec 20 1 10g
let drive = vecmax(mag(v(inp) - v(sump))) + vecmax(mag(v(inn) - v(sumn)))
let drive = drive + vecmax(mag(v(sense) - v(rep)))
let ti = (1 + i(vbreakr))/(-i(vbreakr))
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
let pm_replica2  = {$current_plot}.pm
let ugf_replica2 = {$current_plot}.ugf
let drive2       = drive2 + {$current_plot}.drive

* the same operating point again, after the ac runs
op
let closure = abs(v(ctlset) - v(ctrl)) + abs(v(sumn) - v(outp))
let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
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

* replica loop, the phase with the smaller margin
let pm_replica  = pm_replica1
let ugf_replica = ugf_replica1
if pm_replica2 < pm_replica1
  let pm_replica  = pm_replica2
  let ugf_replica = ugf_replica2
end

* An alter can miss its source without an error (through @$name in a
* loop, for one). A probe that should be a short must carry no voltage.
if closed1 > 1u or closed2 > 1u
  echo "Error: the operating point does not hold its closures, $&closed1 V and $&closed2 V"
else
  echo "out_cm_mv = $&out_cm"
  echo "in_cm_mv = $&in_cm"
  echo "out_diff_mv = $&out_diff"
  if drive1 < 1e-9 and drive2 < 1e-9
    echo "pm_sample_deg = $&pm_sample"
    echo "ugf_sample_mhz = $&ugf_sample"
    echo "pm_amplify_deg = $&pm_amplify"
    echo "ugf_amplify_mhz = $&ugf_amplify"
    echo "pm_replica_deg = $&pm_replica"
    echo "ugf_replica_mhz = $&ugf_replica"
  else
    echo "Error: a probe still carries a voltage drive where it should be a short"
  end
end
.endc

.end
