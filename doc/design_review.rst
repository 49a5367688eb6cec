===============================
phase-keeper design review
===============================

1. Review results
=================

The plan was reviewed before design work by working concrete cases through
it at the worst corners. Every finding below was fixed in the plan and
built into the first-cut circuit. Unless a row says otherwise, the
figures quoted in sections 1 to 3 and 6 come from the sign-off run of
commit bcf1f98 (``.ci/run`` on a clean clone), on the first-cut schematics
with estimated wire loads. Sections 4 and 5 hold the review of that build
and of the revised plan, with figures from the drawn and extracted core.
Section 7 holds the review of the model, the logic and the mirrored core,
section 8 the review of the complete build with its signal present, and
section 9 the review of the held common mode and the revision on gain,
linearity and noise that answers it.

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
     - Built. pk_core is drawn, and both configurations judge its
       extraction (section 4).
   * - R2-4
     - The 0.83 to 1.24 resistor span gives exactly 0.65 to 1.45 of the
       current with no margin, and switch resistance narrows it.
     - The span is 0.792 to 1.288, and rows trim_span_low and trim_span_high
       check codes 0 and 31 in the trim bench.
     - Held. Code 0 gives at most 0.607 and code 31 at least 1.508 of the
       code-18 current at tt, ss_cold and ff_cold. Half an LSB is now 1.8 %,
       so the trimmed-current budget is 1.8 + 0.4 + 1.5 + 0.2 = 3.9 % of 4 %.

4. Review of the first build
============================

The first cut was run beyond its rows: at the crossings of the corners,
with mismatch at every corner, with ref moved by 100 mV and with a signal
present. Each finding was repaired in the circuit or the benches. Unless a
row says otherwise, the figures come from the sign-off run of commit
44a6018 (``.ci/run`` on a clean clone), on the extracted core with
pk_iref and pk_bias as schematics.

