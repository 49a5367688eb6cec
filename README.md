# phase-keeper

phase-keeper is a SKY130 hard macro for the switched-capacitor sample-and-hold
and gain stages of data converters. It is a fully differential two-stage Miller
OTA whose output common mode is held by switched-capacitor common-mode
feedback, biased from its own trimmed constant-gm reference. It runs from
1.7 V to 1.9 V over -40 C to 125 C and is built from nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po only.

The common-mode loop is ring-free by construction. The detector's bias vbias
comes from a replica of a whole second-stage leg, whose drain a small loop
holds at ref. The main legs therefore sit at ref when ctrl equals vbias, at
every corner and supply, and the switched-capacitor detector corrects only
mismatch. Every current copy is cascoded except the two tails whose pairs
sit at ref, and the OTA and detector core is drawn in Magic and signed off
on its extraction.

## 1. Block diagram

```
     trim[4:0] en ten             o1cm  ref             p1 p2 ref
         |      |  |                |    |                |  |  |
   +-----v------v--v----+  ibias  +-v----v--------+ vbias +v--v--v-----------+
   | pk_iref            |-------->| pk_bias       |------>| pk_cmfb          |
   | beta multiplier,   |  ncas   | cascode       |   |   | sensing and      |
   | en-gated start-up, |         | master, leg   |   |   | switched caps,   |
   | 5-bit trim         |         | replica, loop |   |   | en-gated phases  |
   +--+-----------------+         +--+------------+   |   +--+---------^-----+
      | itest            ntail ncas |                |  ctrl|         | outp outn
      v                 +------------v-------+ o1p o1n +-----v-------+ |
                        | pk_stage1          |-------->| pk_stage2   |-+--> outp outn
          inp inn ----->| NMOS pair, PMOS    |         | PMOS CS,    |
                        | loads, CM resistors|         | cascoded    |
                        |                    |         | split sinks,|
                        +---------+----------+         | Cc and Rz,  |
                                  |                    | parking,    |
                                  o1cm to pk_bias      | CM clamp    |
                                                       +-------------+
```

pk_top (spice/pk_top.spice) holds pk_iref, pk_bias and pk_core, and pk_core
(spice/pk_core.spice) holds pk_stage1, pk_stage2 and pk_cmfb. Both are
hand-written. pk_core brings out the stage-2 drains (drvp, drvn) apart from
the outputs and ctrl for the loop benches, and pk_top joins them. The leaf
blocks are xschem schematics in xschem/. pk_iref's schematic is generated
by scripts/make_pk_iref.tcl. pk_core is drawn as one Magic cell by
layout/pk_core.tcl (doc/pk_core_layout.png), so pk_core.spice carries no
wire loads. pk_top keeps estimated loads for its own nets.

## 2. Results

Every figure below comes from one run: `.ci/run` on a clean clone of
commit 44a6018, which ran `signoff run` on signoff/phase_keeper.toml over
the corners tt, ss_hot (1.7 V, 125 C), ss_cold (1.7 V, -40 C), ff_cold
(1.9 V, -40 C) and fs_hot (fs, 1.7 V, 125 C, passives low), and on
signoff/pk_core.toml. Every figure is simulated on the extracted pk_core
(capacitance only) with pk_iref and pk_bias as schematics, so signoff's
table calls the rows schematic, because two of the three cells are not
drawn. Each row gives the worst figure over the corners and mismatch
samples it is judged at, the bench that printed it and where.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_typical | at most -60 dB | -94.2 dB | thd | tt |
| thd | at most -60 dB | -70.0 dB | thd | fs_hot |
| ugf | at least 40 MHz | 109.8 MHz | openloop | ss_cold |
| ugf_extracted (pk_core.toml) | at least 40 MHz | 109.8 MHz | openloop | ss_cold |
| power | at most 2.8 mW | 2.23 mW | thd | tt |
| diff_pm_sample | at least 45 deg | 76.3 deg | stability | ss_cold |
| diff_pm_amplify | at least 60 deg | 91.0 deg | stability | tt |
| replica_pm | at least 60 deg | 82.9 deg | stability | fs_hot |
| cm_pm_phase1 | at least 45 deg | 65.1 deg | cmloop | fs_hot |
| cm_pm_phase2 | at least 45 deg | 78.1 deg | cmloop | ss_cold |
| cm_held | within 15 mV | -5.6 mV | cmhold | tt, sample 9 of 10 |
| cm_ringing | at most 5 % | 0.0005 % | cmstep | ss_hot |
| cm_settle | at most 10 us | 2.8 us | startup | ss_cold |
| iref_trimmed | within 4 % | 2.35 % | trim | tt, 27 C, 1.8 V, sample 5 of 10 |
| ref_startup | at most 5 us | 1.16 us | refstart | ss_cold |
| cm_ripple (stretch) | at most 2 mV | 41.3 mV, unmet | cmhold | fs_hot |
| input_noise (stretch) | at most 15 nV/rtHz | 43.9 nV/rtHz, unmet | noise | ss_hot |

