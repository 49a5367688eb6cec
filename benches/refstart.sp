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

.save i(vib) i(vsup) v(vbias)
* gear integration, since trapezoidal rings on the ibias current at this step
.option method=gear
.tran 10n 40u

.control
set num_threads=1
run

* ---------------------------------------------------------------- currents
meas tran vbias_end avg v(vbias) from=39.9u to=40u
let vbias_mv = vbias_end * 1000
echo "vbias_mv = $&vbias_mv"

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
* corner runs give 11.4 uA (ss_cold) to 22.3 uA (ss_hot), and 33.3 uA at ff,
* 125 C, 1.7 V. The window adds three sigma of mismatch (5.9 %) and 15 %.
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
