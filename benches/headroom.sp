phase-keeper stage-2 headroom testbench
* ----------------------------------------------------------------------------
* headroom.sp   stage-2 stack room with the outputs at 0.5 V and 1.3 V
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/pk_iref.spice
.include $ROOT/build/netlist/pk_bias.spice
.include $ROOT/spice/pk_core.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- supplies and pins

.param code = 18
vdd    vdd   0 {vdd}
xpins  en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}
xref   ref 0 pk_ref
* detector held in the sample phase
vp1    p1    0 {vdd}
vp2    p2    0 0

* ---------------------------------------------------------------- macro
* Assembled as pk_top is, with its wire loads, but with ctrl reachable for
* its DC closure. The stage-2 devices are read by name, so the bench runs
* with --schematic.

xiref  vdd 0 en ten t0 t1 t2 t3 t4 ncas itest                  pk_iref
xbias  vdd 0 en ncas o1cm ref ntail vbias rep rep                pk_bias
xcore  vdd 0 en inp inn outp outn outp outn ref p1 p2
+      ntail ncas vbias o1cm ctrl                                pk_core
cw_ncas  ncas  0 40f
cw_ntail ntail 0 40f
cw_vbias vbias 0 40f
cw_o1cm  o1cm  0 30f
cw_ref   ref   0 20f

* ---------------------------------------------------------------- output levels
* Each input takes the opposite output through twice its input resistor, a
* DC gain of two that loads the outputs by under 1 uA. outp then sits near
* ref + difference and outn near ref - difference: 1.3 V and 0.5 V.

.param difference = 0.4
vinp   vinp  0 {vref + difference/2}
vinn   vinn  0 {vref - difference/2}
rinp   vinp  inp  1meg
rinn   vinn  inn  1meg
rfbp   outn  inp  2meg
rfbn   outp  inn  2meg

* ---------------------------------------------------------------- common mode at DC
* ctrl holds its DC by charge alone and takes it here from vbias +
* (outp + outn)/2 - ref, which closes the loop at DC.

bctl ctlset 0 v = v(vbias) + (v(outp) + v(outn))/2 - v(ref)
lctl ctlset ctrl 1e12

.nodeset v(ctrl)=0.72 v(vbias)=0.72 v(o1cm)={vdd-1.03}

.control
set num_threads=1
op

* ---------------------------------------------------------------- levels
* A failed operating point falls back to a transient one, in which the
* inductor is open and ctrl drifts, so nothing is printed unless the
* closure holds.
let closure_mv = abs(v(ctlset) - v(ctrl)) * 1000
echo "closure_mv = $&closure_mv"
if closure_mv < 0.001
  let outp_mv = v(outp) * 1000
  let outn_mv = v(outn) * 1000
  let ncas_mv = v(ncas) * 1000
  let sp_mv = v(xcore.xstage2.sp) * 1000
  let sn_mv = v(xcore.xstage2.sn) * 1000
  echo "outp_mv = $&outp_mv"
  echo "outn_mv = $&outn_mv"
  echo "ncas_mv = $&ncas_mv"
  echo "sp_mv = $&sp_mv"
  echo "sn_mv = $&sn_mv"

* ---------------------------------------------------------------- room above saturation
* VDS - VDSAT of each device of both stacks, outp's side (high) and outn's
* side (low). ngspice gives the PMOS figures as magnitudes.
  let driver_high_mv = (@m.xcore.xstage2.xm1.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xstage2.xm1.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let driver_low_mv = (@m.xcore.xstage2.xm2.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xstage2.xm2.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let cascode_high_mv = (@m.xcore.xstage2.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let cascode_low_mv = (@m.xcore.xstage2.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let sink_bias_high_mv = (@m.xcore.xstage2.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm5.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let sink_ctrl_high_mv = (@m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm6.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let sink_bias_low_mv = (@m.xcore.xstage2.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm7.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let sink_ctrl_low_mv = (@m.xcore.xstage2.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage2.xm8.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  echo "driver_high_mv = $&driver_high_mv"
  echo "driver_low_mv = $&driver_low_mv"
  echo "cascode_high_mv = $&cascode_high_mv"
  echo "cascode_low_mv = $&cascode_low_mv"
  echo "sink_bias_high_mv = $&sink_bias_high_mv"
  echo "sink_ctrl_high_mv = $&sink_ctrl_high_mv"
  echo "sink_bias_low_mv = $&sink_bias_low_mv"
  echo "sink_ctrl_low_mv = $&sink_ctrl_low_mv"
end

* ---------------------------------------------------------------- balanced outputs
* The tail's room and the nulling resistor against 1/gm2 with both outputs
* at ref. The resistor is the kit's head and body in series.
alterparam difference = 0
reset
op
let closure_mv = abs(v(ctlset) - v(ctrl)) * 1000
if closure_mv < 0.001
  let tail_mv = (@m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xstage1.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let rz_ohm = @r.xcore.xstage2.xr1.x0.rhead[resistance] + @r.xcore.xstage2.xr1.x0.rbody[resistance]
  let gm2_ms = @m.xcore.xstage2.xm1.msky130_fd_pr__pfet_01v8[gm] * 1000
  let rz_gm2 = rz_ohm * gm2_ms / 1000
  echo "tail_mv = $&tail_mv"
  echo "rz_ohm = $&rz_ohm"
  echo "gm2_ms = $&gm2_ms"
  echo "rz_gm2 = $&rz_gm2"
else
  echo "Error: the balanced operating point does not hold its closure, $&closure_mv mV"
end
.endc
.end
