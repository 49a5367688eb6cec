=============================
phase-keeper failure notes
=============================

Each design failure met while bringing up the first cut is kept here with
its cause and fix. The runs named are ``signoff sim`` runs of the bench and
corner given, on the schematics of the day.

1. Bias block drew current with en low
======================================

refstart at tt printed 48 uA of supply current with en low. The vbias
clamp pulled vbias to ground while the replica drain, and with it the
amplifier's non-inverting gate, sat at vdd. The pair then conducted from
the diode-connected load through the reversed output device into the
clamp. A pull-up on the load gate only moved the path. A PMOS head switch
now opens the amplifier's supply while en is low, and refstart prints
0.0005 uA.

2. Reference start-up slowed by its output mirror
=================================================

With all 16 output units on the core's own gate node, about 6 pF, the time
from en to a settled reference was 2.57 us at ss_hot against a 2 us
design target. The output units now hang on their own PMOS diode, fed by a
10 uA NMOS copy of the core, and the figure is under 1.2 us at every
corner.

3. Test-load switches off at mid-rail
=====================================

With the bodies of the load's transmission gates at the rails, both
devices of a gate were nearly off at 0.9 V at ss_cold (24 kohm for a
10/20 um gate), and THD on an ideal stand-in OTA fell to -18 dB. The
bench-only load now biases the switch bodies at 0.9 V and its input and
reset switches are 80/160 um. The macro's own switches keep their bodies
at the rails.

4. Detector switches too slow at ss_cold
========================================

The detector's first transmission gates (0.84/1.68 um) measured 440 kohm
at 0.9 V at ss_cold, a 110 ns time constant with the 250 fF switched
capacitor against a 47 ns phase. They are now 1.5/3 um. Charge injection
is common to both sides and falls into the held-error budget.

5. Latched common mode caught by the start-up bench
===================================================

A first wiring of the startup bench tied the load's switch bodies to vdd.
The output common mode settled in 1.6 us to 1.002 V and stayed there. The
settling time alone would have passed. The bench prints a settling time
only when the final common mode is within 15 mV of ref, so the row failed
as intended. With the bodies at 0.9 V, the final common mode is 0.3 mV
from ref.

6. Step-response figures read clock ripple
==========================================

The first cmstep compared a run with the ref step and two common-mode kicks
against a quiet run. After the ref step the two runs had different ripple,
so the kick overshoot read 26 to 36 %. The kicks are now compared with a
run that has the same ref step, the ref step is judged on clock-period
averages, and each kick is read only up to the next clock edge, since
edge timing moves a little between runs. The kick overshoot then reads
under 0.2 % at tt.

7. Reference current rang in the start-up bench
===============================================

Trapezoidal integration left a period-two oscillation of about 1 % on the
reference current after the en toggle, so the settling time read 6.3 us.
The refstart bench uses gear integration and reads 0.79 us at tt.

8. Open ctrl node in the .ac benches
====================================

Closing ctrl at DC through 1 Tohm from a bench source did not hold it in
ngspice. Junction leakage of about 1 pA at 125 C moved ctrl by more than a
volt, and at tt the default gmin put the output common mode 297 mV low. The
.ac benches close ctrl through a 1e12 H inductor from the same source,
which is exact at DC and still opens the loop above 0.1 Hz.

9. Held common mode close to its limit over mismatch
====================================================

With a replica of one eighth of a leg, cmhold over 10 samples reached
13.2 mV at ss_hot and ss_cold against the 15 mV limit, always in the same
sample. Thirty samples at tt gave a sigma of 4.7 mV with a quarter-leg
replica. The error follows the current mismatch between the replica and
the main legs, so the replica is now half a leg (four of the eight units
on each side), which gave 3.4 mV over the same 30 samples for 100 uA more
supply current. Longer sinks (L = 1 um) gave 3.6 mV as well, but their
gate capacitance on ctrl cut the common-mode margin to 32 degrees.

10. Input pair above its gm/ID bound
====================================

An operating-point run at tt put the first-cut pair (16 um, L 0.3) at a
gm/ID of 13.8, above the 13 that keeps 0.15 V of linear input range. The
pair is now 13 um, which gives about 12.8 and a unity-gain frequency of
104 MHz at tt.

11. THD taken below 1.6 Vpp at ff_cold
======================================

With 0.2025 V a side at the input, thd at ff_cold printed a swing of
1.582 V, because the open-loop gain there (42.5 dB) leaves a 2 % gain
error. The new row thd_swing caught it. The input is now 0.205 V a side,
and the swing is 1.602 V at ff_cold.

12. Common mode moved by a differential input at ss_cold
========================================================

