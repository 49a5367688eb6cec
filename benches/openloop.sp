phase-keeper open-loop differential gain testbench
* ----------------------------------------------------------------------------
* openloop.sp   open-loop gain, amplify-phase loading
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/pk_iref.spice
.include $ROOT/build/netlist/pk_bias.spice
.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- circuit
* The gain stage is held in its amplify phase, as is the detector.

vdd    vdd   0 {vdd}
vwell  well  0 0.9

xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}
xhold  p1 p1b p2 p2b p1e p1eb 0 pk_hold phase=2
xlevel vinp vinn 0 pk_level difference=0
xref   ref 0 pk_ref
xdut   vdd 0 en ten t0 t1 t2 t3 t4 itest pinp pinn outp outn ref p1 p2 pk_top
xload  well well 0 vinp vinn sump sumn outp outn p1 p1b p2 p2b p1e p1eb pk_load

* ---------------------------------------------------------------- amplify-phase DC
* The summing nodes and the bottom plates hold their DC by charge alone in
* this phase. Each summing node takes the DC of the output that resets it,
* and the bottom plates, joined by their switch, that of the input they
* sampled. The inductors are open at every analysed frequency.

lresetp sumn     outp 1e12
lresetn sump     outn 1e12
lbottom xload.bp vinp 1e12

* ---------------------------------------------------------------- loop break
* Sources between the summing nodes and the OTA inputs carry the test
* signal, zero volts at DC. The OTA inputs are gates, so the loop opens there
* and the outputs keep their whole load.

vbreakp pinp sump dc 0 ac 1
vbreakn pinn sumn dc 0 ac 1 180

* ---------------------------------------------------------------- common mode
* ctrl holds its DC by charge alone and takes it here from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC. The inductor rather
* than a 1 Tohm resistor makes the closure exact, because junction leakage
* on ctrl reaches 1 pA at 125 C and would move ctrl by about a volt through
* 1 Tohm. It opens the loop above 0.1 Hz all the same.

bctl ctlset 0 v = v(xdut.vbias) + (v(outp) + v(outn))/2 - v(ref)
lctl ctlset xdut.ctrl 1e12

* ---------------------------------------------------------------- run
* A failed operating point falls back to a transient one, in which the
* inductors are open and the closures do not hold. Each operating point is
* therefore checked, once before and once after the ac run: each inductor
* must carry no voltage. Up to five hints for ctrl and vbias are tried, and
* if none holds, no figure is printed.

.param hint = 0.72
.nodeset v(xdut.ctrl)={hint} v(xdut.vbias)={hint} v(xdut.o1cm)={vdd-1.03}
.nodeset v(outp)=0.9 v(outn)=0.9 v(pinp)=0.9 v(pinn)=0.9
.csparam ref_level = {vref}
.save v(outp) v(outn) v(pinp) v(pinn) v(sump) v(sumn) v(ctlset) v(xdut.ctrl)
+ v(xload.bp) v(vinp)

.control
set num_threads=1
setplot const
compose hints values 0.72 0.66 0.78 0.6 0.84

* operating point, against ref
let tries = 0
let closed = 1
while closed > 1u and tries < 5
  setplot const
  let hint_value = hints[tries]
  alterparam hint = $&hint_value
  reset
  op
  let closure = abs(v(ctlset) - v(xdut.ctrl)) + abs(v(sumn) - v(outp))
  let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
  set op_plot = $curplot
  setplot const
  let closed = {$op_plot}.closure
  let tries = tries + 1
end
setplot const
let out_cm   = 1000*(({$op_plot}.v(outp) + {$op_plot}.v(outn))/2 - ref_level)
let in_cm    = 1000*(({$op_plot}.v(pinp) + {$op_plot}.v(pinn))/2 - ref_level)
let out_diff = 1000*({$op_plot}.v(outp) - {$op_plot}.v(outn))
setplot {$op_plot}

* gain from the OTA inputs to its outputs
ac dec 20 1 10g
let gain = (v(outp) - v(outn))/(v(pinp) - v(pinn))
let gain_db = db(gain)
meas ac gain_low find gain_db at=100
meas ac unity when gain_db=0 fall=last
let ugf = unity/1e6

* Feedback factor of the amplify phase, from each output to the summing node
* that its feedback capacitor drives, with the OTA's input capacitance on
* it. At 1 MHz the injected difference is a hundredth of the output's.
let feedback = mag((v(sumn) - v(sump))/(v(outp) - v(outn)))
meas ac beta find feedback at=1e6
set ac_plot = $curplot
setplot const
let ugf = {$ac_plot}.ugf
let a0  = {$ac_plot}.gain_low
let beta = {$ac_plot}.beta
let beta_ugf = beta * ugf

* the same operating point again, after the ac run
op
let closure = abs(v(ctlset) - v(xdut.ctrl)) + abs(v(sumn) - v(outp))
let closure = closure + abs(v(sump) - v(outn)) + abs(v(xload.bp) - v(vinp))
set op_plot = $curplot
setplot const
let closed = closed + {$op_plot}.closure

if closed > 1u
  echo "Error: the operating point does not hold its closures, $&closed V"
else
  echo "out_cm_mv = $&out_cm"
  echo "in_cm_mv = $&in_cm"
  echo "out_diff_mv = $&out_diff"
  echo "ugf_mhz = $&ugf"
  echo "a0_db = $&a0"
  echo "beta = $&beta"
  echo "beta_ugf_mhz = $&beta_ugf"
end
.endc

.end