The project's own rows, from the same run, are listed in the following
table. They check that a settled value is the right one, that the common
mode holds with a signal and with ref moved, that the macro is off with en
low, and the trim span.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_swing | at least 1.6 V | 1.614 V | thd | ff_cold |
| cm_start_final_ramp | within 15 mV | -2.51 mV | startup | tt |
| cm_start_final_low | within 15 mV | -2.27 mV | startup | tt |
| cm_held_diff_input | within 15 mV | 20.1 mV, unmet (pending) | cmhold | ss_cold, sample 5 of 10 |
| cm_held_ref_low | within 15 mV | -2.07 mV | cmhold | tt, ref 0.875 V |
| cm_held_ref_high | within 15 mV | 5.52 mV | cmhold | ss_cold, ref 0.925 V |
| cm_kick_phase1 | at most 5 % | 1.55 % | cmstep | fs_hot |
| cm_kick_phase2 | at most 5 % | 0.87 % | cmstep | fs_hot |
| trim_span_low | at most 0.65 | 0.608 | trim | ss_cold, 27 C, 1.8 V |
| trim_span_high | at least 1.45 | 1.639 | trim | ff_cold, 27 C, 1.8 V |
| idle_supply | at most 1 uA | 0.0083 uA | idle | tt |
| idle_supply_corners (stretch) | at most 1 uA | 0.42 uA at fs_hot; no figure at ss_cold | idle | every corner |
| idle_ref | within 0.1 uA | -0.0002 uA | idle | fs_hot |

The drawn core (signoff/pk_core.toml) has zero DRC errors in Magic and the
kit's KLayout deck, matches its schematic in LVS, and measures 25,047 um^2
with 1,971 fF of wiring capacitance. The planted faults are caught: the
swapped replica-amplifier inputs move cm_start_final_ramp to 604 mV at tt, and
the cross-wired pair finger fails LVS.

cm_held_diff_input misses at one mismatch sample at ss_cold and stands in
signoff/pending (doc/failure_notes.rst, note 23). The stretch row
idle_supply_corners printed no figure at ss_cold, where the idle bench's
settling check found the 3.6 nA supply current not yet steady. The model, pk_ctrl and its
flow are not built yet, so their rows (model_agreement, logic_bench,
logic_reset, the four slack rows and route_violations) have no figure and
stand in signoff/pending with the remaining planted faults.

## 3. Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. The
first netlists the schematics, draws the core and runs the main job, the
THD bench at the typical corner on the extracted core. The second runs the
project's own tests.

```
make sim BENCH=thd CORNER=tt
make test
```

Any bench runs at any corner the same way (`make sim BENCH=cmhold
CORNER=ss_cold`). The targets in the following table run outside CI, and
their results are recorded in sweeps/ and in the datasheet.

| target | what it runs |
|---|---|
| `make layout` | the Magic script, into build/layout, failing on any DRC error |
| `make layout-png` | doc/pk_core_layout.png from the drawn core |
| `make settle` | amplify-phase residue against step size at tt, ss_hot, ss_cold and fs_cold |
| `make vdd-sweep` | held common mode at 1.7, 1.8 and 1.9 V at tt |
| `make crossings` | each block's short benches at nine corner crossings, into sweeps/crossings.txt |
| `make cm-mismatch` | cmhold on 100 samples at tt and 40 at ss_cold, into sweeps/cm_mismatch.txt |
| `make plots` | the datasheet plots in doc/ from thd, cmstep and startup at tt |

`make plots` needs ImageMagick (`magick`), which no other target uses.

`.ci/run` builds everything, runs the tests and the whole sign-off of both
configurations, and prints signoff/pending.

The project needs ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6
with tcllib, GNU make, the sky130A PDK under `$PDK_ROOT` and `signoff`, the
sign-off command. `signoff run signoff/phase_keeper.toml` judges every row
of the specification at every corner, on the extracted core, and `signoff
run signoff/pk_core.toml` checks the drawn core (DRC, LVS, extraction and
its own row). The last line of each run is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending, the list of rows and parts not met or not built yet.

## 4. Tree

The folders are listed in the following table.

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | pk_core and pk_top |
| layout/ | Magic script of the drawn core |
| benches/ | one ngspice deck a bench, the test load and the bench sources |
| scripts/ | THD post-script, trim procedure and its command bench, generators, sweep and picture scripts |
| signoff/ | sign-off configuration, locked limits, pending list |
| sweeps/ | configuration of the make-target sweeps and their recorded results |
| tests/ | own tests, their cases, planted faults |
| doc/ | datasheet, design review table, failure notes, layout picture and plots |
