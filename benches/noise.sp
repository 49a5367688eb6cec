phase-keeper input noise testbench
* ----------------------------------------------------------------------------
* noise.sp   input-referred differential noise, amplify phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice

* ---------------------------------------------------------------- gain stage
* Amplify phase of the gain-of-two stage, Cs = 2 pF, Cf = 1 pF and 1 pF of
* load a side. The closed bottom-plate switch is a 200 ohm resistor, its
* on-resistance and noise, and open switches are left out.
*
* The summing nodes and the bottom plates hold their DC by charge alone.
* The inductors give them the DC that the reset phase leaves, and are open
* above a few hertz.

.subckt gain_stage_amplify sump sumn outp outn vin vss
xcsp1 sump bp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsp2 sump bp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn1 sumn bn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn2 sumn bn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfp  sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfn  sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclp  outp vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln  outn vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rshort  bp   bn   200
lresetp outp sumn 1e12
lresetn outn sump 1e12
lbottom bp   vin  1e12
.ends gain_stage_amplify

* ---------------------------------------------------------------- circuit

vdd   vdd  0 {vdd}
vinput input_source 0 0.9
rinput input_source vin 1k
vref  refs 0 {vref}
rref  refs ref 1k

ven   en   0 {vdd}
vten  ten  0 0
vt0   t0   0 0
vt1   t1   0 {vdd}
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 {vdd}
vtest itest 0 0.9

* detector held in phase 2, as in the amplify phase
vp1   p1   0 0
vp2   p2   0 {vdd}

xdut  vdd 0 en ten t0 t1 t2 t3 t4 itest pinp pinn outp outn ref p1 p2 pk_top
xload sump sumn outp outn vin 0 gain_stage_amplify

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

.control
set num_threads=1

op
let out_cm = 1000*((v(outp) + v(outn))/2 - 0.9)
echo "out_cm_mv = $&out_cm"

* meas does not serve .noise, so the analysis runs at 100 kHz alone
noise v(outp,outn) vdiff lin 1 100k 100k
setplot noise1
let vn = 1e9*inoise_spectrum
echo "vn_100k_nv = $&vn"
.endc

.end