The findings on the first build are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R3-1
     - No mirror, sink or replica of the first cut was cascoded.
     - serious
     - Low-voltage cascodes with self-biased gates on both pk_iref outputs,
       a self-biased cascode master in pk_bias that makes ntail and ncas,
       one cascode on ncas over the sink units of each stage-2 leg and over
       the replica's sink. The stage-1 tail and the bias amplifier's tail
       stay single, because their pairs sit at ref and leave 0.15 to 0.25 V.
     - Netlists, and every row at every corner. Run: every locked row met at the five corners (README, section 2). The pk_iref copies hold within 0.25 % from 0.6 to 1.2 V (refstart, drain step).
   * - R3-2
     - The stage-1 tail sat at 45 to 156 mV, and with ref 50 to 100 mV low
       the common mode missed its row or limit-cycled.
     - serious
     - Pair twice as wide (52 um) with its body on the tail in an isolated
       p-well, tail and master twice as wide at the same current.
     - Own rows cm_held_ref_low and cm_held_ref_high at every corner. Run:
       -2.07 to 5.52 mV over the corners; no limit cycle. make crossings: -2.7 to 5.1 mV at nine crossings.
   * - R3-3
     - With a 0.4 V differential input the sampled common mode at ss_cold
       spread by 8.4 mV at one sigma and missed 15 mV in 11 of 40 samples.
     - serious
     - The mechanism was the switched capacitor, left short of ref less
       vbias by 11 to 37 mV at the end of phase 1 because the ref gates were
       nearly off at mid-rail (failure notes 15 and 16). Ref gates 12/24 um,
       output- and ref-side gates on delayed phases.
     - cm_held_diff_input with 10 samples at every corner. Run: on the
       first drawn core it missed at ss_cold sample 5 (20.1 mV). With the
       halves of the core mirrored and the clock coupling of the detector
       plates balanced (failure note 23, three attempts) it reads -9.0 to
       +4.1 mV over the samples of every corner (signoff run of commit
       af7b2bc). ``make cm-mismatch``: 100 samples at tt give -12.18 mV at worst and 40
       at ss_cold +11.89 mV (commit af7b2bc, sweeps/cm_mismatch.txt).
   * - R3-4
     - The startup bench's low case never reached the latch state.
     - serious
     - Bench NMOS pull-downs hold outp and outn near 0 V with en high, and
       the case is timed from their release.
     - startup at every corner. Run: outputs held at 15 to 54 mV before release, final -2.3 to -0.2 mV from ref, settled in at most 2.8 us (ss_cold).
   * - R3-5
     - With en low and the clocks running the macro drew 202 uA.
     - serious
     - ctrl and vbias held at vss while en is low, the detector's phases
       gated by en with p1 closed and p2 open.
     - Own rows idle_supply (tt), idle_supply_corners (stretch) and
       idle_ref. Run: 0.0083 uA at tt, 0.42 uA at fs_hot, no figure at ss_cold (bench settling check at 3.6 nA); ref current at most 0.0002 uA.
   * - R3-6
     - The .ac benches used 200 ohm resistors for the load's switches.
     - moderate
     - pk_load itself, held in each phase by DC levels, with 1e12 H
       closures for the summing nodes and ctrl, checked after the run.
     - openloop, stability, cmloop and noise print in_cm_mv, out_cm_mv and
       out_diff_mv. Run: out_cm_mv and in_cm_mv 0.4 to 1.0 mV at every corner, out_diff_mv under 1e-10 mV.
   * - R3-7
     - THD at ss_cold was -66.6 dB, with 70 MHz of unity-gain frequency.
     - moderate
     - The wider pair raises gm1 at the same tail current.
     - thd at every corner, ``make settle`` at ss_cold and fs_cold. Run:
       -76 dB or better at ss_cold and -70.0 dB at fs_hot (worst), -94.2 dB at tt; ugf 109.8 MHz at ss_cold.
   * - R3-8
     - cm_held was judged on the period average alone.
     - moderate
     - error_mv is the worse of the period average and the sampled mean.
     - cm_held. Run: worst -5.6 mV (tt, sample 9), sigma 1.7 to 2.3 mV a corner on 10 samples.
   * - R3-9
     - The test load's 0.9 V body source carried +0.7 and -1.7 mA peaks.
     - moderate
     - The peaks are displacement current through the switches' gate-to-body
       capacitance at the p1 and p1e edges (about 0.33 pC an edge, 3 nA
       average). With en low the outputs parked at vdd forward-biased the
       reset switches' PMOS junctions by 0.8 V (114 uA at tt), so those
       bodies have their own port, held at vdd in the benches with en low.
     - cmhold at tt with the body currents saved (run outside CI); idle at
       every corner. Run: idle_supply 0.0083 uA at tt with the bodies at vdd, against 114 uA with them at 0.9 V.
   * - R3-10
     - At fs_hot the common-mode loop had -80 and -70 degrees of margin and
       oscillated by 318 mV.
     - serious
     - Tail in saturation, legs at their design current so that the sinks
       stay saturated, loop gain 19.6 dB at tt (failure note 13).
     - cmloop at every corner, and at the crossings in ``make crossings``.
       Run: 65.1 degrees (fs_hot, phase 1) at worst over the corners, 61.4 degrees at ss, -40 C with passives low among the crossings.
   * - R3-11
     - thd_swing read 1.594 V and 1.597 V at two fast crossings.
     - moderate
     - Input amplitude 0.2055 V a side.
     - thd_swing at every corner. Run: 1.614 V at worst (ff_cold); 1.611 V and above at the crossings (schematic run of the bench change).
   * - R3-12
     - cmloop rebuilt the macro from leaf blocks, so it could never see the
       drawn core.
     - moderate
     - pk_core brings out the stage-2 drains (drvp, drvn) and ctrl, pk_top
       joins them, and every bench instantiates pk_core or pk_top.
     - The status column of spec/table.md reads extracted for cm_pm_phase1
       and cm_pm_phase2. Run: cmloop simulates the extracted pk_core (netlists/pk_core.spice of the run). signoff calls the row schematic, because pk_iref and pk_bias are not drawn.

5. Review of the revised plan
=============================

