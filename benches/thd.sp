phase-keeper THD testbench
* ----------------------------------------------------------------------------
* thd.sp   THD and power in the gain-of-two stage
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- circuit
* vdd feeds the macro alone, so its current is the macro's power.

vdd   vdd  0 {vdd}
vwell well 0 0.9

xdut    vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top
xload   well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclocks p1 p1b p2 p2b p1e p1eb 0 pk_clocks
* 0.2055 V a side, 2.75 % over the ideal 0.2 V, makes up the stage's gain
* error, which moves with the DC gain. The output then reaches 1.6 Vpp
* differential with about 0.7 % to spare at ff, 125 C, 1.7 V, passives
* low, the lowest DC gain, and at most 2.3 % over elsewhere.
xsine   vinp vinn 0 pk_sine amplitude=0.2055 frequency=234.375k
xref    ref 0 pk_ref
xpins   en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}

.save v(outp) v(outn) v(vdd) i(vdd) v(p1) v(p2) v(ref)

* ---------------------------------------------------------------- run
* Data are kept from 1.2 us, the start of the 128 periods measured. Every
* clock edge is a breakpoint, so the 0.5 ns step limit serves the settling.
* Samples fall on multiples of 100 ns (1.3 us to 14 us), so linearize on the
* 100 ns step reads them. The sample file goes to the run folder, which is
* ngspice's working directory.

.control
set num_threads=1
tran 100n 14u 1.2u 0.5n

let supply_power = -v(vdd)*i(vdd)
meas tran supply_power_average avg supply_power from=1.2u to=14u
let power = 1000*supply_power_average
echo "power_mw = $&power"

linearize v(outp) v(outn) v(ref)
let output_difference = v(outp) - v(outn)
let sample_value = output_difference[1,128]
let sample_time = time[1,128]
setscale sample_time
set wr_singlescale
wrdata thd_samples.txt sample_value

* plot data: both outputs and ref at the sampling instants, and the output
* with the phases over the whole record
let plot_outp = v(outp)[1,128]
let plot_outn = v(outn)[1,128]
let plot_ref = v(ref)[1,128]
set wr_vecnames
wrdata plot_samples.txt plot_outp plot_outn plot_ref
setplot tran1
let plot_difference = v(outp) - v(outn)
wrdata plot_amplify.txt plot_difference v(p1) v(p2)
.endc

.end