cmhold with a 0.4 V differential input printed a period-average common mode
24 mV high at ss_cold. Part of it was the detector's output-side gates,
whose on-resistance differs between the high and the low output, and part
was the slewing of each 0.8 V step, which the period average includes.
The output- and ref-side gates are now 4.5/9 um, and the row reads the
common mode at the sampling instants, where the next stage takes it. It
prints 10.2 mV at ss_cold.

13. Common-mode loop unstable at fs_hot
=======================================

The first cut's common-mode loop had -80 and -70 degrees of margin at
fs_hot. An operating-point run of cmloop there showed the stage-1 tail at
75 mV across it against a 129 mV saturation voltage, with an output
conductance of 2.8 mS, so the unity-gain reset fed the output common mode
back through the pair as a positive path. The cascoded sinks then sat at
82 mV against a 151 mV saturation voltage even at tt, because the
stage-1 loads were a quarter of the stage-2 PMOS and the legs carried
578 uA. The loop gain below 1 MHz was only 8.6 dB. The pair is now twice as
wide (52 um) with its body on the tail, the tail and its master are twice
as wide at the same current, the stage-1 loads are 60 um for about 400 uA
a leg, and the cascode gate sits 0.25 V above the master. The loop gain is
19.6 dB at tt and the margin 77 to 106 degrees over the five corners on the
schematic.

14. Tail current doubled with the tail
======================================

Widening the stage-1 tail alone, to lower its saturation voltage, doubled
its current to 850 uA at fs_hot, because the tail copies the master by
width. The master was widened by the same factor, and the bias
amplifier's tail with it.

15. Switched capacitor not recharged at mid-rail
================================================

With a 0.4 V differential input, cmhold at ss_cold still printed +11.1 mV
at the sampling instants. At the end of phase 1 the two switched
capacitors held -0.147 V and -0.195 V against ref less vbias, -0.158 V,
because the 4.5/9 um gates to ref were nearly off at 0.9 V. The charge
left on them followed the differential swing. The gates to ref are now
12/24 um, and the same case prints -0.8 mV.

16. Charge injection from the larger ref gates
==============================================

The larger ref gates injected their channel charge into the switched
capacitors when phase 1 ended, and the held common mode moved by +4 mV at
tt. The output- and ref-side gates now open on phases delayed by two
inverters, after the ctrl- and vbias-side gates have opened, so their
charge finds no path into the capacitors. The held error at tt went from
5.8 mV back to 0.15 mV.

17. Loop margin read at a false operating point
===============================================

cmloop's operating point fell back to a transient one at tt after the
bias change, where the 1e12 H closures act as open circuits. The output
common mode read 40 mV off ref and the margins were those of a wrong
circuit. Node hints mended one corner and broke another. The bench now
stops, with no margin printed, whenever the operating point is more than
5 mV from ref, and runs without hints, which converge at all five corners
with the present bias.

18. Multi-finger models against single extracted fingers
========================================================

On the extracted core the held common mode at fs_hot moved from -0.5 mV to
+6.7 mV. Magic extracts every finger as a device of its own, while the
replica in pk_bias was a multi-finger device. A bench with one
device of 16 fingers against 16 single fingers gave 3 % less PMOS current
and 1.7 % more NMOS current at fs, 125 C, and within 0.6 % at tt. The
replica, its cascode and sink and the bias master are now written as single
fingers, and the extracted held error at fs_hot is -1.1 mV.

19. Trim span lost to the cascode gate resistor
===============================================

The first cascoded pk_iref sent the whole diode current through the
cascode-gate resistor. trim_span_high fell to 1.472 at ff_cold and one
fs_hot sample reached 1.447, because the core's copy device entered triode
at code 31. The copy is now split, and only half of it feeds the resistor.
The span at ff_cold is back to 1.496.

20. Isolated p-well split on extraction
=======================================

The input pair's p-well came apart from its tap ring in the extraction,
because the GDS that Magic writes carries p-well only near diffusion. Tap
stripes between the pair's units and a local-interconnect tie to the
dummies join it again, and LVS matches.

21. Trim span lost at sf with passives low
==========================================

``make crossings`` printed trim_span_high 1.386 at sf and 1.376 at ss, both
with passives low (27 C, 1.8 V). The 37.7 uA at code 31 left the core's
PMOS gate at 0.49 V, so its NMOS MN2 had 0.226 V across it against a
0.294 V saturation voltage, and both copies MN5 were in triode as well. The
core NMOS are now 2.7 um wide, and the trim units grew to keep code 0 low.
The span is 0.585 to 0.610 at code 0 and 1.577 to 1.659 at code 31 over
every corner and crossing at 27 C and 1.8 V. The untrimmed code-18 current
at fs_hot rises from 34.5 to 37.8 uA, because the core no longer runs in
triode there.

