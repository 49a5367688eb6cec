phase-keeper common-mode loop testbench
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain in each clock phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice

* ---------------------------------------------------------------- gain stage
* The gain-of-two stage, Cs = 2 pF, Cf = 1 pF and 1 pF of load a side, in
* each phase. Closed switches are 200 ohm resistors, the switch on-resistance,
* and open switches are left out.

* sample phase, OTA reset in unity gain
.subckt gain_stage_sample sump sumn outp outn vinp vinn vss
xcsp1 sump bp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsp2 sump bp   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn1 sumn bn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn2 sumn bn   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfp  sumn outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfn  sump outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclp  outp vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcln  outn vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rinp   vinp bp   200
rinn   vinn bn   200
rresetp outp sumn 200
rresetn outn sump 200
.ends gain_stage_sample

* Amplify phase, bottom plates shorted and Cf in feedback. The summing nodes
* and the bottom plates hold their DC by charge alone. The inductors give
* them the DC that the reset phase leaves, and are open above a few hertz.
.subckt gain_stage_amplify sump sumn outp outn vinp vinn vss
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
lbottom bp   vinp 1e12
.ends gain_stage_amplify

* ---------------------------------------------------------------- macro
* pk_top with the stage-2 drains (drvp, drvn) of pk_core kept apart from
* the outputs, so that the probes can split each output between the drains
* and everything that they drive. sense and rep are joined as in pk_top.

.subckt macro_split_output vdd vss en ten t0 t1 t2 t3 t4 itest inp inn
+ outp outn drvp drvn ref p1 p2 ctrl vbias
xiref   vdd vss en ten t0 t1 t2 t3 t4 ncas itest              pk_iref
xbias   vdd vss en ncas o1cm ref ntail vbias vrep vrep         pk_bias
xcore   vdd vss en inp inn drvp drvn outp outn ref p1 p2
+       ntail ncas vbias o1cm ctrl                             pk_core
cw_ncas  ncas  vss 40f
cw_ntail ntail vss 40f
cw_vbias vbias vss 40f
cw_o1cm_top o1cm vss 30f
cw_ref   ref   vss 20f
.ends macro_split_output

* ---------------------------------------------------------------- supplies and pins

vdd   vdd  0 {vdd}
vcm   cm   0 0.9
vref  refs 0 {vref}

ven   en   0 {vdd}
vten  ten  0 0
vt0   t0   0 0
vt1   t1   0 {vdd}
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 {vdd}
vtest itest 0 0.9

* detector held in phase 1 with the sample phase, phase 2 with the amplify phase
vp1_phase1 p1_phase1 0 {vdd}
vp2_phase1 p2_phase1 0 0
vp1_phase2 p1_phase2 0 0
vp2_phase2 p2_phase2 0 {vdd}

* ---------------------------------------------------------------- phase 1
rref1  refs ref1  1k
rinp1  cm   vinp1 1k
rinn1  cm   vinn1 1k
xdut1  vdd 0 en ten t0 t1 t2 t3 t4 itest sump1 sumn1 outp1 outn1 drvp1 drvn1
+      ref1 p1_phase1 p2_phase1 ctrl1 vbias1 macro_split_output
xload1 sump1 sumn1 outp1 outn1 vinp1 vinn1 0 gain_stage_sample

* ---------------------------------------------------------------- phase 2
rref2  refs ref2  1k
rinp2  cm   vinp2 1k
rinn2  cm   vinn2 1k
xdut2  vdd 0 en ten t0 t1 t2 t3 t4 itest sump2 sumn2 outp2 outn2 drvp2 drvn2
+      ref2 p1_phase2 p2_phase2 ctrl2 vbias2 macro_split_output
xload2 sump2 sumn2 outp2 outn2 vinp2 vinn2 0 gain_stage_amplify

* ---------------------------------------------------------------- loop break
* Zero-volt sources from the stage-2 drains to the outputs, driven in phase,
* with current sources on the drain side, for Middlebrook's double
* injection. The break at the outputs opens every common-mode path at
* once. Broken at ctrl, the rest of the circuit keeps a positive
* common-mode path through the gain stage and the OTA inputs, whose gain
* exceeds one, and the usual margin reading no longer applies.

