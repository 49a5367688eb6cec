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
      sclk sen sdi rst_n
         |   |   |   |
   +-----v---v---v---v--+
   | pk_ctrl            |---> sdo
   | 8-bit serial       |
   | register           |
   +-----+------+--+----+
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

pk_ctrl (rtl/pk_ctrl.sv) is the synthesisable serial register beside the
analog macro that drives en, ten and trim[4:0]. model/ holds a real-number
SystemVerilog model of the OTA in its gain-of-two stage, whose parameters
the model bench fits from block runs of the extracted core at each corner,
and a model of the whole macro that the pk_ctrl testbench drives.

## 2. Results

Unless a row says otherwise, every figure below comes from one run:
`signoff run signoff/phase_keeper.toml` on a clean clone of commit
7f2334b, over the corners tt, ss_hot (1.7 V, 125 C), ss_cold (1.7 V,
-40 C), ff_cold (1.9 V, -40 C) and fs_hot (fs, 1.7 V, 125 C, passives
low), at trim code 18. Every transistor figure is simulated on the
extracted pk_core (capacitance only) with pk_iref and pk_bias as
schematics, so signoff's table calls the rows schematic, because two of
the three cells are not drawn. Each row gives the worst figure over the
corners and mismatch samples it is judged at, the bench that printed it
and where.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_typical | at most -60 dB | -102.2 dB | thd | tt |
| thd | at most -60 dB | -70.8 dB | thd | fs_hot |
| ugf | at least 40 MHz | 105.6 MHz | openloop | ss_cold |
| ugf_extracted (pk_core.toml) | at least 40 MHz | 105.6 MHz | openloop | ss_cold |
| power | at most 2.8 mW | 2.16 mW | thd | tt |
| diff_pm_sample | at least 45 deg | 64.9 deg | stability | fs_hot |
| diff_pm_amplify | at least 60 deg | 84.7 deg | stability | ff_cold |
| replica_pm | at least 60 deg | 82.2 deg | stability | fs_hot |
| cm_pm_phase1 | at least 45 deg | 83.8 deg | cmloop | fs_hot |
| cm_pm_phase2 | at least 45 deg | 100.3 deg | cmloop | ss_cold |
| cm_held | within 15 mV | +6.73 mV with no input; unmet with the 0.4 V input, +16.1 mV at ss_cold (make cm-mismatch) | cmhold | fs_hot, sample 5 of 10; ss_cold, sample 29 of 40, commit 48947f7 |
| cm_ringing | at most 5 % | 0.32 % | cmstep | ff_cold |
| cm_settle | at most 10 us | 3.1 us | startup | ss_cold |
| iref_trimmed | within 4 % | -1.95 % | trim | ff_cold, 27 C, 1.8 V, sample 10 of 10 |
| ref_startup | at most 5 us | 2.37 us | refstart | ss_cold |
| model_agreement | within 3 dB | +1.22 dB | model | tt |
| logic_bench | 0 failures | 0 of 264 checks | logic | RTL |
| logic_reset | 0 unknown outputs | 0 | logic | RTL |
| setup_slack_slow | at least 0 ns | 35.71 ns | flow | ss, 100 C, 1.60 V, 5 % derate |
| hold_slack_slow | at least 0 ns | 1.31 ns | flow | ss, 100 C, 1.60 V, 5 % derate |
| setup_slack_fast | at least 0 ns | 38.52 ns | flow | ff, -40 C, 1.95 V, 5 % derate |
| hold_slack_fast | at least 0 ns | 0.32 ns | flow | ff, -40 C, 1.95 V, 5 % derate |
| route_violations | 0 | 0 | flow | detailed route |
| cm_ripple (stretch) | at most 2 mV | 32.7 mV, unmet | cmhold | ff_cold |
| input_noise (stretch) | at most 15 nV/rtHz | 29.6 nV/rtHz, unmet | noise | fs_hot |

The project's own rows, from the same run, are listed in the following
table. They check that a settled value is the right one, that the common
mode holds while the stage amplifies the THD signal, with a DC input and
with ref moved, that the macro is off with en low, the trim span, the room
of the reference's output cascode and the model's slew rate.

| row | limit | worst figure | bench | where |
|---|---|---|---|---|
| thd_swing | at least 1.6 V | 1.640 V | thd | fs_hot |
| cm_start_final_ramp | within 15 mV | +1.94 mV | startup | ff_cold |
| cm_start_final_low | within 15 mV | +1.93 mV | startup | ff_cold |
| cm_held_signal | within 15 mV | +9.19 mV | cmsignal | ss_cold, sample 2 of 10 |
| cm_held_diff_input | within 15 mV | +5.90 mV | cmhold | ss_cold, sample 6 of 10 |
| cm_held_ref_low | within 15 mV | +5.44 mV | cmhold | fs_hot, ref 0.875 V |
| cm_held_ref_high | within 15 mV | +4.42 mV | cmhold | fs_hot, ref 0.925 V |
| cm_kick_phase1 | at most 5 % | 0.82 % | cmstep | ff_cold |
| cm_kick_phase2 | at most 5 % | 1.26 % | cmstep | ff_cold |
| trim_span_low | at most 0.65 | 0.608 | trim | ss_cold, 27 C, 1.8 V |
| trim_span_high | at least 1.45 | 1.652 | trim | ss_cold, 27 C, 1.8 V |
| ibias_room | at least 150 mV | 202.0 mV | refstart | fs_hot |
| idle_supply | at most 1 uA | 0.0151 uA | idle | tt |
| idle_supply_corners (stretch) | at most 1 uA | 0.43 uA | idle | fs_hot |
| idle_ref | within 0.1 uA | -0.0032 uA | idle | fs_hot |
| model_slew | at least 100 V/us | 113.0 V/us | model | tt |