22. Planted fault hidden by the extraction
==========================================

The first planted circuit fault swapped the polarity of the ctrl clamp in
the pk_cmfb schematic. Once pk_core was drawn, the sign-off simulated its
extraction, which the schematic patch does not reach, and the start-up row
still passed under the fault. The planted circuit fault now swaps the
inputs of the replica amplifier in pk_bias, which stays a schematic, and
the start-up row reads 604 mV under it at tt.

23. Differential input moves the extracted common mode at ss_cold
=================================================================

On the extracted core, cmhold with a 0.4 V differential input read
+8.8 mV at ss_cold against -1.9 mV on the schematic, and one of ten
mismatch samples reached 20.1 mV. The extraction showed unequal wiring
capacitance between the two halves (ctrl to outn 29.6 fF against ctrl to
outp 24.5 fF, drvp to o1n 16.7 fF against drvn to o1p 11.0 fF). The
attempts below were measured with ``signoff sim`` of cmhold at ss_cold,
nominal and with ten samples, and with a full run of signoff/pk_core.toml
for DRC and LVS.

Attempt 1. The layout was mirrored about the centre line. The capacitors
of the right half have their straps on the left, mirrored nets share one
track height, two-track nets are joined at both ends, nets that serve both
halves have a lane on each side, and the clamps changed places. ctrl then
couples 33.7 fF to each output, and drvp to o1n equals drvn to o1p. The
nominal error was +4.3 mV (run a1_nom) and the worst sample +15.7 mV
(sample 6, run a1_mc), so the row still failed. DRC and LVS were clean
(run a1_core).

Attempt 2. Three differences were left in the extraction of attempt 1.
det ran beside drvp for 36 um and beside drvn for 14 um (8.1 fF against
4.0 fF). The shared stage 1 load had four drain diffusions on o1n and three
on o1p, so o1n carried 20.0 um^2 of drain against 17.1 um^2. The Miller straps made zp longer
than zn (40.4 fF against 35.7 fF to vss). det now has en and enb2 for
neighbours, the load drains sit on the odd columns, the right-hand Miller
capacitors are mirrored with channel 8 drawn as channel 7 mirrored, and
each track of a mirrored pair also covers the mirror image of its
partner's span. No wiring capacitance then differs between the halves by
more than 2.7 fF. The nominal error was +4.4 mV (a2_nom), nearly
unchanged, and the worst sample +12.2 mV (sample 9, a2_mc). The row
passed, and DRC and LVS were clean (a2_core).

Reruns of the nominal deck of a2_nom with parts of the extracted
capacitance removed placed the remaining shift. With no wiring capacitance
the error was -0.3 mV. Without the wiring from the clocks to bp and bn it
was +2.0 mV, and without that to ap and an +3.5 mV. The PMOS half of each
detector switch is twice as wide as its NMOS half, so the wiring coupled
each plate about twice as much to the inverse clock (bp to q1b 1.85 fF
against 0.94 fF to q1), and every clock edge left a net charge on the
plates.

Attempt 3. The plate tracks of channel 5 now lie just above q1 and q2,
low in the channel, so that their stubs from the NMOS row cross those two
clocks alone. Every other track of that channel spans the centre line
evenly. The coupling of each plate to the clocks then sums to within
0.5 fF of its coupling to the inverse clocks. The nominal error is
-3.3 mV (a3_nom) against -1.9 mV on the schematic, and the ten samples
read -5.7 to +4.1 mV (a3_mc), so the row passes with 9.3 mV to spare. DRC
and LVS are clean (a3_core), and this layout is the one kept.

24. Test load forward-biased by the parked outputs
==================================================

With en low the outputs park at vdd, and the test load's reset-switch PMOS
bodies on the 0.9 V well were forward-biased by 0.8 V, so the idle bench
read 114 uA at tt from the well source. Those bodies now have a port of
their own, held at vdd in the benches that run with en low, and the idle
current at tt is 0.008 uA. The clocked benches keep them on the 0.9 V
well, because the switches must conduct at mid-rail at ss, -40 C, 1.7 V.

25. Two macro copies in one .ac deck
====================================

The .ac benches with two or four macro copies, one for each clock phase,
often failed to find an operating point, and the transient fallback left
the 1e12 H closures open. Each bench now holds one macro in each phase in
turn, puts 1e15 ohm in series with a closure that sits across a closed
switch, and prints no figure unless every closure carries no voltage.

26. Trim law of the model wrapped at the upper codes
=====================================================

The macro model computed its reference current from the trim code with
the code taken as an unsigned 5-bit value in a signed expression, and
codes 19 to 31 wrapped to a negative step, which the model clamps to
0 uA. The logic bench caught it through the read-back of the model's
bias. The code is now converted with int'() before the arithmetic, and
the logic bench prints no failure.

