phase-keeper loop stability testbench
* ----------------------------------------------------------------------------
* stability.sp   differential and replica loop gains
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- supplies and pins

vdd    vdd   0 {vdd}
vwell  well  0 0.9
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code=18

* gain stage and detector held in the sample phase (phase 1) or the
* amplify phase (phase 2)
xhold_sample  p1_sample  p1b_sample  p2_sample  p2b_sample  p1e_sample
+             p1eb_sample  0 pk_hold phase=1
xhold_amplify p1_amplify p1b_amplify p2_amplify p2b_amplify p1e_amplify
+             p1eb_amplify 0 pk_hold phase=2

* ================================================================ differential loops
* Sources between the summing nodes and the OTA inputs, zero volts at DC,
* and current sources on the summing nodes break each loop for Middlebrook's
* double injection. The two sides are driven in antiphase.

* ---------------------------------------------------------------- sample phase
xref_sample   ref_sample 0 pk_ref
xlevel_sample vinp_sample vinn_sample 0 pk_level difference=0
xdut_sample   vdd 0 en ten t0 t1 t2 t3 t4 itest inp_sample inn_sample
+             outp_sample outn_sample ref_sample p1_sample p2_sample pk_top
xload_sample  well well 0 vinp_sample vinn_sample sump_sample sumn_sample
+             outp_sample outn_sample p1_sample p1b_sample p2_sample p2b_sample
+             p1e_sample p1eb_sample pk_load
vbreakp_sample inp_sample sump_sample dc 0 ac 1
vbreakn_sample inn_sample sumn_sample dc 0 ac 1 180
ibreakp_sample 0 sump_sample dc 0 ac 0
ibreakn_sample 0 sumn_sample dc 0 ac 0 180

* ---------------------------------------------------------------- amplify phase
xref_amplify   ref_amplify 0 pk_ref
xlevel_amplify vinp_amplify vinn_amplify 0 pk_level difference=0
xdut_amplify   vdd 0 en ten t0 t1 t2 t3 t4 itest inp_amplify inn_amplify
+              outp_amplify outn_amplify ref_amplify p1_amplify p2_amplify pk_top
xload_amplify  well well 0 vinp_amplify vinn_amplify sump_amplify sumn_amplify
+              outp_amplify outn_amplify p1_amplify p1b_amplify p2_amplify
+              p2b_amplify p1e_amplify p1eb_amplify pk_load
vbreakp_amplify inp_amplify sump_amplify dc 0 ac 1
vbreakn_amplify inn_amplify sumn_amplify dc 0 ac 1 180
ibreakp_amplify 0 sump_amplify dc 0 ac 0
ibreakn_amplify 0 sumn_amplify dc 0 ac 0 180

* ================================================================ replica loop
* The macro is assembled as pk_top is, with sense and rep of pk_bias apart
* and the probe between them, once in each phase.

* ---------------------------------------------------------------- sample phase
xref_rsample   ref_rsample 0 pk_ref
xlevel_rsample vinp_rsample vinn_rsample 0 pk_level difference=0
xiref_rsample  vdd 0 en ten t0 t1 t2 t3 t4 ncas_rsample itest pk_iref
xbias_rsample  vdd 0 en ncas_rsample o1cm_rsample ref_rsample ntail_rsample
+              vbias_rsample rep_rsample sense_rsample pk_bias
xcore_rsample  vdd 0 en inp_rsample inn_rsample outp_rsample outn_rsample
+              outp_rsample outn_rsample ref_rsample p1_sample p2_sample
+              ntail_rsample ncas_rsample vbias_rsample o1cm_rsample ctrl_rsample
+              pk_core
cw_ncas_rsample  ncas_rsample  0 40f
cw_ntail_rsample ntail_rsample 0 40f
cw_vbias_rsample vbias_rsample 0 40f
cw_o1cm_rsample  o1cm_rsample  0 30f
cw_ref_rsample   ref_rsample   0 20f
xload_rsample  well well 0 vinp_rsample vinn_rsample inp_rsample inn_rsample
+              outp_rsample outn_rsample p1_sample p1b_sample p2_sample p2b_sample
+              p1e_sample p1eb_sample pk_load
vbreak_rsample sense_rsample rep_rsample dc 0 ac 1
ibreak_rsample 0 rep_rsample dc 0 ac 0

