=======================
phase-keeper datasheet
=======================

1. Description
==============

phase-keeper is a fully differential two-stage Miller OTA for the
switched-capacitor sample-and-hold and gain stages of data converters on
SKY130. An NMOS-input first stage with PMOS current-source loads drives a
PMOS common-source second stage with cascoded NMOS sinks, Miller
capacitors and nulling resistors. A switched-capacitor detector holds the
output common mode at ref, and a constant-gm reference with a 5-bit trim
biases the macro through cascoded mirrors. It uses nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po only. The OTA and detector core (pk_core) is
drawn, and every figure of section 5 comes from its extraction.

2. Operation
============

The detector places a 500 fF sensing capacitor from each output to ctrl.
On p1 a 250 fF switched capacitor is charged to ref less vbias, and on p2
it is placed across its sensing capacitor. In steady state ctrl therefore
sits at vbias plus the output common mode less ref. ctrl drives three
quarters of each second-stage sink and vbias the remaining quarter.

vbias comes from a replica of half of one second-stage leg: a PMOS
gated from the first stage's common-mode node o1cm over a cascode on ncas
and a sink. A five-transistor amplifier with a Miller capacitor across the
sink holds the replica's drain at ref. ncas comes from a self-biased
cascode master, whose resistor sets the sinks about 0.25 V above ground at
tt and tracks their saturation voltage over the corners. The main legs then balance with their
outputs at ref when ctrl equals vbias, and the detector only corrects
mismatch.

While en is low every current is off, the reference start-up branch draws
nothing, PMOS pull-ups park outp and outn at vdd, ctrl and vbias are held
at vss, and the detector holds p1 closed and p2 open, so no charge is
pumped into ref. When en rises, the
reference starts, and a clamp pulls the first-stage outputs down while both
outputs sit below about 0.5 V, so the output common mode cannot latch low.

The reference is a beta multiplier with K = 4 and a 5-bit trim resistor. A
set trim bit shorts its binary segment, so code 0 gives the lowest current
and code 31 the highest. The trim bench (``signoff sim`` runs on commit
788e50a at the lock corners and the crossings, 27 C and 1.8 V) gives 0.585
to 0.610 of the code-18 current at code 0 and 1.577 to 1.659 at code 31.
Code 18 is nominal, designed for 20 uA at tt,
27 C, 1.8 V. With ten high a 1:1
copy of the reference current is sourced into itest, which the tester holds
at 0.9 V. The trim procedure (scripts/trim.tcl) reads the untrimmed copy,
computes the code from the design's table of current against code, applies
it, measures again and steps once to the nearer code.

3. Pins
=======

The macro pins are listed in the following table.

=========== ====== ================ =========================================
pin         dir    level            function
=========== ====== ================ =========================================
vdd, vss    supply 1.7 to 1.9 V     one supply for all blocks
inp, inn    in     0.9 V CM         OTA inputs, the gain stage's summing nodes
outp, outn  out    0.9 V +/- 0.4 V  OTA outputs, 1.6 Vpp differential
ref         in     0.9 V            common mode to hold, capacitive load only
p1, p2      in     CMOS             10 MHz non-overlapping phases
en          in     CMOS             enable, low turns every current off
trim[4:0]   in     CMOS             reference trim code, 18 is nominal
ten         in     CMOS             connects the reference copy to itest
itest       out    forced 0.9 V     1:1 copy of the 20 uA reference current
=========== ====== ================ =========================================

outp rises with inp, so the feedback capacitors go from outp to inn and
from outn to inp.

4. Operating conditions
=======================

The conditions under which the figures of the results table hold are
listed in the following table.

==================== =======================================================
item                 value
==================== =======================================================
supply               1.7 to 1.9 V
temperature          -40 to 125 C
clock                10 MHz, 2.5 ns non-overlap, 0.3 ns edges
load                 gain-of-two stage, 2 pF sampling and 1 pF feedback a
                     side, 1 pF load a side
ref                  0.9 V behind 1 kohm
trim                 code 18 in every bench except trim
==================== =======================================================

5. Results
==========

The results are in the tables of the README, section 2, each with the run
that made it and whether it comes from the extracted core or a schematic.
pk_iref and pk_bias are schematics in every run, and pk_core is extracted
(capacitance only) with its matching.

6. Drawn core
=============

