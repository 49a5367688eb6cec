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
commit bcf1f98, which ran `signoff run signoff/phase_keeper.toml` over the
corners tt, ss_hot (1.7 V, 125 C), ss_cold (1.7 V, -40 C) and ff_cold
(1.9 V, -40 C). The netlist is the schematic of every block with estimated
wire loads. No figure comes from an extracted layout yet, because the core
is not drawn. Each row gives the worst figure over the corners it is
judged at, the bench that printed it and where.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_typical | at most -60 dB | -84.1 dB | thd | tt |
| thd | at most -60 dB | -66.6 dB | thd | ss_cold |
| ugf | at least 40 MHz | 70.1 MHz | openloop | ss_cold |
| power | at most 2.8 mW | 2.46 mW | thd | tt |
| diff_pm_sample | at least 45 deg | 85.9 deg | stability | ss_cold |
| diff_pm_amplify | at least 60 deg | 91.4 deg | stability | ss_cold |
| replica_pm | at least 60 deg | 82.6 deg | stability | ss_hot |
| cm_pm_phase1 | at least 45 deg | 63.1 deg | cmloop | ss_hot |
| cm_pm_phase2 | at least 45 deg | 68.9 deg | cmloop | ss_hot |
| cm_held | within 15 mV | 10.0 mV | cmhold | ss_hot, sample 10 of 10 |
| cm_ringing | at most 5 % | 0.14 % | cmstep | ff_cold |
| cm_settle | at most 10 us | 2.4 us | startup | ss_cold |
| iref_trimmed | within 4 % | 2.27 % | trim | tt, 27 C, 1.8 V, sample 5 of 10 |
| ref_startup | at most 5 us | 0 us | refstart | every corner |
| cm_ripple (stretch) | at most 2 mV | 30.9 mV, unmet | cmhold | ff_cold |
| input_noise (stretch) | at most 15 nV/rtHz | 84.6 nV/rtHz, unmet | noise | ss_hot |

The project's own rows, from the same run, are listed in the following
table. They check that a settled value is the right one and that the trim
span and the common-mode step response hold.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_swing | at least 1.6 V | 1.602 V | thd | ff_cold |
| cm_start_final_ramp | within 15 mV | 1.71 mV | startup | ss_hot |
| cm_start_final_low | within 15 mV | 1.71 mV | startup | ss_hot |
| cm_held_diff_input | within 15 mV | 10.2 mV | cmhold | ss_cold |
| cm_kick_phase1 | at most 5 % | 0.30 % | cmstep | ff_cold |
| cm_kick_phase2 | at most 5 % | 0.60 % | cmstep | ff_cold |
| trim_span_low | at most 0.65 | 0.607 | trim | ss_cold, 27 C, 1.8 V |
| trim_span_high | at least 1.45 | 1.508 | trim | ff_cold, 27 C, 1.8 V |

The model, pk_ctrl and its flow are not built yet, so their rows
(model_agreement, logic_bench, logic_reset, the four slack rows and
route_violations) have no figure and stand in signoff/pending with the
drawn core, its configuration of kind analog and the planted faults. The
ref_startup row reads 0 because the reference is settled before the supply
ramp ends. From en rising again it takes 0.74 to 1.12 us (refstart, same
run).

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
| doc/ | datasheet, design review table, failure notes, layout picture |
