phase-keeper common mode with the signal testbench
* ----------------------------------------------------------------------------
* cmsignal.sp   common mode held while amplifying the THD signal
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice

* ---------------------------------------------------------------- circuit
* The THD bench's stage, signal and pins, with the trim code as a parameter.

.param code = 18

vdd     vdd  0 {vdd}
vwell   well 0 0.9

xdut    vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top
xload   well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclocks p1 p1b p2 p2b p1e p1eb 0 pk_clocks
xsine   vinp vinn 0 pk_sine amplitude=0.2055 frequency=234.375k
xref    ref 0 pk_ref
xpins   en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}

.csparam ref_level = {vref}
.save v(outp) v(outn)

* ---------------------------------------------------------------- run
* Data are kept from 2.4 us. With mismatch the operating point can need
* gmin stepping and leave ctrl off, and the common mode then takes about
* 2 us to settle. The 43 sampling instants from 2.5 us to 6.7 us span one
* period of the signal, both zero crossings included, where the outputs
* move most from one sample to the next. linearize on the 100 ns step reads
* them, as in the THD bench. The figures are printed only when the grid
* holds those 43 instants.
.control
set num_threads=1
tran 100n 6.7u 2.4u 0.5n

linearize v(outp) v(outn)
let cm_mv = 1000*((v(outp) + v(outn))/2 - ref_level)
let sample_mv = cm_mv[1,43]
let sample_time = time[1,43]
let count = length(sample_mv)
let first_error = abs(sample_time[0] - 2.5u)
let last_error = abs(sample_time[count - 1] - 6.7u)
if count = 43 & first_error < 1p & last_error < 1p
  let highest = vecmax(sample_mv)
  let lowest = vecmin(sample_mv)
  let cm_signal_mv = highest
  if abs(lowest) > abs(highest)
    let cm_signal_mv = lowest
  end
  let cm_signal_mean_mv = mean(sample_mv)
  echo "cm_signal_mv = $&cm_signal_mv"
  echo "cm_signal_mean_mv = $&cm_signal_mean_mv"
else
  echo "cmsignal: $&count sampling instants read, 43 expected"
end
.endc

.end
