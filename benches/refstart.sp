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

* ---------------------------------------------------------------- reference at code 18

xref   vdd 0 en 0 0 vdd 0 0 vdd ibias itest pk_iref

* ---------------------------------------------------------------- bias block
* pk_bias takes ibias into its cascode master. o1cm stands in for the first stage at
* its typical level, 0.9 V under the supply.

vib    ibias  ibd    0
xbias  vdd 0 en ibd o1cm ref ntail vbias vrep vrep pk_bias
bo1cm  o1cm   0      v = max(v(vdd) - 0.9, 0)
vref   rsrc   0      {vref}
rref   rsrc   ref    1k

* ---------------------------------------------------------------- copies under a drain step
* A second reference at code 18, with ten high and its own supply so that
* idd_off_ua stays that of the blocks above, sources both copies into one node
* that steps from 0.6 V to 1.2 V after the ramp.

vcsup  vcopy  0      pwl(0 0  10u {vdd})
xcopy  vcopy 0 en vcopy 0 vcopy 0 0 vcopy cbias ctest pk_iref
vcb    cbias  cdrain 0
vct    ctest  cdrain 0
vdrain cdrain 0      pwl(0 0.6  14u 0.6  15u 1.2)

.save i(vib) i(vsup) v(vbias) v(ibias) v(xref.bsource) i(vcb) i(vct)
.save @m.xref.xmpbc1.msky130_fd_pr__pfet_01v8[vdsat]
* gear integration, since trapezoidal rings on the ibias current at this step
.option method=gear
.tran 10n 40u

.control
set num_threads=1
run

* ---------------------------------------------------------------- bias
meas tran vbias_end avg v(vbias) from=39.9u to=40u
let vbias_mv = vbias_end * 1000
echo "vbias_mv = $&vbias_mv"

* ---------------------------------------------------------------- ibias headroom
* ncas is the pk_iref output's drain. The room is what its cascode keeps above
* its saturation voltage there, read from pk_iref's schematic names.
meas tran ncas_end avg v(ibias) from=39.9u to=40u
meas tran cascode_source avg v(xref.bsource) from=39.9u to=40u
meas tran cascode_vdsat avg @m.xref.xmpbc1.msky130_fd_pr__pfet_01v8[vdsat] from=39.9u to=40u
let ncas_mv = ncas_end * 1000
let ibias_room_mv = (cascode_source - ncas_end - cascode_vdsat) * 1000
echo "ncas_mv = $&ncas_mv"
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
* corner runs give 11.7 uA (ss_cold) to 37.8 uA (fs_hot). The window adds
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