The findings on the revised plan are listed in the following table, with
the same run as section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R4-1
     - A tail rule of saturation plus 50 mV would move the pair to gm/ID 33
       and cost about 15 dB of THD at the cold corners.
     - serious
     - The tail is only kept in saturation at a 0.85 V input. The wider pair
       raises gm1 and the unity-gain frequency at the same tail current, so
       the settling gains more than the linear range loses.
     - thd at every corner. Run: -70.0 dB at worst (fs_hot), -76 dB at ss_cold.
   * - R4-2
     - (withdrawn by measurement) Larger replica devices would load the
       stage-1 outputs.
     - serious
     - No area rule. The replica is half a leg, drawn as single fingers
       like the extracted core (failure note 18).
     - stability at every corner, cm_held with 10 samples. Run: diff_pm_sample 76.3 degrees at worst; cm_held sigma 1.7 to 2.3 mV.
   * - R4-3
     - The bias amplifier's tail has no room for a cascode.
     - moderate
     - A single 15 um tail.
     - replica_pm at every corner. Run: 82.9 degrees at worst (fs_hot).
   * - R4-4
     - With en low and the clocks running the detector would pump about
       4.5 uA from vdd into ref.
     - moderate
     - Phases gated by en. The output-side PMOS gates are 14/0.25 um, since
       at 0.15 um they leaked 76 nA each from the parked outputs into ref
       at fs_hot.
     - idle_ref at every corner. Run: at most 0.0002 uA at every corner.
   * - R4-5
     - In the amplify-phase .ac benches the summing nodes had no DC path.
     - moderate
     - Each summing node tied to the output that resets it through 1e12 H,
       and each bench stops when a closure carries voltage.
     - The .ac benches print in_cm_mv and out_diff_mv. Run: in_cm_mv equal to out_cm_mv within 0.001 mV at every corner.
   * - R4-6
     - vbias climbs from vss through a slower, cascoded replica loop.
     - moderate
     - The replica loop keeps its 1 pF capacitor, with 83 degrees of margin.
     - cm_settle at every corner. Run: at most 2.8 us (ss_cold).

6. Runs at the typical corner of the first cut
==============================================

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

7. Review of the model and the logic
====================================

