phase-keeper held common-mode testbench
* ----------------------------------------------------------------------------
* cmhold.sp   held common mode and clock ripple, clocked
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- macro and load
vdd    vdd 0 {vdd}
xpins  en ten trim0 trim1 trim2 trim3 trim4 itest 0 pk_pins code={code}
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref p1 p2
+      pk_top
vwell  well  0 0.9
xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xref   ref 0 pk_ref

* DC input, stepped from zero to a 0.4 V differential between the two runs
.param difference = 0
vinp   sinp 0 {0.9 + difference/2}
vinn   sinn 0 {0.9 - difference/2}
rinp   sinp vinp 1k
rinn   sinn vinn 1k

.csparam ref_level = {vref}
.save v(outp) v(outn)

* ---------------------------------------------------------------- runs
* ctrl holds its DC by charge alone, so with mismatch the operating point
* often needs ngspice's transient fallback and may leave ctrl anywhere. The
* first 3.5 us are therefore start-up. In this bench's own waveform the
* common mode came within 0.5 mV of its settled value by 2.1 us at tt,
* ss_cold and fs_hot (three samples each), and the startup bench settles
* within 3.0 us from outputs and ctrl at 0 V.
*
* The held common mode is read against ref in two ways, as the average over
* the last ten clock periods and as the mean of the ten values at the
* sampling instants, the end of each amplify phase. error_mv is the one
* further from ref.
.control
set num_threads=1
tran 0.5n 4.5u
let cm = (v(outp) + v(outn))/2
meas tran cm_avg avg cm from=3.5u to=4.5u
meas tran cm_max max cm from=3.5u to=4.5u
meas tran cm_min min cm from=3.5u to=4.5u
let total = 0
let k = 1
while k <= 10
  let at = 3.5u + k*100n
  meas tran sampled find cm at=$&at
  let total = total + sampled
  let k = k + 1
end
let average_mv = (cm_avg - ref_level)*1000
let sampled_mv = (total/10 - ref_level)*1000
let error_mv = average_mv
if abs(sampled_mv) > abs(average_mv)
  let error_mv = sampled_mv
end
let ripple_mv = (cm_max - cm_min)*1000
echo "average_mv = $&average_mv"
echo "sampled_mv = $&sampled_mv"
echo "error_mv = $&error_mv"
echo "ripple_mv = $&ripple_mv"

* A differential input must leave the sampled common mode where it was. The
* common mode is read at the sampling instants alone, since the period
* average also holds the slewing of each step.
alterparam difference = 0.4
reset
tran 0.5n 4.5u
let cm = (v(outp) + v(outn))/2
let total = 0
let k = 1
while k <= 10
  let at = 3.5u + k*100n
  meas tran sampled find cm at=$&at
  let total = total + sampled
  let k = k + 1
end
let error_diff_mv = (total/10 - ref_level)*1000
echo "error_diff_mv = $&error_diff_mv"
.endc

.end