27. DC sweep of the held stage too slow for the model bench
===========================================================

The first model bench swept the held amplify phase with .dc. Under the
kit's hsa behaviour each point needed gmin stepping and took about 5 s,
and the static curve it gave missed the end-of-phase error that the
clocked stage shows. The sweep now clocks the stage and reads the output
at the sampling instants, as the thd bench does.

28. Slew rate read at the feedthrough kick
==========================================

The model bench first took the slew rate as the steepest output slope of
an overdrive step and printed 1469 V/us at tt. That slope is the kick
coupled through the capacitors when p2 starts, 1 ns long. The slope is
now read between a quarter and two thirds of the step's final value,
where the output slews linearly, and reads 112.8 V/us at tt.

29. Previous level read as even-order compression
=================================================

With the output read at the first sampling instant after each level
change, positive and negative levels of equal size differed by 160 uV at
0.8 V. The cubic fit turned this into an even-order term, and the model's
THD at tt was -85.6 dB against -94.2 dB for the transistors (delta
+8.6 dB). The difference came from the amplify phase before the reading,
which ran at the previous level. Each level is now held for three periods
and read at the second instant, the asymmetry falls to 41 uV, and the
delta at tt is -1.3 dB.

30. Settling error fitted as static compression
===============================================

With the swing sweep on the 10 MHz clock, the readings at ss_cold held the
amplify phase's settling error, which the cubic fit took as static
compression (-2.9 % at 0.8 V), while the model's own poles and slew limit
added a settling error again. The sweep now runs on a 250 ns clock of its
own, where every amplify phase settles fully, so the fit holds the static
transfer alone. The model's settling comes from its poles and slew limit.

31. Common-mode decay biased by the settled error
=================================================

The first decay fit took ratios of the common-mode error at successive
sampling instants and gave 0.84 a refresh at tt. After a 50 mV step of ref
the loop settles 0.77 mV short of the step, so the ratios near the end
tended to 1. The fit now takes ratios of successive differences, which
gives 0.65 a refresh at tt, and the settled error sets the loop's gain
(0.985).

32. Cubic compression overstated at ss_hot
==========================================

At ss_hot the model's THD was -72.5 dB against -79.4 dB for the
transistors. The stage's static error there rises faster than a cube near
the top of the swing, because the output PMOS nears triode at 1.7 V and
125 C, and the cubic fit put three times the measured nonlinear error at
0.8 V. The static transfer now takes fifth and seventh powers as well, fitted
on 15 levels instead of 9, and the model's THD at ss_hot is -78.2 dB
(delta +1.3 dB), with +2.2 dB at tt.

33. Slow-clock transfer overstated HD3 at tt
============================================

On the mirrored core the model bench gave +2.94 dB at tt, against +3 dB
allowed. The transistors' THD had improved to -94.9 dB while the model,
fitted from the 250 ns clock of note 30, stayed at -91.9 dB with 3 dB more
HD3. The stage on the 10 MHz clock has less HD3 than its slowly settled
transfer, and its saturation reads 1.64 V against 1.57 V on the slow
clock, so the slow clock does not show the transfer that the THD signal
meets. The output common mode at the sampling instant still carries part
of the kick of each amplify step, and the differential gain moves with
it. The swing sweep now runs on the 10 MHz bench clock and is read at the
sampling instants. A 10 MHz sweep beside the other logs of the runs that
gave +2.94 dB refitted the deltas to -1.2 dB at tt, 0.0 dB at ss_hot and
-3.9 dB at ss_cold, against +2.9, +0.9 and -13.4 dB from the slow clock.

34. Idle current left unprinted at tt
=====================================

On the mirrored core the idle bench printed no supply current at tt,
because its average moved from 8.2 nA to 14.8 nA between the last two
microseconds, more than the settling check's 10 % and 1 nA. A 24 us run
of the same deck gave 11.5 to 13.6 nA and then 6.7 to 11.4 nA over 2 us
windows, so the average wanders by a few nA with the clock edges and
shows no trend. The floor of the check is now 10 nA, 1 % of the 1 uA row,
and the bench prints 0.0148 uA at tt and 0.0025 uA at ss_cold.

35. Held common mode shifted by clock wiring on the detector plates
===================================================================

