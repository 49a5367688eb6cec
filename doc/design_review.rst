===============================
phase-keeper design review
===============================

1. Review results
=================

The plan was reviewed before design work by working concrete cases through
it at the worst corners. Every finding below was fixed in the plan and
built into the first-cut circuit. Unless a row says otherwise, the
figures quoted come from the sign-off run of commit bcf1f98 (``.ci/run`` on
a clean clone), on the schematics with estimated wire loads. The make
targets ran on the same schematics. Layout and extraction have not been
run, because the core is not drawn yet.

The findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - thd at ss, 125 C: a pair near weak inversion slews the 0.8 V step for
       9 to 15 ns, and a 55 MHz unity-gain frequency leaves too few time
       constants, so THD is -42 to -54 dB.
     - serious
     - Pair at gm/ID 12.8 (13 um, L 0.3), 2 pF Miller capacitors for about
       100 MHz at typical, settling budgeted on the large-signal law.
     - thd at every corner, and ``make settle``. Run: residue at 800 mV is
       -0.19 mV at tt, -0.94 mV at ss_hot and -2.87 mV at ss_cold. THD is
       -84.1 dB at tt and -66.6 dB at ss_cold, the worst corner.
   * - DR-2
     - Power-up with the outputs near 0 V: the pair and loads carry nothing,
       stage 2 is off, and the loop never starts.
     - serious
     - PMOS parking of the outputs while en is low, and a clamp that pulls
       o1p and o1n down while both outputs are below about 0.5 V.
     - startup, both cases. Run at tt: 1.6 us for the slower case, final
       common mode 0.07 mV (supply ramp) and 0.09 mV (outputs and ctrl at
       0 V) from ref. The slowest corner is ss_cold at 2.4 us.
   * - DR-3
     - cmhold at ff, -40 C: a sink replica that ignores the PMOS side leaves
       9 to 14 mV of systematic error.
     - serious
     - vbias from a replica of a whole stage-2 leg (half a leg) held at
       ref by a five-transistor loop, three quarters of each sink on ctrl.
     - cmhold with 10 samples at every corner, replica_pm, ``make
       vdd-sweep``. Run: -7.4 to 10.0 mV over the samples of all four
       corners, replica loop margin 82.6 degrees or more, and 0.43 to
       -0.25 mV from 1.7 to 1.9 V at tt.
       The replica devices are 14.4 um^2 (PMOS) and 20 um^2 (sink), not the
       planned 64 um^2, because a stage-2 PMOS of that size would put the
       second pole under the unity-gain frequency. Over 30 samples at tt the
       held error has a sigma of 3.4 mV (4.7 mV with a quarter-leg replica,
       ``signoff sim`` with ``--samples 30``), against the 9 mV (3 sigma)
       budget.
   * - DR-4
     - openloop at tt: ctrl held from a fixed source through 1 Tohm leaves the
       output common mode open at DC, so every .ac figure is taken at the
       wrong operating point.
     - serious
     - ctrl takes its DC from a bench source at vbias + (outp + outn)/2 - ref,
       through a 1e12 H inductor rather than 1 Tohm (see the failure notes).
     - openloop, stability, cmloop and noise print out_cm_mv. Run at tt:
       0.131 mV in each, against 0.096 mV in cmhold (``signoff sim`` at tt
       without mismatch).
   * - DR-5
     - trim with the untrimmed current near 1.2 times nominal: the budget
       did not close at 4 %.
     - serious
     - Switches scaled with their segments (about 1/24 of each at ss,
       -40 C, 1.7 V), itest copy matched to 1.07 % (3 sigma, 40 runs), code
       computed from the design's table, figure taken on ibias.
     - trim at tt, ss_cold and ff_cold with 10 samples, and the procedure's
       tests (24 cases, all pass). Run: -1.70 to +2.27 % at tt, -1.34 to
       +1.37 % at ss_cold, -1.68 to +1.17 % at ff_cold.
   * - DR-6
     - The reference start-up device injected while en held the core off.
     - moderate
     - Start-up branch gated by en. The bias amplifier also opens its supply
       while en is low.
     - refstart prints idd_off_ua and toggles en. Run: at most 0.0054 uA
       with en low (ss_hot), at most 1.12 us to settle after en rises again
       (ss_cold).
   * - DR-7
     - A reference that just met its 5 us row left no margin against the
       10 us common-mode settling row.
     - moderate
     - Reference designed for 2 us from en.
     - refstart and startup at every corner. Run: at most 1.12 us after en
       (ss_cold), common mode settled in at most 2.4 us.
   * - DR-8
     - thd at ss, 125 C, 1.7 V: the constant-gm bias raises the stage-2 PMOS
       overdrive and leaves 0.1 V at the 1.3 V output peak.
     - moderate
     - Stage-2 PMOS at 0.12 V saturation voltage at tt.
     - thd at ss_hot: -74.3 dB. The printed operating-point margins with the
       outputs at 0.5 V and 1.3 V have not been run yet.
   * - DR-9
     - The detector's sensed nodes were named inp and inn, so a connection by
       name would switch CS onto the summing nodes.
     - moderate
     - The detector senses outp and outn by name.
     - cmhold with a 0.4 V differential input, row cm_held_diff_input. Run:
       at most 10.2 mV at the sampling instants (ss_cold). LVS of the drawn
       core has not been run, because the core is not drawn yet.

