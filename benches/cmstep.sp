phase-keeper common-mode step testbench
* ----------------------------------------------------------------------------
* cmstep.sp   ref step and direct common-mode kicks, clocked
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
vwell  well 0 0.9
xload  well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclk   p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xin    vinp vinn 0 pk_level difference=0

* ---------------------------------------------------------------- disturbances
* Each disturbance is read as the difference from a run without it, so the
* clock ripple drops out.
*   3.5 us    ref steps up 50 mV                                   (step = 1)
*   5.508 us  +0.5 V through 100 fF to each output, 4 ns into p1   (kick = 1)
*   6.558 us  the same again, 4 ns into p2                         (kick = 1)
.param step = 0
.param kick = 0
vref   sref 0 pwl(0 {vref} 3.5u {vref} 3.5003u {vref + 0.05*step})
rref   sref ref 1k
* The kicks are smooth 0.2 ns edges of a behavioural source, which sets
* no breakpoints. A PWL source's breakpoints 4 ns into a phase stopped the
* runs without a kick at the next clock edge with a time step too small.
bkick  kicks 0 v = {kick} * 0.25 * (2 + tanh((time - 5.5083u)/0.1n) + tanh((time - 6.5583u)/0.1n))
xckp   kicks outp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xckn   kicks outn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.option interp
.save v(outp) v(outn) v(ref)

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

* kicks, difference from the run without them, read by scripts/cmstep.tcl
setplot tran3
let delta = cm - tran2.cm
setscale time
set wr_singlescale
wrdata cmstep_kicks.txt delta

* plot data: the step less ref, with and without the ripple of the run
* without the step
setplot tran2
let plot_step = cm - v(ref)
let plot_clean = plot_step - (tran1.cm - tran1.v(ref))
set wr_vecnames
wrdata plot_cmstep.txt plot_step plot_clean
.endc

.end