vbreak1p outp1 drvp1 dc 0 ac 1
vbreak1n outn1 drvn1 dc 0 ac 1
ibreak1p 0 drvp1 dc 0 ac 0
ibreak1n 0 drvn1 dc 0 ac 0
vbreak2p outp2 drvp2 dc 0 ac 1
vbreak2n outn2 drvn2 dc 0 ac 1
ibreak2p 0 drvp2 dc 0 ac 0
ibreak2n 0 drvn2 dc 0 ac 0

* ---------------------------------------------------------------- common mode at DC
* ctrl holds its DC by charge alone and takes it here from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC. The inductor rather
* than a 1 Tohm resistor makes the closure exact, because junction leakage
* on ctrl reaches 1 pA at 125 C and would move ctrl by about a volt through
* 1 Tohm. It opens the loop above 0.1 Hz all the same.

bctl1 ctl1 0 v = v(vbias1) + (v(outp1) + v(outn1))/2 - v(ref1)
lctl1 ctl1 ctrl1 1e12
bctl2 ctl2 0 v = v(vbias2) + (v(outp2) + v(outn2))/2 - v(ref2)
lctl2 ctl2 ctrl2 1e12

* ---------------------------------------------------------------- run
.save v(outp1) v(outn1) v(drvp1) v(drvn1) i(vbreak1p) i(vbreak1n)
.save v(outp2) v(outn2) v(drvp2) v(drvn2) i(vbreak2p) i(vbreak2n)

.control
set num_threads=1

op
let out_cm1 = 1000*((v(outp1) + v(outn1))/2 - 0.9)
let out_cm2 = 1000*((v(outp2) + v(outn2))/2 - 0.9)
let out_cm = out_cm1
if abs(out_cm2) > abs(out_cm1)
  let out_cm = out_cm2
end
echo "out_cm_mv = $&out_cm"

* A transient fallback of the operating point leaves the 1e12 H closures
* open and the output common mode off ref, so the run stops there.
if abs(out_cm) > 5
  echo "Error: operating point off ref, no margin printed"
  quit
end

* voltage injection
ac dec 20 1 10g
let vf1 = v(outp1) + v(outn1)
let vr1 = v(drvp1) + v(drvn1)
let vf2 = v(outp2) + v(outn2)
let vr2 = v(drvp2) + v(drvn2)
set voltage_plot = $curplot

* current injection
alter @vbreak1p[acmag]=0
alter @vbreak1n[acmag]=0
alter @vbreak2p[acmag]=0
alter @vbreak2n[acmag]=0
alter @ibreak1p[acmag]=1
alter @ibreak1n[acmag]=1
alter @ibreak2p[acmag]=1
alter @ibreak2n[acmag]=1
ac dec 20 1 10g

* An alter can miss its source without an error (through @$name in a
* loop, for one). The probes must carry no voltage in this run, or no
* figure is printed.
let drive = vecmax(mag(v(outp1) - v(drvp1))) + vecmax(mag(v(outn1) - v(drvn1)))
let drive = drive + vecmax(mag(v(outp2) - v(drvp2))) + vecmax(mag(v(outn2) - v(drvn2)))

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -vr/vf and
* Ti = iret/ifwd. ifwd is the current into the outputs' side, iret the
* rest of the injected current.
let ti1 = (2 + i(vbreak1p) + i(vbreak1n))/(-i(vbreak1p) - i(vbreak1n))
let tv1 = -{$voltage_plot}.vr1/{$voltage_plot}.vf1
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let ti2 = (2 + i(vbreak2p) + i(vbreak2n))/(-i(vbreak2p) - i(vbreak2n))
let tv2 = -{$voltage_plot}.vr2/{$voltage_plot}.vf2
let loop2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

* margins at the last 0 dB crossing
let gain1  = db(loop1)
let phase1 = 180/pi*cph(loop1)
let gain2  = db(loop2)
let phase2 = 180/pi*cph(loop2)
meas ac unity1 when gain1=0 fall=last
meas ac phase_unity1 find phase1 when gain1=0 fall=last
meas ac unity2 when gain2=0 fall=last
meas ac phase_unity2 find phase2 when gain2=0 fall=last

let pm1  = 180 + phase_unity1
let pm2  = 180 + phase_unity2
let ugf1 = unity1/1e6
let ugf2 = unity2/1e6
if drive < 1e-9
  echo "pm_phase1_deg = $&pm1"
  echo "ugf_phase1_mhz = $&ugf1"
  echo "pm_phase2_deg = $&pm2"
  echo "ugf_phase2_mhz = $&ugf2"
else
  echo "Error: a probe still carries the voltage drive in the current run"
end
.endc

.end
