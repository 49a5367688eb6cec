phase-keeper common-mode step testbench
* ----------------------------------------------------------------------------
* cmstep.sp   ref step and direct common-mode kicks, clocked
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- macro and load
vdd    vdd 0 {vdd}
xpins  en ten trim0 trim1 trim2 trim3 trim4 itest 0 pk_pins code=18
xdut   vdd 0 en ten trim0 trim1 trim2 trim3 trim4 itest inp inn outp outn ref p1 p2
+      pk_top
vwell  well 0 0.9
xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xin    vinp vinn 0 pk_level difference=0

* ---------------------------------------------------------------- disturbances
* Each disturbance is read as the difference from a run without it, so the
* clock ripple drops out.
*   3.5 us   ref steps up 50 mV                                 (step = 1)
*   5.52 us  +0.5 V through 100 fF to each output, 16 ns into phase 1 (kick = 1)
*   6.57 us  the same again, 16 ns into phase 2                  (kick = 1)
.param step = 0
.param kick = 0
vref   sref 0 pwl(0 {vref} 3.5u {vref} 3.5003u {vref + 0.05*step})
rref   sref ref 1k
vkick  kicks 0 pwl(0 0 5.52u 0 5.5203u {0.5*kick} 6.57u {0.5*kick} 6.5703u {kick})
xckp   kicks outp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xckn   kicks outn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.option interp
.save v(outp) v(outn)

* ---------------------------------------------------------------- runs
.control
set num_threads=1
tran 0.2n 7.5u
let cm = (v(outp) + v(outn))/2
alterparam step = 1
reset
tran 0.2n 7.5u
let cm = (v(outp) + v(outn))/2
alterparam kick = 1
reset
tran 0.2n 7.5u
let cm = (v(outp) + v(outn))/2

* ref step, on clock-period averages, final over the last period before the kicks
setplot tran2
let delta = cm - tran1.cm
meas tran step_final avg delta from=5.4u to=5.5u
let worst = 0
let k = 0
while k < 19
  let a = 3.5u + k*100n
  let b = a + 100n
  meas tran period avg delta from=$&a to=$&b
  if period - step_final > worst
    let worst = period - step_final
  end
  let k = k + 1
end
let step_final_mv = 1000*step_final
let ringing_pct = 100*worst/0.05
echo "step_final_mv = $&step_final_mv"
echo "ringing_pct = $&ringing_pct"

* kicks, overshoot past the level held before each, share of the kick. The
* window ends before the next clock edge, since edge timing moves a little
* between runs and leaves sub-ns spikes in the difference.
setplot tran3
let delta = cm - tran2.cm
meas tran kick1_base avg delta from=5.50u to=5.52u
meas tran kick1_peak max delta from=5.52u to=5.549u
meas tran kick1_under min delta from=5.52u to=5.549u
meas tran kick2_base avg delta from=6.55u to=6.57u
meas tran kick2_peak max delta from=6.57u to=6.6u
meas tran kick2_under min delta from=6.57u to=6.6u
let kick_p1_mv = 1000*(kick1_peak - kick1_base)
let kick_p1_pct = 0
if kick1_under < kick1_base
  let kick_p1_pct = 100*(kick1_base - kick1_under)/(kick1_peak - kick1_base)
end
let kick_p2_mv = 1000*(kick2_peak - kick2_base)
let kick_p2_pct = 0
if kick2_under < kick2_base
  let kick_p2_pct = 100*(kick2_base - kick2_under)/(kick2_peak - kick2_base)
end
echo "kick_p1_mv = $&kick_p1_mv"
echo "kick_p1_pct = $&kick_p1_pct"
echo "kick_p2_mv = $&kick_p2_mv"
echo "kick_p2_pct = $&kick_p2_pct"
.endc

.end
