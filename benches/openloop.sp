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

* ---------------------------------------------------------------- circuit
* The gain stage is held in its amplify phase, as is the detector.

vdd    vdd   0 {vdd}
vwell  well  0 0.9

xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=18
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

.csparam ref_level = {vref}
.save v(outp) v(outn) v(pinp) v(pinn)

.control
set num_threads=1

* operating point, against ref
op
let out_cm   = 1000*((v(outp) + v(outn))/2 - ref_level)
let in_cm    = 1000*((v(pinp) + v(pinn))/2 - ref_level)
let out_diff = 1000*(v(outp) - v(outn))
echo "out_cm_mv = $&out_cm"
echo "in_cm_mv = $&in_cm"
echo "out_diff_mv = $&out_diff"

* gain from the OTA inputs to its outputs
ac dec 20 1 10g
let gain = (v(outp) - v(outn))/(v(pinp) - v(pinn))
let gain_db = db(gain)
meas ac gain_low find gain_db at=100
meas ac unity when gain_db=0 fall=last

let ugf = unity/1e6
echo "ugf_mhz = $&ugf"
echo "a0_db = $&gain_low"
.endc

.end
