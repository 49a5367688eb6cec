phase-keeper common-mode start-up testbench
* ----------------------------------------------------------------------------
* startup.sp   common-mode settling from enable
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- start states
* ramp = 1: supply ramps over 10 us, en rises 2 us after it.
* ramp = 0: supply up, outp, outn and ctrl held at 0 V by .ic, en rises at 100 ns.
.param ramp = 1
.param ten  = {ramp*12u + (1-ramp)*100n}
vdd    vdd 0 pwl(0 0 {ramp*10u + 1n} {vdd})
ven    en  0 pwl(0 0 {ten} 0 {ten + 0.3n} {vdd})
.ic v(outp)=0 v(outn)=0 v(xdut.ctrl)=0

* ---------------------------------------------------------------- macro and load
vten   ten 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
vitest itest 0 0.9
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref p1 p2
+      pk_top
vwell  well 0 0.9
xload  well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xin    vinp vinn 0 pk_level difference=0
xref   ref 0 pk_ref

.save v(outp) v(outn)

* ---------------------------------------------------------------- settling
* The common mode is averaged over each clock period from enable. The settling
* time is the end of the last period more than 5 mV from the final one. A
* final value more than 15 mV from ref is a latched or wrong state, so the
* time is then left unprinted.
.control
set num_threads=1
let worst = 0
let valid = 1
foreach case 1 0
  alterparam ramp = $case
  reset
  if $case = 1
    let t0 = 12u
  else
    let t0 = 100n
  end
  let tstop = t0 + 10u
  tran 0.5n $&tstop
  let cm = (v(outp) + v(outn))/2
  let from = tstop - 100n
  meas tran final avg cm from=$&from to=$&tstop
  let settle = 0
  let k = 0
  while k < 100
    let a = t0 + k*100n
    let b = a + 100n
    meas tran period avg cm from=$&a to=$&b
    if abs(period - final) > 5m
      let settle = b - t0
    end
    let k = k + 1
  end
  let final_mv = (final - 0.9)*1000
  let settle_us = settle*1e6
  echo "cm_final_mv_$case = $&final_mv"
  echo "cm_settle_us_$case = $&settle_us"
  if abs(final - 0.9) > 15m
    let valid = 0
  end
  if settle > worst
    let worst = settle
  end
end
let cm_settle_us = worst*1e6
if valid = 1
  echo "cm_settle_us = $&cm_settle_us"
else
  echo "startup: final common mode more than 15 mV from ref, no settling time"
end
.endc

.end