The model, pk_ctrl and its flow were run beyond their rows: the model at
every corner and against input frequency with transistor spot checks,
pk_ctrl with bad serial sequences and at both library corners of the flow,
and the mirrored core with the THD signal present. The findings are listed
in the following table. ``make model-corners`` and ``make model-sweeps``
write sweeps/model_corners.txt, sweeps/model_thd_swing.txt and
sweeps/model_thd_frequency.txt, each naming the commit it ran on.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R7-1
     - The clock of the swing sweep decides what the fit calls static. On
       the 10 MHz clock with three levels the settling error at ss_cold was
       fitted as compression. On a 250 ns clock the fit left out the
       common-mode kick of each amplify step, and the model held 3 dB more
       HD3 than the transistors at tt (delta +2.94 dB on the mirrored core,
       0.06 dB inside the row).
     - serious
     - The sweep runs on the 10 MHz bench clock with 15 levels and is read
       at the sampling instants (failure notes 30 and 33).
     - model_agreement at tt in CI, the model bench at every corner.
       Run: ``make model-corners`` at commit f598c8c: -1.1 dB at tt, 0.0 at
       ss_hot, -3.9 at ss_cold, +2.1 at ff_cold and +0.2 at fs_hot.
   * - R7-2
     - At ss_hot a cubic static transfer put three times the measured
       nonlinear error at 0.8 V (delta +6.9 dB).
     - moderate
     - Fifth and seventh powers in the static transfer (failure note 32).
     - model at ss_hot. Run: 0.0 dB (``make model-corners`` at commit f598c8c).
   * - R7-3
     - At ss_cold the transistors' THD has memory that the model does not
       have. With a 0.4 V DC input the 10 MHz reading is within 0.1 mV of
       the settled one, and with the bench's 1 kohm source replaced by an
       ideal source the transistors still give -74.6 dB (HD3 -76, HD5 -82,
       HD7 -88.5 dBc), so the distortion needs a moving signal. Both runs
       are on the core of commit 017ef28. It follows the output common mode of R7-8.
     - moderate
     - None in this release. The model's common mode does not act on its
       differential path.
     - model at ss_cold. Run: -3.9 dB (``make model-corners`` at commit f598c8c),
       transistors -74.0 dB, model -77.9 dB. Open.
   * - R7-4
     - The model's THD is flat against input frequency, because it holds
       an ideal sample, while the transistors' THD rises with frequency.
       At 4.77 MHz with an ideal source in place of the bench's 1 kohm the
       transistors gave -80.5 dB against -73.7 dB (tt, core of commit
       017ef28), so the source and sampling network carry about 7 dB of
       it.
     - moderate
     - None in this release. The frequency record is printed with the
       transistor spot checks beside it, and the datasheet says that the
       model covers the OTA and not the sampling network.
     - ``make model-sweeps``. Run: at commit f598c8c the transistors give -94.9, -81.7, -77.6 and
       -75.1 dB at 0.23, 1.64, 3.20 and 4.77 MHz against a flat -96.5 dB
       for the model. Open.
   * - R7-5
     - Hold slack at the fast library corner was 0.067 ns with the 5 %
       derate.
     - moderate
     - The flow repairs hold to 0.3 ns.
     - flow. Run: 0.32 ns at the fast corner and 1.31 ns at the slow corner
       (signoff run of commit af7b2bc).
   * - R7-6
     - A frame cut short, a long frame, a strobe with no data, sclk stopped
       between frames and rst_n in mid-load could each leave a wrong
       configuration.
     - serious
     - A frame loads only with exactly eight bits counted, on the first
       sclk edge with sen low. rst_n clears the count and the shift
       register.
     - logic. Run: 264 checks and 0 failures, the count compare slip of
       tests/faults caught (signoff run of commit af7b2bc).
   * - R7-7
     - A reset held low from time zero gives the register no edge in
       simulation, so the reset test would see unknown outputs that
       silicon would not have.
     - moderate
     - The reset test drives rst_n unknown first and asserts it at 1 ns,
       with every other input unknown.
     - logic (reset test). Run: 0 unknown outputs (signoff run of commit af7b2bc).
   * - R7-8
     - With the THD signal present the output common mode at the sampling
       instants moves with the signal. At ss_cold it spans 0.896 to
       0.935 V (mean +8.8 mV from ref, second harmonic 15.5 mV), so with a
       full-scale signal the held common mode leaves the 15 mV of its row
       by up to 20 mV. At tt it spans 0.893 to 0.895 V. Before the core
       was mirrored a 5 to 8.5 mV part at the signal frequency came on
       top, from the unequal halves.
     - serious
     - None in this release. Each amplify step kicks the output common
       mode up by about 45 mV at ss_cold, because the rising output slews
       faster than the falling one, and the kick has not decayed by the
       sampling instant. A faster common-mode recovery within the amplify
       phase, for example a stronger falling slew, is needed.
     - The thd decks of the model bench's tt and ss_cold runs at commit
       f598c8c, rerun by hand with the output common mode written at each
       sample. Open, for the next revision.
   * - R7-9
     - Mirroring the halves of the core moved the held common mode by -4
       to -6 mV at every corner. Over ten samples its mean is -5.6 to
       -7.4 mV with a sigma of 2.1 to 2.6 mV, so at tt three sigma reach
       -13.9 mV against the 15 mV row.
     - serious
     - None in this release. The shift came with attempt 3 of failure
       note 23, which moved the plate tracks to balance their wiring
       coupling to the clocks (ss_cold nominal +4.4 mV before, -3.3 mV
       after). The likely cause, not isolated, is the switches' own
       charge, unequal between their PMOS and NMOS halves, which the
       wiring no longer offsets.
     - cm_held with 10 samples at every corner, ``make cm-mismatch``.
       Run: ``make cm-mismatch`` on commit af7b2bc: at tt the 100
       samples give a mean of -7.58 mV, a sigma of 2.41 mV and a worst of
       -14.03 mV (sample 86), within 1 mV of the row. Open, for the next revision.

8. Review of the complete build
===============================

