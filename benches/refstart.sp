phase-keeper reference start-up testbench
* ----------------------------------------------------------------------------
* refstart.sp   reference start-up and enable toggle testbench
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and enable
* en follows the supply up, falls at 20 us and rises again at 30 us.

vsup   vsup   0      pwl(0 0  10u {vdd})
rsup   vsup   vdd    1
ven    ensrc  0      pwl(0 0  10u {vdd}  20u {vdd}  20.01u 0  30u 0  30.01u {vdd})
ren    ensrc  en     1k
vtest  tsrc   0      0.9
rtest  tsrc   itest  1k

* ---------------------------------------------------------------- trim codes
* The reference runs at code until 40 us and then at spare, the code that
* the room estimate below compares it with: 0 from code 16 up, else 31.

.param code  = 18
.param spare = {code >= 16 ? 0 : 31}
.param c0 = {floor(code/1)  - 2*floor(code/2)}
.param c1 = {floor(code/2)  - 2*floor(code/4)}
.param c2 = {floor(code/4)  - 2*floor(code/8)}
.param c3 = {floor(code/8)  - 2*floor(code/16)}
.param c4 = {floor(code/16) - 2*floor(code/32)}
.param s0 = {floor(spare/1)  - 2*floor(spare/2)}
.param s1 = {floor(spare/2)  - 2*floor(spare/4)}
.param s2 = {floor(spare/4)  - 2*floor(spare/8)}
.param s3 = {floor(spare/8)  - 2*floor(spare/16)}
.param s4 = {floor(spare/16) - 2*floor(spare/32)}

vpick  pick   0      pwl(0 0  40u 0  40.1u 1)
btrim0 trim0  0      v = v(vdd) * ({c0} + ({s0} - {c0}) * v(pick))
btrim1 trim1  0      v = v(vdd) * ({c1} + ({s1} - {c1}) * v(pick))
btrim2 trim2  0      v = v(vdd) * ({c2} + ({s2} - {c2}) * v(pick))
btrim3 trim3  0      v = v(vdd) * ({c3} + ({s3} - {c3}) * v(pick))
btrim4 trim4  0      v = v(vdd) * ({c4} + ({s4} - {c4}) * v(pick))

* ---------------------------------------------------------------- reference

xref   vdd 0 en 0 trim0 trim1 trim2 trim3 trim4 ibias itest pk_iref

* ---------------------------------------------------------------- bias block
* pk_bias takes ibias into its cascode master. o1cm comes from a copy of
* both stage-1 loads side by side, diode-connected and fed the tail's 13.3
* times ibias, so that it follows the loads' VSG over the corners as the
* replica PMOS expects.

vib    ibias  ibd    0
xbias  vdd 0 en ibd o1cm ref ntail vbias vrep vrep pk_bias
xo1cm  o1cm o1cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=192 nf=12
+ ad=27.84 as=32.48 pd=195.48 ps=228.06 nrd=0.0015 nrs=0.0015 sa=0 sb=0 sd=0 mult=1
fo1cm  o1cm   0      vib 13.333
vref   rsrc   0      {vref}
rref   rsrc   ref    1k

* ---------------------------------------------------------------- copies under a drain step
* A second reference at code, with ten high and its own supply so that
* idd_off_ua stays that of the blocks above, sources both copies into one node
* that steps from 0.6 V to 1.2 V after the ramp.

vcsup  vcopy  0      pwl(0 0  10u {vdd})
ecopy0 ctrim0 0      vcopy 0 {c0}
ecopy1 ctrim1 0      vcopy 0 {c1}
ecopy2 ctrim2 0      vcopy 0 {c2}
ecopy3 ctrim3 0      vcopy 0 {c3}
ecopy4 ctrim4 0      vcopy 0 {c4}
xcopy  vcopy 0 en vcopy ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 cbias ctest pk_iref
vcb    cbias  cdrain 0
vct    ctest  cdrain 0
vdrain cdrain 0      pwl(0 0.6  14u 0.6  15u 1.2)

.save i(vib) i(vsup) v(vbias) v(ibias) v(xref.bsource) v(xref.pcas) i(vcb) i(vct)
* gear integration, since trapezoidal rings on the ibias current at this step
.option method=gear
.tran 10n 46u

.control
set num_threads=1
run

