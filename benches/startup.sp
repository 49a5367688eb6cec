phase-keeper common-mode start-up testbench
* ----------------------------------------------------------------------------
* startup.sp   common-mode settling from enable and from outputs held low
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- start states
* ramp = 1: the supply ramps over 10 us and en rises 2 us after it. Timed
* from en rising.
* ramp = 0: supply up, en rises at 100 ns while bench pull-downs hold outp
* and outn near 0 V, the state in which the loop could latch. They let go
* at 4 us, once the reference and vbias have settled, and the case is timed
* from the release. An .ic does not reach this state, because the parked
* outputs rise before en does.

.param ramp     = 1
.param supplied = {ramp*10u + 1n}
.param ten      = {ramp*12u + (1-ramp)*100n}
.param release  = 4u

vdd    vdd   0 pwl(0 0 {supplied} {vdd})
ven    en    0 pwl(0 0 {ten} 0 {ten + 0.3n} {vdd})
vhold  hold  0 pwl(0 {(1-ramp)*vdd} {release} {(1-ramp)*vdd} {release + 0.3n} 0)

* Bench pull-downs, 200 um at L = 0.15 um so that they hold the outputs
* within a few tens of millivolts of vss against the stage-2 PMOS devices,
* which the start-up clamp turns fully on. Off in the ramp case.
xpdp   outp hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1
xpdn   outn hold 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------- macro and load
* The switch bodies come up with the supply. nwell is at vdd because en is
* low at first, and the parked outputs would forward-bias the reset
* switches' PMOS junctions on well.

vten   ten 0 0
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vitest itest 0 0.9
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref p1 p2
+      pk_top
vwell  well  0 pwl(0 0 {supplied} 0.9)
vnwell nwell 0 pwl(0 0 {supplied} {vdd})
xload  well nwell 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xin    vinp vinn 0 pk_level difference=0
xref   ref 0 pk_ref

.csparam ref_level = {vref}
.save v(outp) v(outn) v(en) v(hold) v(ref)

* ---------------------------------------------------------------- settling
* The common mode is averaged over each clock period from the start of the
* case. The settling time is the end of the last period more than 5 mV from
* the final one. A final value more than 15 mV from ref is a latched or
* wrong state, and outputs above 0.1 V just before the release mean that
* the low case never reached its state, so the time is then left unprinted.
.control
set num_threads=1
let worst = 0
let valid = 1

* ramp case
alterparam ramp = 1
reset
let t0 = 12u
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
let final_mv = (final - ref_level)*1000
let settle_us = settle*1e6
let plot_cm = cm
set wr_singlescale
set wr_vecnames
wrdata plot_startup_ramp.txt plot_cm v(en) v(ref)
echo "cm_final_mv_1 = $&final_mv"
echo "cm_settle_us_1 = $&settle_us"
if abs(final - ref_level) > 15m
  let valid = 0
end
if settle > worst
  let worst = settle
end

* low case, timed from the release
alterparam ramp = 0
reset
let t0 = 4u
let tstop = t0 + 10u
tran 0.5n $&tstop
let cm = (v(outp) + v(outn))/2
meas tran held_p max v(outp) from=3.9u to=4u
meas tran held_n max v(outn) from=3.9u to=4u
let held_mv = 1000*held_p
if held_n > held_p
  let held_mv = 1000*held_n
end
echo "held_mv_0 = $&held_mv"
if held_mv > 100
  let valid = 0
end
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
let final_mv = (final - ref_level)*1000
let settle_us = settle*1e6
let plot_cm = cm
wrdata plot_startup_low.txt plot_cm v(hold) v(ref)
echo "cm_final_mv_0 = $&final_mv"
echo "cm_settle_us_0 = $&settle_us"
if abs(final - ref_level) > 15m
  let valid = 0
end
if settle > worst
  let worst = settle
end

let cm_settle_us = worst*1e6
if valid = 1
  echo "cm_settle_us = $&cm_settle_us"
else
  echo "startup: a case ended more than 15 mV from ref or was not held low, no settling time"
end
.endc

.end