The complete build of commit bb7d734 was run beyond its rows on the
extracted core: the common mode at the sampling instants with the THD
signal present, every bench at the codes that the trim procedure picks,
the corner crossings, and the netlists, benches and layout script read
through. Findings R8-1 to R8-9 came from that run. R9-2 and R9-5 came from
the reading of the revised plan that followed it. Unless a row says
otherwise, the figures come from the sign-off run of commit 2259444
(``.ci/run`` on a clean clone) on the extracted core with pk_iref and
pk_bias as schematics, at code 18.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R8-1
     - With the THD signal present at ss_cold the output common mode at the
       sampling instants reached +34.7 mV from ref, in bursts around the
       signal's zero crossings. The crossings sf, -40 C and ss, -40 C with
       passives low missed as well (+20.0 and +26.0 mV).
     - serious
     - The detector's output-side gates are 9/0.15 um NMOS and
       28/0.18 um PMOS, each PMOS in an n-well of its own tied to its
       output, so that the plates follow the outputs through 0.9 to 1.1 V
       within the phase (failure note 36). Power is unchanged.
     - Own row cm_held_signal, every corner with 10 samples, and cmsignal
       in ``make crossings``. Run: cm_held_signal holds every sample within 7.75 mV
       (ss_cold, sample 3), with means of +0.43 to +2.09 mV, against
       +34.7 mV at ss_cold on bb7d734. ``make crossings`` at commit
       ad1e305 gives +2.5 to +5.1 mV at every crossing and trimmed code.
       The phase-1 margin of the common-mode loop at fs_hot fell from 63.3
       to 56.6 degrees with these changes. Closed.
   * - R8-2
     - The held common mode sat 6 to 8 mV below ref at every corner on the
       extracted core, so the worst of 100 samples at tt was -14.03 mV.
     - serious
     - The plate tracks are shielded from the clock tracks by vss, and
       the order of the clock tracks evens each plate's coupling to q1b
       and q2 against q1 and q2b, now within 0.1 fF (failure note 35).
       The replica sink units are 2 % narrower than the legs', which
       takes out the +1.7 to +4.8 mV that the drawn core then held at
       every corner.
     - cm_held with 10 samples at every corner, ``make cm-mismatch``.
       Run: cm_held's means are -0.54 to +1.08 mV at every corner
       and its worst sample -8.40 mV (ss_cold, sample 9). The spread grew
       to a sigma of 3.3 to 3.7 mV from 2.1 to 2.6 mV, with the changes of
       R8-5 (failure note 42 gives the comparison on equal draws).
       ``make cm-mismatch`` on commit d0ef1fb: 100 samples at tt give a
       mean of +0.32 mV, a sigma of 2.95 mV and a worst of +6.93 mV, and
       40 at ss_cold a worst of -8.40 mV with no input and +6.69 mV with
       the 0.4 V input. Closed.
   * - R8-3
     - The kick rows read each kick for 30 ns from 16 ns into its phase,
       before the common-mode loop undershoots.
     - moderate
     - The kicks land 4 ns into each phase, and a post-script
       (scripts/cmstep.tcl) reads through the next phase change at three
       sampling instants and over three period averages (failure note 38).
     - cm_kick_phase1, cm_kick_phase2, and tests/test_cmstep.tcl on known
       second-order responses. Run: cm_kick_phase1 1.38 % (ff_cold), cm_kick_phase2 0.48 %
       (fs_hot), cm_ringing 0.10 % (ff_cold). Closed.
   * - R8-4
     - Every bench ran at code 18, which no trimmed part at a process
       corner has.
     - moderate
     - Every deck takes the code as a parameter, 18 by default.
       ``make crossings`` runs the lock corners at the codes that the trim
       bench picks (24 at ss, 9 at ff_cold and 7 at fs_hot).
     - sweeps/crossings.txt and section 10 of the datasheet. Run: ``make crossings`` at commit ad1e305 (70 minutes on 3 jobs)
       holds every row at every crossing and trimmed code but the stretch
       ripple row. Closed.
   * - R8-5, R9-2
     - pk_iref's ibias cascode kept 21.8 mV of room at fs_hot, code 18,
       and refstart read the saturation voltage from device names that a
       drawn pk_iref renumbers.
     - serious
     - A PMOS diode across pk_bias's R1 clamps ncas at the hot corners, R1
       is 18 um long, and pk_iref's output mirror is 30/5 um with
       17/0.35 um cascodes (failure notes 40 and 41). refstart estimates
       the room from node voltages at two codes.
     - Own row ibias_room, at least 150 mV at every lock corner, and
       ``make headroom``. Run: ibias_room 210.4 mV at fs_hot and 306 to 662 mV at the other
       corners, 154 mV at the crossing ss, 125 C with passives low (``make
       crossings`` at ad1e305). Closed. The stage-2 stack keeps 139 mV
       (cascode) and 52 mV (sinks) at the 0.5 V trough at fs_hot, and
       246 mV at the PMOS at 1.3 V at ss_hot (sweeps/headroom.txt, commit
       8f618e6).
   * - R8-6
     - THD has 7 dB of margin at ff, 125 C, 1.7 V with passives low, and
       DC gain is 45 to 57 dB.
     - moderate
     - None in this revision. The revision on gain, linearity and noise
       trades the spare unity-gain frequency for gain.
     - thd at every corner. Answered in section 9.
   * - R8-7
     - Input noise is 41.5 to 44.0 nV/rtHz against the 15 nV/rtHz stretch
       row.
     - stretch
     - None in this revision, as R8-6.
     - noise. Answered in section 9, and open in signoff/pending.
   * - R8-8
     - The clock ripple on the common mode is 19.7 to 40.5 mV against the
       2 mV stretch row.
     - stretch
     - None in this revision, as R8-6. The n-wells of R8-1 raised it.
     - cmhold. Run: 19.9 to 43.4 mV (ff_cold), against 19.7 to 40.5 mV on
       bb7d734. Answered in section 9, and open in signoff/pending.
   * - R8-9
     - signoff calls every row schematic, because pk_iref and pk_bias are
       not drawn.
     - moderate
     - None in this revision. The revision that draws pk_iref and pk_bias
       and assembles the macro answers it.
     - The status column of the sign-off table. Open.
   * - R9-5
     - CI had no time budget, and a with-signal row on the 14 us THD
       record with samples would have added about 18 minutes.
     - serious
     - cmsignal reads one signal period of 43 sampling instants from
       2.5 us (6.7 us of simulation), and CI is held within 60 minutes on
       8 cores.
     - Run: ``.ci/run`` on a clean clone of commit 068de3e, alone on
       8 cores with an empty HOME, took 39.5 minutes (spec 29 minutes,
       faults 10 minutes) and ended in SIGNOFF PASS for both
       configurations. Closed.