On the mirrored core the held common mode sat 6 to 8 mV below ref at every
corner, against -0.3 mV at tt on the schematic. Each plate that ctrl and
vbias take in turn (bp, bn) keeps its charge while it floats, so a wiring
capacitance from a net that differs between the end of p1 and the end of
p2 moves charge into ctrl every cycle. For the clocks that charge is the
supply times the plate's coupling to q1b and q2 less its coupling to q1
and q2b. Attempt 3 of note 23 had balanced each clock against its inverse
instead, which left 1.27 fF on bp and 1.12 fF on bn, and the plate track
ran beside the q2 track along the whole channel. A vss track now separates
the plate tracks from the clocks, and the order of the clock tracks gives
the longer gate stubs to the pair that evens the sums. The extraction
leaves +0.02 fF on bp and -0.08 fF on bn, and the held common mode at tt
moved from -7.75 mV to -1.0 mV (cmhold at tt, code 18, commit 82241c8).

36. Common mode not held while amplifying at ss, -40 C
======================================================

With the THD signal present the output common mode at the sampling
instants reached +32.3 mV at ss_cold on the schematic, in bursts around
the signal's zero crossings. At the end of the amplify phase the plate of
the switched capacitor on an output between 0.95 and 1.1 V stayed up to
98 mV short of it. There the 4.5 um NMOS gate is cut off by its body, and
the 14/0.25 um PMOS gate is near threshold, so the charge sharing did not
finish within the phase. Gates of 9 um NMOS and 28/0.18 um PMOS brought
the schematic to -2.0 mV at ss_cold, but the drawn core, whose plates
carry about 117 fF of wiring each, still gave +8.0 mV there, with the
plates 20 mV short at the zero crossings. The same core with 42 um PMOS
gave +6.1 mV. With the PMOS bodies on their outputs instead of vdd it gave
+2.4 mV, because the threshold no longer rises by the body effect near
the top of the swing. Each output switch's PMOS now sits in an n-well of
its own, tied to its output, and the drawn core gives +3.5 mV at ss_cold.
These are cmsignal runs at ss_cold, code 18, on commit 9667b14, on two
copies of its extraction with the PMOS widened or their bodies moved, and
on commit 276ff49. The clock ripple at tt is 26.3 mV there against
19.3 mV on commit 82241c8. The wells put each PMOS's gate-to-body
capacitance on its output and are the likely cause, which was not
isolated.

37. Start-up inside the with-signal window
==========================================

With mismatch the cmsignal bench's operating point needed gmin stepping,
and the common mode settled only after about 2 us. Read from 1.3 us, a
sample gave +8.6 mV against +5.6 mV settled, so the bench reads its
signal period from 2.5 us.

38. Kick rows read before the undershoot
========================================

cm_kick_phase1 and cm_kick_phase2 read each kick from its landing, 16 ns
into its phase, to 29 or 30 ns later. That is before the common-mode loop
undershoots, 30 to 50 ns after a step, so they printed 0 % at tt and
ss_cold. The kicks now land 4 ns into each phase, and a post-script reads
the difference through the next phase change, at the next three sampling
instants and over the three clock periods after the landing, against the
level settled 0.7 us later.

39. cmstep stopped on a time step too small
===========================================

The kick source was a PWL with corners 4 ns into each phase. At tt,
ss_cold and fs_hot the two runs without the kick, where that PWL sits at
0 V, stopped at 5.55 us (the p1e edge) with a 2.5e-22 s step, and a
100 ohm series resistor did not help. The PWL's breakpoints fell out of
step with the clocks' breakpoints. The kick is now a behavioural source
with 0.2 ns tanh edges, which sets no breakpoints.

40. ibias cascode out of room at fs_hot
=======================================

pk_iref's ibias cascode kept 22 mV above saturation at fs, 125 C, code 18.
ncas was ntail plus the drop across R1 in pk_bias, and that drop grows
with the constant-gm current, 1.9 times typical with passives low. The
12/5 um output mirror also took 246 mV of saturation voltage. A PMOS diode
across R1 (M17, well on ncas) now limits the drop to about one threshold,
R1 is 18 um long, and the mirror is 30/5 um with 17/0.35 um cascodes and a
3 kohm RC. The room is 210 mV at fs_hot and at least 154 mV at every
corner and crossing run. A weak-inversion NMOS diode across R1 was tried
first and barely clamped, because the body effect at ntail lifts its
threshold, and an NMOS from ncas to the master's drain only rescaled R1.

41. Stage-2 stack at the output trough
======================================

At the 0.5 V output trough the stage-2 cascode kept 33 mV above saturation
at fs_hot and the sinks 18 mV at ss_cold, from the same ncas level, which
no single resistor places right at both corners. With the clamp and R1 of
note 40 the cascode keeps 139 mV and the sinks 52 mV at fs_hot
(sweeps/headroom.txt at 8f618e6, which holds fs_hot and ss_hot only). An
earlier version of this note gave the 52 mV to ss_cold. ss_cold was first
recorded on commit 5d7c761, with 49.3 mV (headroom bench with the tail and
Rz gm2 prints of note 48, schematic), and note 48 mends it.

