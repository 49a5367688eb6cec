phase-keeper loop stability testbench
* ----------------------------------------------------------------------------
* stability.sp   differential and replica loop gains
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
rinp    vinp bp   200
rinn    vinn bn   200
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

* ---------------------------------------------------------------- supplies and pins

vdd   vdd  0 {vdd}
vcmp  cmp  0 0.9
vcmn  cmn  0 0.9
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
vp1s  p1_sample  0 {vdd}
vp2s  p2_sample  0 0
vp1a  p1_amplify 0 0
vp2a  p2_amplify 0 {vdd}

* ================================================================ differential loops
* Sources between the summing nodes and the OTA inputs, zero volts at DC,
* and current sources on the summing nodes break each loop for Middlebrook's
* double injection. The two sides are driven in antiphase.

* ---------------------------------------------------------------- sample phase
rref_sample refs ref_sample  1k
rinp_sample cmp  vinp_sample 1k
rinn_sample cmn  vinn_sample 1k
xdut_sample  vdd 0 en ten t0 t1 t2 t3 t4 itest inp_sample inn_sample
+            outp_sample outn_sample ref_sample p1_sample p2_sample pk_top
xload_sample sump_sample sumn_sample outp_sample outn_sample vinp_sample
+            vinn_sample 0 gain_stage_sample
vbreakp_sample inp_sample sump_sample dc 0 ac 1
vbreakn_sample inn_sample sumn_sample dc 0 ac 1 180
ibreakp_sample 0 sump_sample dc 0 ac 0
ibreakn_sample 0 sumn_sample dc 0 ac 0 180

* ---------------------------------------------------------------- amplify phase
rref_amplify refs ref_amplify  1k
rinp_amplify cmp  vinp_amplify 1k
rinn_amplify cmn  vinn_amplify 1k
xdut_amplify  vdd 0 en ten t0 t1 t2 t3 t4 itest inp_amplify inn_amplify
+             outp_amplify outn_amplify ref_amplify p1_amplify p2_amplify pk_top
xload_amplify sump_amplify sumn_amplify outp_amplify outn_amplify vinp_amplify
+             vinn_amplify 0 gain_stage_amplify
vbreakp_amplify inp_amplify sump_amplify dc 0 ac 1
vbreakn_amplify inn_amplify sumn_amplify dc 0 ac 1 180
ibreakp_amplify 0 sump_amplify dc 0 ac 0
ibreakn_amplify 0 sumn_amplify dc 0 ac 0 180

* ================================================================ replica loop
* The macro is assembled as pk_top is, with sense and rep of pk_bias apart
* and the probe between them, once in each phase.

* ---------------------------------------------------------------- sample phase
rref_rsample refs ref_rsample  1k
rinp_rsample cmp  vinp_rsample 1k
rinn_rsample cmn  vinn_rsample 1k
xiref_rsample vdd 0 en ten t0 t1 t2 t3 t4 ncas_rsample itest pk_iref
xbias_rsample vdd 0 en ncas_rsample o1cm_rsample ref_rsample ntail_rsample vbias_rsample
+             rep_rsample sense_rsample pk_bias
xcore_rsample vdd 0 en sump_rsample sumn_rsample outp_rsample outn_rsample outp_rsample outn_rsample
+             ref_rsample p1_sample p2_sample ntail_rsample ncas_rsample vbias_rsample
+             o1cm_rsample ctrl_rsample pk_core
cw_ncas_rsample  ncas_rsample  0 40f
cw_ntail_rsample ntail_rsample 0 40f
cw_vbias_rsample vbias_rsample 0 40f
cw_o1cm_rsample  o1cm_rsample  0 30f
cw_ref_rsample   ref_rsample   0 20f
xload_rsample sump_rsample sumn_rsample outp_rsample outn_rsample vinp_rsample
+             vinn_rsample 0 gain_stage_sample
vbreak_rsample sense_rsample rep_rsample dc 0 ac 1
ibreak_rsample 0 rep_rsample dc 0 ac 0

