phase-keeper input noise testbench
* ----------------------------------------------------------------------------
* noise.sp   input-referred differential noise, amplify phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- circuit
* The gain stage is held in its amplify phase, as is the detector. The
* closed bottom-plate switch and the open switches bring their own noise
* and capacitance.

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

.options sparse
.csparam ref_level = {vref}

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

* meas does not serve .noise, so the analysis runs at 100 kHz alone
noise v(outp,outn) vdiff lin 1 100k 100k
setplot noise1
let vn = 1e9*inoise_spectrum
echo "vn_100k_nv = $&vn"
.endc

.end
