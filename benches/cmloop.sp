phase-keeper common-mode loop testbench
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain in each clock phase
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- macro
* The macro assembled as pk_top is, with its wire loads, but with the
* stage-2 drains of pk_core (drvp, drvn) apart from the outputs, so that
* the probes can sit between them. ctrl and vbias are brought out for the
* DC closure.

.subckt macro_split vdd vss en ten t0 t1 t2 t3 t4 itest inp inn
+ drvp drvn outp outn ref p1 p2 ctrl vbias
xiref  vdd vss en ten t0 t1 t2 t3 t4 ncas itest                 pk_iref
xbias  vdd vss en ncas o1cm ref ntail vbias vrep vrep           pk_bias
xcore  vdd vss en inp inn drvp drvn outp outn ref p1 p2
+      ntail ncas vbias o1cm ctrl                               pk_core
cw_ncas  ncas  vss 40f
cw_ntail ntail vss 40f
cw_vbias vbias vss 40f
cw_o1cm  o1cm  vss 30f
cw_ref   ref   vss 20f
.ends macro_split

* ---------------------------------------------------------------- supplies and pins

vdd    vdd   0 {vdd}
vwell  well  0 0.9
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=18

* gain stage held in the sample phase with the detector in phase 1, and in
* the amplify phase with the detector in phase 2
xhold1 p1_phase1 p1b_phase1 p2_phase1 p2b_phase1 p1e_phase1 p1eb_phase1 0
+      pk_hold phase=1
xhold2 p1_phase2 p1b_phase2 p2_phase2 p2b_phase2 p1e_phase2 p1eb_phase2 0
+      pk_hold phase=2

* ---------------------------------------------------------------- phase 1
xref1   ref1 0 pk_ref
xlevel1 vinp1 vinn1 0 pk_level difference=0
xdut1   vdd 0 en ten t0 t1 t2 t3 t4 itest inp1 inn1 drvp1 drvn1 outp1 outn1
+       ref1 p1_phase1 p2_phase1 ctrl1 vbias1 macro_split
xload1  well well 0 vinp1 vinn1 inp1 inn1 outp1 outn1 p1_phase1 p1b_phase1
+       p2_phase1 p2b_phase1 p1e_phase1 p1eb_phase1 pk_load

* ---------------------------------------------------------------- phase 2
xref2   ref2 0 pk_ref
xlevel2 vinp2 vinn2 0 pk_level difference=0
xdut2   vdd 0 en ten t0 t1 t2 t3 t4 itest inp2 inn2 drvp2 drvn2 outp2 outn2
+       ref2 p1_phase2 p2_phase2 ctrl2 vbias2 macro_split
xload2  well well 0 vinp2 vinn2 inp2 inn2 outp2 outn2 p1_phase2 p1b_phase2
+       p2_phase2 p2b_phase2 p1e_phase2 p1eb_phase2 pk_load

* The summing nodes and the bottom plates hold their DC by charge alone in
* the amplify phase. Each summing node takes the DC of the output that
* resets it, and the bottom plates, joined by their switch, that of the
* input they sampled. The inductors are open at every analysed frequency.
lresetp2 inn2      outp2 1e12
lresetn2 inp2      outn2 1e12
lbottom2 xload2.bp vinp2 1e12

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
* Without these hints the operating point falls back to a transient one,
* where the 1e12 H closures act as open circuits and leave ctrl where the
* ramp puts it (40 mV of output common mode at tt).
.nodeset v(ctrl1)=0.72 v(ctrl2)=0.72 v(vbias1)=0.72 v(vbias2)=0.72
.nodeset v(outp1)=0.9 v(outn1)=0.9 v(outp2)=0.9 v(outn2)=0.9
.nodeset v(xdut1.o1cm)={vdd-0.9} v(xdut2.o1cm)={vdd-0.9}

.csparam ref_level = {vref}
.save v(outp1) v(outn1) v(drvp1) v(drvn1) v(inp1) v(inn1) i(vbreak1p) i(vbreak1n)
.save v(outp2) v(outn2) v(drvp2) v(drvn2) v(inp2) v(inn2) i(vbreak2p) i(vbreak2n)

.control
set num_threads=1

* operating point against ref, the larger of the two copies
op
let out_cm = 0
let in_cm = 0
let out_diff = 0
foreach copy 1 2
  let copy_out_cm = 1000*((v(outp$copy) + v(outn$copy))/2 - ref_level)
  let copy_in_cm = 1000*((v(inp$copy) + v(inn$copy))/2 - ref_level)
  let copy_out_diff = 1000*(v(outp$copy) - v(outn$copy))
  if abs(copy_out_cm) > abs(out_cm)
    let out_cm = copy_out_cm
  end
  if abs(copy_in_cm) > abs(in_cm)
    let in_cm = copy_in_cm
  end
  if abs(copy_out_diff) > abs(out_diff)
    let out_diff = copy_out_diff
  end
end
echo "out_cm_mv = $&out_cm"
echo "in_cm_mv = $&in_cm"
echo "out_diff_mv = $&out_diff"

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
