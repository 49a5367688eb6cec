phase-keeper amplify-phase residue against step size
* ----------------------------------------------------------------------------
* settle.sp   amplify-phase residue against output step
* ----------------------------------------------------------------------------

.include $ROOT/spice/pk_core.spice
.include $ROOT/spice/pk_top.spice
.include $ROOT/benches/pk_load.spice
.include $ROOT/benches/pk_clocks.spice
.param code = 18

* ---------------------------------------------------------------- circuit
* The stage inverts, so a negative input difference gives a positive
* output step of step_mv.

.param step_mv = 100

vdd   vdd  0 {vdd}
vwell well 0 0.9

xdut    vdd 0 en ten t0 t1 t2 t3 t4 itest inp inn outp outn ref p1 p2 pk_top
xload   well well 0 vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb pk_load
xclocks p1 p1b p2 p2b p1e p1eb 0 pk_clocks cycles=20
xlevel  vinp vinn 0 pk_level difference={-step_mv/2000}
xref    ref 0 pk_ref
xpins   en ten t0 t1 t2 t3 t4 itest 0 pk_pins code={code}

.save v(outp) v(outn)

* ---------------------------------------------------------------- run
* The 20th amplify phase is held for 2 us, to the end of the run. The
* residue is its output at the usual sampling instant (2 us) less the fully
* settled value. Leakage of the open reset switches into the summing nodes
* makes the held output drift (0.5 mV/us at ss, 125 C), so the settled
* value is the line through the outputs at 3 us and 4 us, taken back to
* 2 us.

.control
set num_threads=1
foreach size 100 200 300 400 500 600 700 800
  alterparam step_mv = $size
  reset
  tran 100n 4u 1.9u 0.5n
  linearize v(outp) v(outn)
  let output_difference = v(outp) - v(outn)
  let settled = 2*output_difference[11] - output_difference[21]
  let residue = 1000*(output_difference[1] - settled)
  echo "residue_{$size}_mv = $&residue"
end
.endc

.end