* ---------------------------------------------------------------- amplify phase
rref_ramplify refs ref_ramplify  1k
rinp_ramplify cmp  vinp_ramplify 1k
rinn_ramplify cmn  vinn_ramplify 1k
xiref_ramplify vdd 0 en ten t0 t1 t2 t3 t4 ncas_ramplify itest pk_iref
xbias_ramplify vdd 0 en ncas_ramplify o1cm_ramplify ref_ramplify ntail_ramplify vbias_ramplify
+              rep_ramplify sense_ramplify pk_bias
xcore_ramplify vdd 0 en sump_ramplify sumn_ramplify outp_ramplify outn_ramplify outp_ramplify outn_ramplify
+              ref_ramplify p1_amplify p2_amplify ntail_ramplify ncas_ramplify vbias_ramplify
+              o1cm_ramplify ctrl_ramplify pk_core
cw_ncas_ramplify  ncas_ramplify  0 40f
cw_ntail_ramplify ntail_ramplify 0 40f
cw_vbias_ramplify vbias_ramplify 0 40f
cw_o1cm_ramplify  o1cm_ramplify  0 30f
cw_ref_ramplify   ref_ramplify   0 20f
xload_ramplify sump_ramplify sumn_ramplify outp_ramplify outn_ramplify
+              vinp_ramplify vinn_ramplify 0 gain_stage_amplify
vbreak_ramplify sense_ramplify rep_ramplify dc 0 ac 1
ibreak_ramplify 0 rep_ramplify dc 0 ac 0

* ================================================================ common mode at DC
* ctrl holds its DC by charge alone. Each copy takes it from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC. The inductor rather
* than a 1 Tohm resistor makes the closure exact, because junction leakage
* on ctrl reaches 1 pA at 125 C and would move ctrl by about a volt through
* 1 Tohm. It opens the loop above 0.1 Hz all the same.

bctl_sample   ctl_sample   0 v = v(xdut_sample.vbias)
+ + (v(outp_sample) + v(outn_sample))/2 - v(ref_sample)
lctl_sample   ctl_sample   xdut_sample.ctrl 1e12
bctl_amplify  ctl_amplify  0 v = v(xdut_amplify.vbias)
+ + (v(outp_amplify) + v(outn_amplify))/2 - v(ref_amplify)
lctl_amplify  ctl_amplify  xdut_amplify.ctrl 1e12
bctl_rsample  ctl_rsample  0 v = v(vbias_rsample)
+ + (v(outp_rsample) + v(outn_rsample))/2 - v(ref_rsample)
lctl_rsample  ctl_rsample  ctrl_rsample 1e12
bctl_ramplify ctl_ramplify 0 v = v(vbias_ramplify)
+ + (v(outp_ramplify) + v(outn_ramplify))/2 - v(ref_ramplify)
lctl_ramplify ctl_ramplify ctrl_ramplify 1e12

* ---------------------------------------------------------------- run

.save v(outp_sample) v(outn_sample) v(inp_sample) v(inn_sample)
+ v(sump_sample) v(sumn_sample) i(vbreakp_sample) i(vbreakn_sample)
.save v(outp_amplify) v(outn_amplify) v(inp_amplify) v(inn_amplify)
+ v(sump_amplify) v(sumn_amplify) i(vbreakp_amplify) i(vbreakn_amplify)
.save v(outp_rsample) v(outn_rsample) v(sense_rsample) v(rep_rsample)
+ i(vbreak_rsample)
.save v(outp_ramplify) v(outn_ramplify) v(sense_ramplify) v(rep_ramplify)
+ i(vbreak_ramplify)

.control
set num_threads=1

* output common mode, the largest of the four copies
op
let out_cm = 0
foreach copy sample amplify rsample ramplify
  let copy_cm = 1000*((v(outp_$copy) + v(outn_$copy))/2 - 0.9)
  if abs(copy_cm) > abs(out_cm)
    let out_cm = copy_cm
  end