* ---------------------------------------------------------------- amplify phase
xref_ramplify   ref_ramplify 0 pk_ref
xlevel_ramplify vinp_ramplify vinn_ramplify 0 pk_level difference=0
xiref_ramplify  vdd 0 en ten t0 t1 t2 t3 t4 ncas_ramplify itest pk_iref
xbias_ramplify  vdd 0 en ncas_ramplify o1cm_ramplify ref_ramplify ntail_ramplify
+               vbias_ramplify rep_ramplify sense_ramplify pk_bias
xcore_ramplify  vdd 0 en inp_ramplify inn_ramplify outp_ramplify outn_ramplify
+               outp_ramplify outn_ramplify ref_ramplify p1_amplify p2_amplify
+               ntail_ramplify ncas_ramplify vbias_ramplify o1cm_ramplify
+               ctrl_ramplify pk_core
cw_ncas_ramplify  ncas_ramplify  0 40f
cw_ntail_ramplify ntail_ramplify 0 40f
cw_vbias_ramplify vbias_ramplify 0 40f
cw_o1cm_ramplify  o1cm_ramplify  0 30f
cw_ref_ramplify   ref_ramplify   0 20f
xload_ramplify  well well 0 vinp_ramplify vinn_ramplify inp_ramplify inn_ramplify
+               outp_ramplify outn_ramplify p1_amplify p1b_amplify p2_amplify
+               p2b_amplify p1e_amplify p1eb_amplify pk_load
vbreak_ramplify sense_ramplify rep_ramplify dc 0 ac 1
ibreak_ramplify 0 rep_ramplify dc 0 ac 0

* ================================================================ amplify-phase DC
* The summing nodes and the bottom plates hold their DC by charge alone in
* this phase. Each summing node takes the DC of the output that resets it,
* and the bottom plates, joined by their switch, that of the input they
* sampled. The inductors are open at every analysed frequency.

lresetp_amplify  sumn_amplify          outp_amplify  1e12
lresetn_amplify  sump_amplify          outn_amplify  1e12
lbottom_amplify  xload_amplify.bp      vinp_amplify  1e12
lresetp_ramplify inn_ramplify          outp_ramplify 1e12
lresetn_ramplify inp_ramplify          outn_ramplify 1e12
lbottom_ramplify xload_ramplify.bp     vinp_ramplify 1e12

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

.csparam ref_level = {vref}
.save v(outp_sample) v(outn_sample) v(inp_sample) v(inn_sample)
+ v(sump_sample) v(sumn_sample) i(vbreakp_sample) i(vbreakn_sample)
.save v(outp_amplify) v(outn_amplify) v(inp_amplify) v(inn_amplify)
+ v(sump_amplify) v(sumn_amplify) i(vbreakp_amplify) i(vbreakn_amplify)
.save v(outp_rsample) v(outn_rsample) v(inp_rsample) v(inn_rsample)
+ v(sense_rsample) v(rep_rsample) i(vbreak_rsample)
.save v(outp_ramplify) v(outn_ramplify) v(inp_ramplify) v(inn_ramplify)
+ v(sense_ramplify) v(rep_ramplify) i(vbreak_ramplify)

.control
set num_threads=1

* operating point against ref, the largest of the four copies
op
let out_cm = 0
let in_cm = 0
let out_diff = 0
foreach copy sample amplify rsample ramplify
  let copy_out_cm = 1000*((v(outp_$copy) + v(outn_$copy))/2 - ref_level)
  let copy_in_cm = 1000*((v(inp_$copy) + v(inn_$copy))/2 - ref_level)
  let copy_out_diff = 1000*(v(outp_$copy) - v(outn_$copy))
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