* ---------------------------------------------------------------- bias
meas tran vbias_end avg v(vbias) from=39.9u to=40u
let vbias_mv = vbias_end * 1000
echo "vbias_mv = $&vbias_mv"

* ---------------------------------------------------------------- ibias headroom
* ncas is the drain of pk_iref's ibias cascode, and the room is what that
* cascode keeps above its saturation voltage there. The saturation voltage
* is taken as its overdrive, estimated from its source-gate voltage
* (bsource less pcas, both labelled nets of pk_iref) at two currents, code
* and spare: the difference over 1 - sqrt(I_spare / I_code) by the square
* law. In weak inversion the same ratio gives 2 to 2.5 n kT/q, near where
* the device saturates there. No device parameter is read, since a drawn
* pk_iref's devices are renumbered. The estimate lies 60 to 100 mV above the
* model's saturation voltage at the corners, because the body effect and the
* lower drain at spare both shrink the spare source-gate voltage, so the room
* errs on the safe side.
meas tran ncas_end avg v(ibias) from=39.9u to=40u
meas tran cascode_source avg v(xref.bsource) from=39.9u to=40u
meas tran gate_code avg v(xref.pcas) from=39.9u to=40u
meas tran source_spare avg v(xref.bsource) from=45.9u to=46u
meas tran gate_spare avg v(xref.pcas) from=45.9u to=46u
meas tran i_code avg i(vib) from=39.9u to=40u
meas tran i_spare avg i(vib) from=45.9u to=46u
let vsg_code = cascode_source - gate_code
let vsg_spare = source_spare - gate_spare
let cascode_overdrive = (vsg_code - vsg_spare) / (1 - sqrt(i_spare / i_code))
let ncas_mv = ncas_end * 1000
let cascode_overdrive_mv = cascode_overdrive * 1000
let ibias_room_mv = (cascode_source - ncas_end - cascode_overdrive) * 1000
echo "ncas_mv = $&ncas_mv"
echo "cascode_overdrive_mv = $&cascode_overdrive_mv"
echo "ibias_room_mv = $&ibias_room_mv"

* ---------------------------------------------------------------- copies
meas tran ib_low avg i(vcb) from=13.5u to=14u
meas tran ib_high avg i(vcb) from=19.5u to=20u
meas tran it_low avg i(vct) from=13.5u to=14u
meas tran it_high avg i(vct) from=19.5u to=20u
let ibias_drain_pct = (ib_high / ib_low - 1) * 100
let itest_drain_pct = (it_high / it_low - 1) * 100
echo "ibias_drain_pct = $&ibias_drain_pct"
echo "itest_drain_pct = $&itest_drain_pct"

* ---------------------------------------------------------------- currents
meas tran i_ramp avg i(vib) from=19.9u to=20u
meas tran i_toggle avg i(vib) from=39.9u to=40u
meas tran i_off avg i(vsup) from=25u to=29.9u
let i_ramp_ua = i_ramp * 1e6
let i_toggle_ua = i_toggle * 1e6
let idd_off_ua = -i_off * 1e6
echo "i_ramp_ua = $&i_ramp_ua"
echo "i_toggle_ua = $&i_toggle_ua"
echo "idd_off_ua = $&idd_off_ua"

* ---------------------------------------------------------------- settling
* A latched core is always within 1 % of its own leakage, so a settling time
* is printed only when the final current lies in 8 to 45 uA. At code 18 the
* corner runs give 11.7 uA (ss_cold) to 38.4 uA (fs_hot). The window adds
* three sigma of mismatch (5.9 %) and about 12 %.
let low_ua = 8
let high_ua = 45

if i_ramp_ua > low_ua
  if i_ramp_ua < high_ua
    let ramp_error = abs(i(vib) / i_ramp - 1)
    meas tran t_ramp when ramp_error=0.01 cross=last from=0 to=20u
    let settle_us = (t_ramp - 10u) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "settle_us = $&settle_us"
  end
end

if i_toggle_ua > low_ua
  if i_toggle_ua < high_ua
    let toggle_error = abs(i(vib) / i_toggle - 1)
    meas tran t_toggle when toggle_error=0.01 cross=last from=30u to=40u
    let settle_toggle_us = (t_toggle - 30u) * 1e6
    echo "settle_toggle_us = $&settle_toggle_us"
  end
end
.endc
.end