42. Mismatch draws moved by a new device
========================================

Adding M17 in the middle of pk_bias's netlist shifted the mismatch draws
of every device after it, so sample k no longer matched its earlier draw
and the spreads before and after could not be compared. New devices go at
the end of the schematic. On equal draws the held common mode's sigma over
ten samples at tt then rose from 2.18 to 3.12 mV with the changes of note
40, and its cause within those changes was not isolated.

43. Common-mode loop margin lost to the o1cm pole
=================================================

With the stage-1 loads lengthened from 0.18 to 0.35 um for gain, the
phase-1 margin of the common-mode loop at fs_hot fell from 66.8 to
30.6 degrees on the schematic (cmloop, --schematic, the sizes of commit
90ba3a2 with the old bypass). The loads' gates, now about three times the area, sit on
o1cm behind the two 250 kohm sense resistors, and that pole had moved down
to the loop's crossover. The bypass capacitors from o1p and o1n to o1cm
went from 5/5 um to 8/8 um (about 130 fF). The margin is 88.8 degrees at
fs_hot on the schematic and 82.5 degrees on the extracted core (commit
90ba3a2). Phase 1 keeps at least 82.5 degrees and phase 2 at least 91.8
degrees at every lock corner and at the nine crossings.

44. Loop benches lost their operating point
===========================================

After the stage-1 loads were lengthened, stability at tt and cmloop at
ff_cold printed no figure: no hint for ctrl and vbias gave an operating
point that held its closures. o1cm now sits about 1.0 V under the supply,
and the benches' nodeset put it 0.9 V under, a first guess 0.13 V off.
The nodeset of o1cm is now vdd - 1.03 V in the .ac benches and the
headroom bench, and both runs give their figures.

45. Sample-phase margin with a larger pair
==========================================

A 140/0.8 um pair, for input noise, took the sample-phase margin to 49.9
to 56.4 degrees at fs_hot and at the cold crossings with passives low
(stability, --schematic). A longer nulling resistor (2.0 against 1.3 um)
raised the sample-phase unity-gain frequency and gave 49.9 degrees at
fs_hot, and a shorter one (1.0 um) 54.8 degrees at ss, -40 C with passives
low. What did help was a smaller second-stage gate: stage-2 PMOS and
stage-1 loads at 0.3 rather than 0.35 um long, a 96/0.55 um pair, a 3 %
larger Miller capacitor and a 130 fF rather than 160 fF o1cm bypass. The
sample-phase margin is then at least 61.4 degrees at every lock corner and
at the nine crossings on the extracted core, and the amplify-phase loop
crosses at 31.1 MHz or more (stability, commits 90ba3a2 and 304fd31).

46. Input noise, three attempts
===============================

The input pair makes 94 to 96 % of the noise at 100 kHz, nearly all of it
flicker noise, the loads 4 to 6 %, stage 2 and the test load under 0.2 %
(noise at tt, device contributions from .noise). Each attempt below kept
the loads and stage 2 of the final design:

- Attempt 1, pair 87/0.5 um (44 um^2): 29.5 nV/rtHz, sample-phase margin
  61.2 degrees at worst (schematic).
- Attempt 2, pair 140/0.8 um (112 um^2): 22.2 nV/rtHz, but the
  sample-phase margin fell to 49.9 degrees at fs_hot (note 45).
- Attempt 3, pair 112/0.65 um (73 um^2): 24.9 nV/rtHz, sample-phase margin
  57.3 degrees at ss, -40 C with passives low.

The design keeps a 96/0.55 um pair (53 um^2): 27.9 nV/rtHz at tt on the
extracted core, with 27.0 nV/rtHz from the pair and 7.0 nV/rtHz from the
loads. The row's 15 nV/rtHz needs about 3.4 times the pair's area, which
at the same gm/ID adds about 0.6 pF to each summing node, takes beta from
0.32 to about 0.27 and the sample-phase margin well under 45 degrees.

47. Reference start-up read on a wrong o1cm
===========================================

refstart at ss_cold printed a start-up of 9.9 us after the stage-2 PMOS
and the replica's PMOS moved to 0.3 um. The bench held o1cm at a fixed
0.9 V under the supply, which left the longer replica PMOS nearly off, so
the replica loop drove vbias to 0.47 V and the reference crept. o1cm now
comes from a diode-connected copy of both stage-1 loads fed 13.3 times
the reference current, as the tail is, and the start-up is 2.37 us at
ss_cold and 1.05 us at fs_hot (refstart, extracted core, commit 304fd31).

48. Stage-2 sinks at the output trough at ss, -40 C
===================================================

