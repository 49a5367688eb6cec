phase-keeper idle current testbench
* ----------------------------------------------------------------------------
* idle.sp   supply and ref current with en low, clocked
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- macro and load
* vdd feeds the macro alone. The clocks, the switch bodies and ref have
* sources of their own. nwell is at vdd, because the parked outputs would
* forward-bias the reset switches' PMOS junctions on well.

vdd    vdd   0 {vdd}
vwell  well  0 0.9
vnwell nwell 0 {vdd}
xpins  en ten trim0 trim1 trim2 trim3 trim4 itest 0 pk_pins code={code} enable=0
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref p1 p2
+      pk_top
xload  well nwell 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xin    vinp vinn 0 pk_level difference=0
xref   ref 0 pk_ref

.save i(vdd) i(v.xref.vref)

* ---------------------------------------------------------------- run
* en is low from the start, so the operating point is the idle state. The
* currents are averaged over the last ten clock periods, and over the ten
* before them as a check that they have settled. A supply current that
* still moves by more than 10 % and 10 nA is left unprinted. The floor is 1 %
* of the 1 uA row, because clock edges make the nA average wander by a few
* nA from one microsecond to the next with no trend. ref_ua is the
* current that the macro draws from ref.
.control
set num_threads=1
tran 0.5n 4u
meas tran idd_early avg i(vdd) from=2u to=3u
meas tran idd_late  avg i(vdd) from=3u to=4u
meas tran iref_late avg i(v.xref.vref) from=3u to=4u
let idd_early_ua = -1e6*idd_early
let idd_now_ua   = -1e6*idd_late
let ref_ua       = -1e6*iref_late
echo "idd_early_ua = $&idd_early_ua"
echo "ref_ua = $&ref_ua"
let drift_ua = abs(idd_now_ua - idd_early_ua)
if drift_ua > 0.1*abs(idd_now_ua) + 10m
  echo "idle: supply current still moving, $&drift_ua uA between the last two microseconds"
else
  let idd_ua = idd_now_ua
  echo "idd_ua = $&idd_ua"
end
.endc

.end
