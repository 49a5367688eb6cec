# ----------------------------------------------------------------------------
# Makefile   netlists, benches and tests of phase-keeper
# ----------------------------------------------------------------------------

CONFIG  := signoff/phase_keeper.toml
SWEEPS  := sweeps/sweeps.toml
BENCH   ?= thd
CORNER  ?= tt
JOBS    ?= 2
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES   := pk_iref pk_bias pk_stage1 pk_stage2 pk_cmfb
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist sim test run settle vdd-sweep cm-mismatch mismatch-groups crossings headroom generated trim-table clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }

# one bench at one corner, on the extracted core
sim: netlist layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# own tests of the measurement and trim scripts
test:
	tclsh tests/run_tests.tcl

# whole sign-off
run: netlist layout
	signoff run $(CONFIG)

# amplify-phase residue against step size
settle: netlist layout
	for corner in tt ss_hot ss_cold fs_cold; do \
	    signoff sim $(SWEEPS) settle --corner $$corner || exit 1; \
	done

# held common mode over the supply range
vdd-sweep: netlist layout
	signoff sim $(CONFIG) cmhold --corner tt --samples 0 --at vdd=1.7,1.8,1.9

# Held common mode under mismatch, outside CI: 100 samples at tt and 40 at
# ss_cold. A missed row is a result here, so signoff's exit status is not
# the verdict; the script fails unless every sample gave both figures.
TT_SAMPLES   ?= 100
COLD_SAMPLES ?= 40
cm-mismatch: netlist layout
	rm -rf build/cm-mismatch
	-signoff sim $(CONFIG) cmhold --corner tt --samples $(TT_SAMPLES) -j $(JOBS) \
	    --out build/cm-mismatch/tt
	-signoff sim $(CONFIG) cmhold --corner ss_cold --samples $(COLD_SAMPLES) -j $(JOBS) \
	    --out build/cm-mismatch/ss_cold
	tclsh scripts/cm_mismatch.tcl sweeps/cm_mismatch.txt \
	    tt $(TT_SAMPLES) build/cm-mismatch/tt/spec/values.csv \
	    ss_cold $(COLD_SAMPLES) build/cm-mismatch/ss_cold/spec/values.csv

# Held common mode at tt with mismatch on one device group at a time, on
# the schematics and on equal draws, outside CI. Prints each group's sigma
# and its share of the every-device variance.
GROUP_SAMPLES ?= 10
GROUPS        ?= 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16
mismatch-groups: netlist
	tclsh scripts/mismatch_groups.tcl
	rm -rf build/mismatch-groups-runs
	-signoff sim sweeps/mismatch_groups.toml cmfirst --corner tt --schematic \
	    --samples $(GROUP_SAMPLES) -j $(JOBS) --at group=$(GROUPS) --out build/mismatch-groups-runs
	tclsh scripts/mismatch_groups.tcl shares build/mismatch-groups-runs/spec/cmfirst

# Each block's shortest benches once at every corner crossing at code 18,
# and at the lock corners at their trimmed codes, outside CI. The prints go
# to sweeps/crossings.txt. The trimmed codes are the code figures of the
# trim bench on nominal devices at 27 C and 1.8 V, from `signoff sim
# signoff/phase_keeper.toml trim --corner CORNER --samples 0` at 7f74946.
CROSSINGS        ?= sf_cold sf_hot fs_cold fs_cold_low ff_hot ff_hot_high \
                    ff_cold_high ss_cold_low ss_hot_low
CROSSING_BENCHES ?= cmloop openloop stability cmhold cmsignal startup trim refstart thd
TRIMMED          ?= tt=18 ss_hot=24 ss_cold=24 ff_cold=9 fs_hot=7
CROSSINGS_OUT    ?= sweeps/crossings.txt
crossings: netlist layout
	tclsh scripts/crossings.tcl sweeps/crossings.toml $(CROSSINGS_OUT) $(JOBS) \
	    "$(CROSSINGS)" "$(CROSSING_BENCHES)" "$(TRIMMED)"

# VDS - VDSAT of the stage-2 stack with the outputs at 1.3 V and 0.5 V, and
# the tail's room and Rz gm2 with both outputs at ref, on
# the schematics, outside CI. The prints go to sweeps/headroom.txt.
HEADROOM_CORNERS ?= fs_hot ss_hot ss_cold
headroom: netlist layout
	tclsh scripts/headroom.tcl $(SWEEPS) sweeps/headroom.txt "$(HEADROOM_CORNERS)"

# generated sources, committed beside their generators
generated:
	tclsh scripts/make_pk_iref.tcl
	tclsh scripts/make_symbols.tcl

# design table of the trim procedure, from the pk_iref schematic at tt
trim-table: build/netlist/pk_iref.spice
	tclsh scripts/make_trim_table.tcl

# drawn core, failing on a script error or a DRC error
.PHONY: layout layout-png
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pk_core.tcl </dev/null >build/layout.log 2>&1; \
	    status=$$?; grep '^pk_core ' build/layout.log; \
	    grep -q '^pk_core DRC errors: 0$$' build/layout.log && test $$status -eq 0 && test -s build/layout/pk_core.gds \
	    || { grep -v '^Diagnostic' build/layout.log | tail -20; echo "layout failed"; exit 1; }

# picture of the drawn core
layout-png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pk_core.gds -rd png=doc/pk_core_layout.png

# Icarus testbenches of pk_ctrl, into build/logic
.PHONY: logic flow
logic:
	tclsh scripts/logic_bench.tcl

# pk_ctrl through the stock flow, routed and timed, into build/flow
flow:
	tclsh flow/pk_ctrl_flow.tcl

# Model THD against output swing (0.2 to 1.8 Vpp) and input frequency (odd
# bins up to Nyquist), outside CI, from the parameters the model bench fits
# at tt. A missed row is a result here, so signoff's exit status is not the
# verdict; the script fails without fitted parameters.
.PHONY: model-sweeps model-corners
model-sweeps: netlist layout
	rm -rf build/model-sweeps
	-signoff sim $(CONFIG) model --corner tt --out build/model-sweeps
	tclsh scripts/model_sweeps.tcl build/model-sweeps/spec/model/tt sweeps

# model bench at every corner, its figures in one table
MODEL_CORNERS ?= tt ss_hot ss_cold ff_cold fs_hot
model-corners: netlist layout
	rm -rf build/model-corners
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model-corners/$$corner; \
	done; \
	tclsh scripts/model_corners.tcl sweeps/model_corners.txt build/model-corners $(MODEL_CORNERS)

# Datasheet plots from thd, cmstep and startup at tt, outside CI. Each run
# folder's deck is rerun by hand to write the waveforms, and gnuplot draws
# them with the scripts in doc/plots.
.PHONY: plots
plots: netlist layout
	command -v gnuplot >/dev/null || apt-get install -y --no-install-recommends gnuplot-nox
	tclsh scripts/plots.tcl

clean:
	rm -rf build