end
echo "out_cm_mv = $&out_cm"

* voltage injection
ac dec 20 1 10g
let vf_sample   = v(inp_sample) - v(inn_sample)
let vr_sample   = v(sump_sample) - v(sumn_sample)
let vf_amplify  = v(inp_amplify) - v(inn_amplify)
let vr_amplify  = v(sump_amplify) - v(sumn_amplify)
let vf_rsample  = v(sense_rsample)
let vr_rsample  = v(rep_rsample)
let vf_ramplify = v(sense_ramplify)
let vr_ramplify = v(rep_ramplify)
set voltage_plot = $curplot

* current injection
alter @vbreakp_sample[acmag]=0
alter @vbreakn_sample[acmag]=0
alter @vbreakp_amplify[acmag]=0
alter @vbreakn_amplify[acmag]=0
alter @vbreak_rsample[acmag]=0
alter @vbreak_ramplify[acmag]=0
alter @ibreakp_sample[acmag]=1
alter @ibreakn_sample[acmag]=1
alter @ibreakp_amplify[acmag]=1
alter @ibreakn_amplify[acmag]=1
alter @ibreak_rsample[acmag]=1
alter @ibreak_ramplify[acmag]=1
ac dec 20 1 10g

* An alter can miss its source without an error (through @$name in a
* loop, for one). The probes must carry no voltage in this run, or no
* figure is printed.
let drive = vecmax(mag(v(inp_sample) - v(sump_sample)))
let drive = drive + vecmax(mag(v(inn_sample) - v(sumn_sample)))
let drive = drive + vecmax(mag(v(inp_amplify) - v(sump_amplify)))
let drive = drive + vecmax(mag(v(inn_amplify) - v(sumn_amplify)))
let drive = drive + vecmax(mag(v(sense_rsample) - v(rep_rsample)))
let drive = drive + vecmax(mag(v(sense_ramplify) - v(rep_ramplify)))

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -vr/vf and
* Ti = iret/ifwd. ifwd is the current into the OTA inputs or into sense,
* iret the rest of the injected current.
foreach copy sample amplify
  let ti_$copy = (2 + i(vbreakp_$copy) - i(vbreakn_$copy))/(i(vbreakn_$copy) - i(vbreakp_$copy))
end
foreach copy rsample ramplify
  let ti_$copy = (1 + i(vbreak_$copy))/(-i(vbreak_$copy))
end

* margins at the last 0 dB crossing
foreach copy sample amplify rsample ramplify
  let tv_$copy = -{$voltage_plot}.vr_$copy/{$voltage_plot}.vf_$copy
  let loop_$copy = (tv_$copy*ti_$copy - 1)/(tv_$copy + ti_$copy + 2)
  let gain_$copy = db(loop_$copy)
  let phase_$copy = 180/pi*cph(loop_$copy)
  meas ac unity_$copy when gain_$copy=0 fall=last
  meas ac cross_$copy find phase_$copy when gain_$copy=0 fall=last
end

let pm_sample   = 180 + cross_sample
let ugf_sample  = unity_sample/1e6
let pm_amplify  = 180 + cross_amplify
let ugf_amplify = unity_amplify/1e6

* replica loop, the phase with the smaller margin
let pm_replica  = 180 + cross_rsample
let ugf_replica = unity_rsample/1e6
if cross_ramplify < cross_rsample
  let pm_replica  = 180 + cross_ramplify
  let ugf_replica = unity_ramplify/1e6
end

if drive < 1e-9
  echo "pm_sample_deg = $&pm_sample"
  echo "ugf_sample_mhz = $&ugf_sample"
  echo "pm_amplify_deg = $&pm_amplify"
  echo "ugf_amplify_mhz = $&ugf_amplify"
  echo "pm_replica_deg = $&pm_replica"
  echo "ugf_replica_mhz = $&ugf_replica"
else
  echo "Error: a probe still carries the voltage drive in the current run"
end
.endc

.end
