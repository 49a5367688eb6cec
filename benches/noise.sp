phase-keeper input noise testbench
* ----------------------------------------------------------------------------
* noise.sp   input-referred differential noise, amplify phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- circuit
* The gain stage is held in its amplify phase, as is the detector. The
* closed bottom-plate switch and the open switches bring their own noise
* and capacitance.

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
* sampled. The inductors are open at every analysed frequency and make no
* noise.

lresetp sumn     outp 1e12
lresetn sump     outn 1e12
lbottom xload.bp vinp 1e12

* ---------------------------------------------------------------- input source
* One source, split into antiphase halves by noiseless controlled sources in
* series with the OTA inputs, is the differential input that the output
* noise is referred to.

vdiff diff 0 dc 0 ac 1
einp  pinp sump diff 0  0.5
einn  pinn sumn diff 0 -0.5

* ---------------------------------------------------------------- common mode
* ctrl holds its DC by charge alone and takes it here from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC. The inductor rather
* than a 1 Tohm resistor makes the closure exact, because junction leakage
* on ctrl reaches 1 pA at 125 C and would move ctrl by about a volt through
* 1 Tohm. It opens the loop above 0.1 Hz all the same.

bctl ctlset 0 v = v(xdut.vbias) + (v(outp) + v(outn))/2 - v(ref)
lctl ctlset xdut.ctrl 1e12

* ---------------------------------------------------------------- run
* KLU gives wrong .noise results, so the sparse solver is selected. The deck
* has no .save, because ngspice then writes no .noise data.
*
* A failed operating point falls back to a transient one, in which the
* inductors are open and the closures do not hold. Each operating point is
* therefore checked, once before and once after the noise run: each
* inductor must carry no voltage. Up to five hints for ctrl and vbias are
* tried, and if none holds, no figure is printed.

.options sparse
.param hint = 0.72
.nodeset v(xdut.ctrl)={hint} v(xdut.vbias)={hint} v(xdut.o1cm)={vdd-1.03}
.nodeset v(outp)=0.9 v(outn)=0.9 v(pinp)=0.9 v(pinn)=0.9
.csparam ref_level = {vref}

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

* meas does not serve .noise, so the analysis runs at 100 kHz alone. The
* summary point keeps every device's contribution, which the post-script
* groups into the pair, the loads and stage 2.
noise v(outp,outn) vdiff lin 1 100k 100k 1
set noise_plot = $curplot
set filetype = ascii
write noise_contributions.raw
setplot const
let vn = 1e9*{$noise_plot}.inoise_spectrum

* the same operating point again, after the noise run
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
  echo "vn_100k_nv = $&vn"
end
.endc

.end