With the new stage-2 sizes the sinks kept 45.7 mV above saturation at the
0.5 V trough at ss_cold (49.3 mV on commit 5d7c761), under the 50 mV of
the design. The clamp of note 40 does not conduct at ss_cold, so a longer
R1 raises ncas there while the hot corners stay near the clamp, and R1 in
pk_bias went from 18 to 20 um. The sinks keep 66.8 mV
at ss_cold and 63.3 mV at fs_hot, the cascodes at least 129.5 mV, the PMOS
at least 221.0 mV at the 1.3 V peak and the tail at least 101.2 mV
(``make headroom`` at commit 323c2ae, sweeps/headroom.txt).

49. Held common-mode spread set by the replica PMOS
===================================================

Mismatch was given to one device group at a time by setting the kit's
mismatch scale (mult) of every device outside the group to 1e12, which
keeps every draw in place (``make mismatch-groups``). On cmhold's first run
at tt on the schematics of commit 5d7c761, ten samples, the replica PMOS of
pk_bias (8 x 10/0.18 um) set 68 % of the variance of the sampled common
mode, the stage-2 PMOS 20 %, the replica sink units 13 %, the ctrl sinks
8 % and every other group under 2 %. The group deviations of each sample
added up to its all-device deviation within 0.05 mV. On the same seeds the
drawn core spreads more than the schematics (2.8 against 2.0 mV), while a
2 % step of the replica current moves both by 2.2 to 2.3 mV, so most of
that difference lies in the drawn core's own devices.

- Attempt 1, a replica of a whole leg: sigma fell from 2.04 to 1.70 mV on
  30 equal draws, but its larger gm from o1cm took the common-mode loop's
  phase-1 margin at fs_hot from 56.6 to 45.9 degrees (extracted core).
  Withdrawn.
- Attempt 2, the same with a doubled replica-loop capacitor: 46.0 degrees.
  Withdrawn.
- Attempt 3, the replica PMOS (8 x 16/0.3 um) and the stage-2 PMOS
  (256/0.3 um) with 2.7 times their gate area, the sizes of note 45: on
  equal draws at tt on the schematics the sampled common mode's sigma fell
  from 1.72 to 1.35 mV over thirty samples, and the two enlarged groups to
  0.67 times their former sigma. The replica PMOS still sets 52 % of the
  variance, ahead of the unchanged replica sink units (24 %), the stage-2
  PMOS (15 %) and the ctrl sinks (15 %) (``make mismatch-groups`` deck at
  5d7c761 and debb59d). @ATTEMPT3@

50. Clock ripple, attempt 1: dummy gates on the detector outputs
================================================================