pk_core is drawn by layout/pk_core.tcl as one Magic cell of 100.5 by
249.3 um. From the bottom it holds the stage-2 sinks mirrored about the
centre line, the cascodes and detector NMOS, the PMOS row with the
interdigitated stage-1 loads, the input pair as dummy, M1, M2, M2, M1,
dummy in an isolated p-well tied to the tail, the detector rows, the
resistors and stage-1 capacitors, the Miller capacitors as a
common-centroid array of four units each, and the sensing and switched
capacitors between dummies. Every group sits in its own guard ring, and
every port is labelled on metal 3.

.. image:: pk_core_layout.png
   :width: 40%

The figures of the drawn core from the sign-off run of commit 44a6018 are
listed in the following table.

====================== =====================================================
item                   value
====================== =====================================================
area                   25,047 um^2
DRC                    zero errors in Magic and in the kit's KLayout deck
LVS                    match with the schematic of pk_core and its three leaves
wiring capacitance     1,971 fF (o1p and o1n about 235 fF each)
====================== =====================================================

7. Corner crossings
===================

``make crossings`` ran cmloop, openloop, stability, cmhold, startup, trim
and refstart once at each of nine crossings of the corners, on the
extracted core of commit 9bb0e9e. Every line printed is in sweeps/crossings.txt.
The crossings and the worst figures they printed are listed in the
following table. Every crossing runs at 1.7 V, except ff_cold_high at 1.9 V.
The common-mode and differential margins are the lower of the two phases,
and the trim figures are taken at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - passives
     - CM margin (deg)
     - UGF (MHz)
     - diff. margin (deg)
     - held (mV)
     - 0.4 V input (mV)
     - ref +/-25 mV (mV)
     - start-up (us)
     - code 31 ratio
     - reference start (us)
   * - sf, -40 C
     - high
     - 87.9
     - 99.4
     - 75.8
     - -2.7
     - 6.0
     - -2.7
     - 2.2
     - 1.647
     - 1.21
   * - sf, 125 C
     - low
     - 80.4
     - 260.9
     - 81.2
     - -1.2
     - 1.4
     - -1.2
     - 1.6
     - 1.577
     - 0.75
   * - fs, -40 C
     - high
     - 81.9
     - 106.2
     - 77.3
     - 0.6
     - 7.1
     - 3.3
     - 2.3
     - 1.653
     - 1.12
   * - fs, -40 C
     - low
     - 62.9
     - 203.6
     - 74.9
     - -0.4
     - -3.3
     - 2.6
     - 1.9
     - 1.638
     - 0.81
   * - ff, 125 C
     - low
     - 86.3
     - 268.1
     - 84.5
     - -1.3
     - 2.0
     - -1.3
     - 1.6
     - 1.639
     - 0.76
   * - ff, 125 C
     - high
     - 99.0
     - 120.8
     - 87.9
     - -1.5
     - 4.7
     - -1.5
     - 1.7
     - 1.650
     - 0.93
   * - ff, -40 C
     - high
     - 93.7
     - 107.5
     - 87.2
     - -1.2
     - 4.1
     - -1.4
     - 1.9
     - 1.650
     - 1.09
   * - ss, -40 C
     - low
     - 61.4
     - 209.5
     - 73.9
     - -0.8
     - -4.6
     - 5.1
     - 2.4
     - 1.581
     - 0.84
   * - ss, 125 C
     - low
     - 64.9
     - 274.6
     - 79.2
     - -1.6
     - 0.4
     - -1.5
     - 1.6
     - 1.581
     - 0.78

No row missed at any crossing except the stretch row for clock ripple. The
lowest common-mode margin, 61.4 degrees, is at ss, -40 C with passives low.

8. Mismatch
===========

The held common mode over the ten fixed-seed mismatch samples of the
sign-off run of commit 44a6018, on the extracted core, is listed in the
following table.

========= ============================== ==============================
corner    no input: mean, sigma (mV)     0.4 V input: mean, sigma (mV)
========= ============================== ==============================
tt        -2.49, 1.79                    3.25, 1.52
ss_hot    -1.90, 2.02                    5.31, 1.52
ss_cold   -0.58, 2.31                    10.37, 4.63
ff_cold   -1.16, 1.71                    1.08, 1.46
fs_hot    -0.98, 2.26                    1.01, 1.52
========= ============================== ==============================

The differential-input case at ss_cold misses its 15 mV row in one sample
(20.1 mV) and stands in signoff/pending. ``make cm-mismatch`` (100 samples
at tt, 40 at ss_cold) was started for this revision and not completed, so
no result of it is recorded.