2. Cases from a second review
=============================

A second reading of the plan and the specification gave four more cases.
Each was run on the first-cut circuit, and its result is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Failing case
     - Fix
     - Run, and status
   * - R2-1
     - startup and refstart timed settling to whatever value was reached, so
       a latched circuit passed.
     - startup prints a settling time only when each case ends within 15 mV
       of ref, and rows cm_start_final_ramp and cm_start_final_low hold the
       final values. refstart prints settle_us only when the reference
       current ends between 8 and 45 uA.
     - Held. A miswired load latched the common mode at 1.002 V and the
       startup row failed. A reference with its start-up device removed gave
       no settling time and the ref_startup row failed.
   * - R2-2
     - A 50 mV ref step cannot show common-mode ringing, because each refresh
       moves the output a third of the way.
     - cmstep kicks both outputs through 100 fF, once in each phase, and
       rows cm_kick_phase1 and cm_kick_phase2 hold the overshoot to 5 % of
       the kick.
     - Held. The ref step reads at most 0.14 %, as the case predicted. The
       kicks read at most 0.60 % (ff_cold), with common-mode margins of 63 to
       93 degrees.
   * - R2-3
     - THD, unity-gain frequency, common-mode margin and held common mode are
       judged on schematics only, while the specification wants the
       extracted core.
     - The pk_core layout and a configuration of kind analog, running thd,
       openloop, cmloop and cmhold with mismatch on the extracted core at
       every corner with the same limits.
     - Not built yet, and listed in signoff/pending.
   * - R2-4
     - The 0.83 to 1.24 resistor span gives exactly 0.65 to 1.45 of the
       current with no margin, and switch resistance narrows it.
     - The span is 0.792 to 1.288, and rows trim_span_low and trim_span_high
       check codes 0 and 31 in the trim bench.
     - Held. Code 0 gives at most 0.607 and code 31 at least 1.508 of the
       code-18 current at tt, ss_cold and ff_cold. Half an LSB is now 1.8 %,
       so the trimmed-current budget is 1.8 + 0.4 + 1.5 + 0.2 = 3.9 % of 4 %.

3. Runs at the typical corner
=============================

The runs that the serious findings call for at the typical corner printed
the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Finding
     - Run
     - Printed
   * - DR-1
     - ``make settle`` (settle bench at tt)
     - residue -0.019, -0.039, -0.058, -0.079, -0.102, -0.127, -0.154,
       -0.186 mV for steps of 0.1 to 0.8 V
   * - DR-2
     - startup at tt
     - cm_settle_us_1 1.6, cm_settle_us_0 1.5, cm_final_mv_1 0.067,
       cm_final_mv_0 0.087
   * - DR-3
     - cmhold at tt with 10 samples, stability at tt, ``make vdd-sweep``
     - error_mv -6.6 to 8.9 (samples), pm_replica_deg 84.1, and error_mv
       0.43, 0.10, -0.25 at vdd 1.7, 1.8, 1.9 V
   * - DR-4
     - openloop, stability, cmloop, noise, cmhold at tt
     - out_cm_mv 0.131 in each .ac bench, error_mv 0.096 in cmhold
   * - DR-5
     - ``make test``
     - 24 trim cases pass, 0 failed