The ripple bench (benches/ripple.sp) holds the test load or the detector
in one phase while the other is clocked. On the extracted core of commit
5d7c761 the detector alone gave 17.7 to 20.8 mV at tt and 19.9 to 23.7 mV
at ff_cold, and the load alone 16.2 to 16.7 and 32.0 to 33.4 mV, against
26.8 and 43.4 mV with both clocked. On the schematic at tt the detector's
share was 18.7 mV with the output switches' n-wells on the outputs and
2.5 mV with them on vdd, since each 28/0.18 um gate swings 1.8 V against a
body that is the output. A PMOS of the same size on each output, gate on
q2d and the other terminals on the output, was to return the opposite
charge, but q2d moves about 0.3 ns after q2db and the outputs take the two
charges one after the other. The ripple fell only from 28.5 to 26.3 mV
(ripple bench at tt, schematic, dummies added to pk_cmfb's netlist).

51. Clock ripple, attempt 2: output-switch wells on vdd
=======================================================

With the output switches' n-wells back on vdd and their PMOS widened to
42/0.18 um, the detector's share fell to 7.0 to 7.8 mV at tt and the
ripple to 19.3 mV at tt and 34.9 mV at ff_cold, but the common mode with
the THD signal at ss_cold rose from +1.7 to +5.4 mV, most of what note 36
had gained (ripple and cmsignal benches on a copy of the extraction of
commit 3a9c4f1). Not kept.

52. Clock ripple, attempt 3: a narrower output-switch PMOS
==========================================================

With their wells on the outputs the output switches' PMOS no longer meet
the body effect, so they need far less than the 28 um chosen against a
well on vdd. At 14, 7 and 3.5 um, on copies of the extraction, the common
mode with the THD signal at ss_cold stays within +1.6 to +2.2 mV against
+1.7 mV, and the detector's share at tt falls to 11.1 to 13.0, 7.2 to 8.1
and 5.5 to 6.0 mV. The PMOS is now 7/0.18 um. What is left is the test
load's own switching. Its peak comes within 0.3 ns of the start of the
sample phase, when the bottom plates of Cs, 32 mV under the input at
ff_cold, overshoot as the input switches close. The step reaches the
outputs through Cs and the closing reset switches, +21.8 mV at ff_cold,
and no loop of the macro acts within that time (ripple bench at tt,
ff_cold and fs_hot, extracted, commit f248088).

53. Model THD at ss_cold set by the sampling network
====================================================

The model bench of commit 5d7c761, refitted on the runs of the redrawn
core at ss_cold, gave -87.7 dB against -77.5 dB for the transistors. The
common-mode memory fitted in the same run holds 1.7 mV for a 0.8 V output,
and its coupling into the differential path moves the model's THD by only
0.03 dB. The gap was the sampling network. Its delay at ss_cold is 3.14 ns
at zero input, peaks at 3.20 ns near 0.1 V, where both switch devices are
weakest, and falls to 2.87 ns at 0.5 V, and the delay times the input's
slope is an odd error at the sampling instant. The model now tracks its
input through the fitted delay, and the difference at ss_cold is
-0.05 dB (``make model-corners`` at 0242392). A quartic over +/-0.45 V
missed the delay at 0 V by 59 ps, because it could not follow the peak at
0.1 V. An even polynomial to the eighth power over 0 to 0.5 V stays within
31 ps.

54. Model bench stopped before its first deck
=============================================

The model bench now runs its decks from a queue, each opened as a pipeline
so that its end raises a file event. Tcl refuses to read a pipeline whose
standard output is redirected, so the first run at ss_cold stopped before
its first deck. Each deck now runs through ``sh -c``, whose standard output
is the pipe.

55. Held common mode without the replica skew
=============================================

With the replica sink units back at the legs' 5 um, cmhold on the
extracted core of commit 304fd31 gave +2.59 (tt), +3.36 (ss_hot), +0.94
(ss_cold), +2.63 (ff_cold) and +5.38 mV (fs_hot) at the sampling instants,
and period averages of +0.88 to +2.07 mV. The cause was looked for on
copies of the fs_hot extraction, with cmhold's first run alone
(sampled and period average, against +5.49 and +1.30 mV as extracted):

- every wiring capacitance on the detector's nets and ctrl removed (184):
  +2.70 and +0.21 mV,
- those on ctrl alone (79): +3.54 and -0.17 mV, while ctrl's couplings
  to the clocks, to vbias, to the outputs and vss, to the plates and to sp
  and sn, each set removed alone, moved it by 0.1 mV or less,
- those on the four plates (33): +5.63 and +2.49 mV,
- the two stages' own wiring (252): +5.29 and +1.42 mV.

The common mode already sits at its sampled value 3 ns before the end of
the amplify phase (+5.58 mV), so the charge of the output switches as they
open is not the cause. ctrl's share is spread over many small couplings,
none of which the layout can drop alone. The +2.7 mV that remains with no
detector wiring is the circuit's own: the charge balance sets the common
mode at the end of p2, while the sinks answer ctrl's whole waveform over
the period.

The output-side PMOS of note 52, narrower, then moved the means over ten
samples to +2.48 (tt), +2.77 (ss_hot), +1.16 (ss_cold), +2.79 (ff_cold)
and +5.01 mV (fs_hot) (sign-off run of commit 7f2334b). Four corners lie
within 3 mV of ref. fs_hot, whose test load makes the largest ripple,
does not, and no skew was put back to hide it.

56. Model THD at ff_cold beyond 3 dB
====================================

On the redrawn core the model gives -103.0 dB at ff_cold against -106.2 dB
for the transistors, 3.2 dB apart, while tt, ss_hot, ss_cold and fs_hot
agree within 1.2 dB (``make model-corners`` at commit 066b5c8). Both
figures lie beyond -100 dB. The cause was not looked for in this
revision.

57. Held common mode with a DC input at ss, -40 C, two samples high
===================================================================

``make cm-mismatch`` on commit 48947f7 gave, at ss_cold with the 0.4 V
differential input, +14.8 mV on sample 26 and +16.1 mV on sample 29,
while the other 38 samples lie within -2.1 to +7.9 mV and the same two
samples hold +3.2 mV or less with no input. Sample 29's deck, run by hand
to 8.5 us, reads +16.2 to +16.4 mV in every window from 2.5 us on, so it
is a steady state and not the shorter lead of cmhold. Its ncas, sink
drains, ctrl, vbias and stage-1 nodes average within 15 mV of sample 1's
over the clock period. Sample 29 is beyond the 15 mV of the
specification's held common-mode row, which sets no input condition and
which CI's row cm_held_diff_input runs on ten samples, so the row is unmet
in that case. The cause was not found in this revision, and the case
stands in signoff/pending.