9. Review of the held common mode, and the revision on gain
===========================================================

The review of the macro with the common mode held while amplifying
(findings R10-1 to R10-6) and the reading of the two work orders drawn
from it (R11-1 to R11-5) are answered in the following table, with the
rows R8-6 to R8-8 of section 8. Unless a row says otherwise, the figures
come from the sign-off run of commit 7f2334b on a clean clone (``signoff run``, extracted
pk_core with pk_iref and pk_bias as schematics, code 18). The loop
figures at the nine crossings come from single ``signoff sim`` runs of
stability and cmloop on the extracted core of commits 90ba3a2 and
304fd31, which carry the same OTA.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R10-1, R11-4
     - The held common mode's sigma over ten samples grew to 3.3 to
       3.7 mV, and 2.95 mV over 100 samples at tt.
     - moderate
     - ``make mismatch-groups`` gives mismatch to one device group at a
       time on equal draws. On the design of commit 5d7c761 the replica
       PMOS set 68 % of the variance and the stage-2 PMOS 20 % (failure
       note 49). Two attempts with a whole-leg replica cost the
       common-mode loop 10.7 degrees and were withdrawn. The third is the
       revision itself: the replica PMOS and the stage-2 PMOS at 0.3 um,
       2.7 times their gate area.
     - cm_held with 10 samples: sigma 1.49 to 1.78 mV at every corner
       (sign-off run of 7f2334b). ``make cm-mismatch`` on commit 48947f7:
       100 samples at tt give a sigma of 2.23 mV (target 2.4 mV, 2.95 mV
       before), a mean of +2.08 mV and a worst of +6.55 mV, and 1.97 mV
       with the 0.4 V input. 40 samples at ss_cold give 2.08 mV with no
       input. Closed for the spread at tt. With the 0.4 V input at
       ss_cold, sample 29 of 40 holds +16.1 mV, beyond the
       specification's held common-mode row: open in signoff/pending
       (failure note 57).
   * - R10-2
     - cm_pm_phase1 was 56.6 degrees at fs_hot.
     - moderate
     - The pole of o1cm, behind the 250 kohm sense resistors, sits in
       the common-mode loop. With the longer stage-1 loads of this
       revision it took phase 1 to 30.6 degrees at fs_hot, and bypass
       capacitors of 130 fF from o1p and o1n to o1cm (8/8 um, failure
       note 43) take it to 83.8. The narrower output-switch PMOS of R8-8
       do not move it.
     - cm_pm_phase1 and cm_pm_phase2 at every corner. Run: cm_pm_phase1 83.8 degrees (fs_hot) and cm_pm_phase2 100.3 degrees (ss_cold) at worst, against 56.6 and 81.2.
       At the nine crossings on the extracted core phase 1 keeps at least
       82.5 degrees and phase 2 at least 91.8. Closed.
   * - R10-3
     - The reference starts in 2.37 us against the plan's 2 us.
     - moderate
     - None in this revision. The revision that draws pk_iref answers it.
       refstart's o1cm now comes from a copy of the stage-1 loads
       (failure note 47).
     - ref_startup. Run: 2.37 us at ss_cold, 1.05 us at fs_hot. Open, for that revision.
   * - R10-4
     - The replica was skewed by 2 % to cancel a +1.7 to +4.8 mV shift of
       the drawn core whose cause was not named.
     - moderate
     - The replica sink units are 5 um, as the legs'. On copies of the
       extraction at fs_hot (failure note 55) the detector's wiring moves
       the held common mode by +2.8 mV at the sampling instants and
       +1.1 mV over the period, ctrl's many small couplings together
       about +1.9 mV and no single one of them more than 0.1 mV, and the
       plate couplings less than 0.2 mV. The rest, +2.7 mV at the
       sampling instants, remains with every wiring capacitance of the
       detector removed.
     - cm_held's means at every corner. Run: the means over ten samples are +2.48 (tt), +2.77 (ss_hot),
       +1.16 (ss_cold), +2.79 (ff_cold) and +5.01 mV (fs_hot), within 3 mV
       at four corners. Open at fs_hot.
   * - R10-5
     - THD at ff, 125 C, 1.7 V with passives low was -65.6 dB.
     - moderate
     - The revision raised the DC gain by 12 to 20 dB, which left this
       figure at -65.8 dB (schematic, commit 90ba3a2). It is set by the
       test load. Its reset switches' PMOS bodies sit at 0.9 V, so the
       output peaks at 1.3 V forward-bias their drain junctions by 0.4 V,
       which at 125 C draws a current that is odd in the output. The same
       design with those bodies on vdd gives -80.5 dB there and -80.8 dB
       at fs_hot (thd, schematic, a copy of the bench). The bench is left
       as it is in this revision, since it is the measuring instrument of
       the locked rows, and a change of the test load is for the
       specification's owner to decide.
     - thd at every corner, and at the crossings (sweeps/crossings_thd.txt).
       Run: THD -70.8 dB at fs_hot at worst over the lock corners,
       and -64.7 dB at ff, 125 C, 1.7 V, passives low and -69.2 dB with
       passives high, every other crossing -79.4 dB or better (make
       crossings CROSSING_BENCHES=thd at 323c2ae, extracted). Open.
   * - R10-6
     - The model's second pole stood at ten times the unity-gain
       frequency at four corners.
     - moderate
     - The second pole is fitted by least squares from the open-loop
       phase at 2, 2.5 and 3 times the unity-gain frequency. The model
       also tracks its input through the sampling network's fitted delay
       (R7-4, failure note 53), and its common mode keeps the kicks of
       past amplify steps and moves the differential gain through them
       (R7-3).
     - ``make model-corners``. Run: ``make model-corners`` at 066b5c8 on the redrawn core: the
       THD delta is +1.2 dB at tt, within 0.4 dB at ss_hot, ss_cold and
       fs_hot, and +3.2 dB at ff_cold, where both figures lie beyond
       -100 dB. The second pole stands at 0.44 to 2.0 times the unity-gain
       frequency, no longer at ten times. Open at ff_cold.
   * - R11-1
     - The second-pole rule of the plan was already failed by the landed
       design, whose margins come from the nulling zero.
     - serious
     - The guard is the measured margins. ``make headroom`` prints Rz gm2
       with both outputs at ref: 3.16 at fs_hot, 2.68 at ss_hot and 2.34 at
       ss_cold (schematic, commit 323c2ae, sweeps/headroom.txt).
     - diff_pm_sample and diff_pm_amplify at every corner. Run: diff_pm_sample 64.9 degrees (fs_hot) and diff_pm_amplify 84.7 degrees (ff_cold) at worst.
       At the nine crossings the sample phase keeps at least 61.4 degrees
       (ss, -40 C, passives low) and the amplify phase at least 84.3.
       Closed.
   * - R11-2
     - The low-power mode would put the stage-2 sinks in triode.
     - serious
     - None in this revision. The revision that adds the mode answers it.
       The sinks now keep at least 63 mV at the 0.5 V trough in the full
       mode at fs_hot, ss_hot and ss_cold (sweeps/headroom.txt).
     - ``make headroom`` in both modes. Open, for that revision.
   * - R11-3
     - CI reached its 60-minute ceiling with no share for either work
       order.
     - moderate
     - cmhold reads after a 3.5 us lead instead of 5 us, from its own
       start-up at tt, ss_cold and fs_hot, which takes about 195 of
       cmhold's 780 us of simulated time. Model agreement at every corner
       stays a make target.
     - The clean-clone CI time. Run: ``.ci/run`` on a clean clone of 7f2334b passed in
       62.9 minutes (spec 48.1, faults 14.3), with other runs of this
       revision on three of the eight cores for its first 30 minutes and on
       six for its last 13, so the time that the revision adds was not
       measured alone. Open.
   * - R11-5
     - Sizing the pair for noise lowers the feedback factor, which a
       floor on the unity-gain frequency does not see.
     - moderate
     - openloop prints beta and beta times the unity-gain frequency. The
       pair was held to 96/0.55 um by the sample-phase margin, before the
       feedback factor bound (failure note 45).
     - openloop and stability at every corner and crossing. Run: beta 0.318 to 0.321 and beta times the unity-gain frequency 33.9 MHz at worst (ss_cold) in openloop, and the amplify-phase loop crosses at 31.1 MHz or more at the nine crossings.
       Closed.
   * - R8-6
     - THD had 7 dB of margin at a crossing, and DC gain was 45 to 57 dB.
     - moderate
     - The stage-1 loads and the stage-2 PMOS are 0.3 um long (were
       0.18) and the pair 96/0.55 um (was 52/0.3).
     - openloop and thd at every corner. Run: DC gain 65.3 to 69.4 dB at the five corners and at least 64.3 dB at the crossings (schematic), the unity-gain frequency 105.6 MHz at ss_cold and 99.2 MHz at sf, -40 C against the 90 MHz target, THD -70.8 dB at fs_hot at worst (-70.4 before). The THD at the hot crossings with passives low stays with R10-5. Closed.
   * - R8-7
     - Input noise was 41.5 to 44.0 nV/rtHz against 15.
     - stretch
     - Three attempts on the pair's area (failure note 46), held by the
       sample-phase margin. The noise bench prints the OTA's own noise and
       the shares of the pair, the loads and stage 2 from .noise. The
       row's figure is referred to the OTA's input through the noise gain
       of the amplify phase (3.12 at tt), not to the stage's input, and it
       equals the OTA's own figure within 0.1 %, since the test load's
       switches add under 0.2 % of the power.
     - noise. Run: 27.0 to 29.6 nV/rtHz (fs_hot), against 41.5 to 44.0. Open, in signoff/pending.
   * - R8-8
     - The clock ripple on the common mode was 19.7 to 40.5 mV against
       2 mV.
     - stretch
     - The ripple bench (benches/ripple.sp) splits the ripple. The
       detector's share was the gate charge that R8-1's n-wells put on the
       outputs, and the output-side PMOS are now 7/0.18 um (failure notes
       50 to 52). The test load's own share, 16 to 43 mV, arrives within
       0.3 ns of the start of the sample phase and no loop of the macro
       can hold it.
     - cmhold and the ripple bench. Run: 17.3 to 32.7 mV (ff_cold), against 19.9 to 43.4 mV. Open, in
       signoff/pending.