This revision traded unity-gain frequency for gain, linearity and noise.
The stage-1 loads and the stage-2 PMOS are 0.3 um long, the input pair
96/0.55 um, and the open-loop DC gain is 65.3 to 69.4 dB against 45 to
57 dB before. The held common mode's sigma over ten samples is 1.49 to
1.78 mV at every corner (3.3 to 3.7 mV before), and its means lie within
+1.16 to +2.79 mV of ref at four corners and at +5.01 mV at fs_hot, with
the replica at the legs' width. `make cm-mismatch` on commit 48947f7
(sweeps/cm_mismatch.txt) gives a sigma of 2.23 mV over 100 samples at tt
(2.95 mV before), with a mean of +2.08 mV and a worst of +6.55 mV. At
ss_cold with the 0.4 V input two of 40 samples sit at +14.8 and +16.1 mV,
the second beyond the 15 mV of the specification's held common-mode row,
which CI's row cm_held_diff_input runs on ten samples. That case stands
in signoff/pending.

The drawn core (signoff/pk_core.toml, run on the same clone of 7f2334b)
has zero DRC errors, matches its schematic in LVS, and measures
29,544 um^2 with 2,566 fF of wiring capacitance. Its two halves are
mirrored (note 23). The planted faults are caught in the same runs:
the swapped replica-amplifier inputs move
cm_start_final_ramp to 582 to 698 mV, the halved bias-master width moves
the model's slew rate to 54.4 V/us, the count compare slip in pk_ctrl
fails 3 checks of the logic bench, and the cross-wired pair finger fails
LVS. `.ci/run` on that clone took 62.9 minutes, with other runs of this
revision on three to six of the eight cores for most of it.

signoff/pending holds the two stretch rows and that mismatch case. The review of the
revision (phase-keeper design review, section 9) leaves open the held
common mode's centring at fs_hot, the THD at the hot crossings with
passives low, which the test load's reset switches set, and, for the next
revision, the drawing of pk_iref and pk_bias and the reference's start-up.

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
| `make crossings` | each block's short benches and thd at nine corner crossings at code 18, and at the five sign-off corners at their trimmed codes, into sweeps/crossings.txt |
| `make cm-mismatch` | cmhold on 100 samples at tt and 40 at ss_cold, into sweeps/cm_mismatch.txt |
| `make mismatch-groups` | cmhold's first run at tt on the schematics with mismatch on one device group at a time, on equal draws, each group's sigma and share |
| `make plots` | the datasheet plots in doc/ from thd, cmstep and startup at tt, drawn by gnuplot |
| `make headroom` | VDS - VDSAT of the stage-2 stack with the outputs at 0.5 V and 1.3 V, and the tail's room and Rz gm2 with both outputs at ref, at fs_hot, ss_hot and ss_cold, into sweeps/headroom.txt |
| `make model-corners` | the model bench at the five corners, into sweeps/model_corners.txt |
| `make model-sweeps` | model THD against output swing and input frequency at tt, with transistor spot checks, into sweeps/model_thd_swing.txt and sweeps/model_thd_frequency.txt |
| `make logic` | the pk_ctrl testbench and reset test in Icarus, as the logic bench |
| `make flow` | pk_ctrl through the stock OpenROAD flow, as the flow bench, into build/flow |

The ripple bench splits the clock ripple between the test load and the
detector, each held in one phase while the other is clocked
(`signoff sim sweeps/sweeps.toml ripple --corner tt`).

`make plots` needs gnuplot (Debian's gnuplot-nox), which it installs with
apt-get where it is missing and which no other target uses.

`.ci/run` builds everything, runs the tests and the whole sign-off of both
configurations, and prints signoff/pending.

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Icarus
Verilog 13, OpenROAD and Yosys with the stock flow under `$FLOW_HOME`,
tclsh 8.6 with tcllib, GNU make, the sky130A PDK under `$PDK_ROOT` and
`signoff`, the sign-off command. `signoff run signoff/phase_keeper.toml` judges every row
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
| rtl/ | pk_ctrl and its testbenches |
| model/ | real-number models of the OTA stage and the macro, and the THD testbench of the model |
| flow/ | stock-flow settings, constraints and timing script of pk_ctrl |
| benches/ | one ngspice deck a bench, the test load and the bench sources |
| trim/ | production trim procedure and its generated design table |
| scripts/ | THD, noise and common-mode step post-scripts, the trim command bench, model and logic benches with the model fit, generators, sweep and plot scripts |
| signoff/ | sign-off configuration, locked limits, pending list |
| sweeps/ | configuration of the make-target sweeps and their recorded results |
| tests/ | own tests, their cases, planted faults |
| doc/ | datasheet, design review table, failure notes, layout picture, plots and their gnuplot scripts |
