# baogainstage build, design and sign-off targets

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/baogainstage.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt
CROSSING_BENCHES := ac_g8 ac_g8_ends step_g2 loop_g1 gain_g8 function wakeup startup isolation swing_g8 noise_g8 supply model
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.toml | grep -v '^crossings$$')
MISMATCH_SAMPLES := 200
MISMATCH_CORNERS := tt fs_1v62_hot_res_low fs_1v62_hot_res_high

.PHONY: setup tables sizing sim test signoff check crossings mismatch pins pending plots

# Install the Python package and its test runner into a virtual environment
setup:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# Build gm/ID tables by ngspice sweeps of the four core devices
tables:
	$(PYTHON) -m baogainstage.tables --out build/tables

# Apply the two-stage Miller procedure to the tables
sizing: tables
	$(PYTHON) -m baogainstage.sizing --tables build/tables

# Run one bench at one corner, for example make sim BENCH=step_g2 CORNER=ss_cold
sim: leaves
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off of every configuration
signoff: ctrl layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Compare the pin tables of the README and the datasheet with the built LEF
pins:
	$(PYTHON) layout/pin_table.py --check

pending:
	@echo "signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(no open rows)"; fi

# The project's test command: unit tests, then the whole sign-off
check: test sizing signoff pins pending

# Run the shortest benches once at the crossings of the specification's ranges,
# CROSSING_JOBS crossings at a time; every bench runs, and a miss fails the
# target once all have run
CROSSING_JOBS ?= 6
crossings: leaves
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -k -j$(CROSSING_JOBS) $(addprefix crossing-,$(CROSSING_CORNERS))

crossing-%:
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $* --out build/crossings/$*.$$bench \
	    > build/crossings/$$bench.$*.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.$*.log | sed "s/^/$*: /"; \
	done; exit $$status

# Run the long fixed-seed mismatch run of gain_g8 at tt and at the fs, 1.62 V, 85 C crossings
mismatch: leaves
	@mkdir -p build/mismatch
	@set -o pipefail; for corner in $(MISMATCH_CORNERS); do \
	  echo "== gain_g8 at $$corner, $(MISMATCH_SAMPLES) samples"; \
	  signoff sim benches/crossings.toml gain_g8 --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$corner 2>&1 | tee build/mismatch/gain_g8.$$corner.log | grep -v '^Not a sign-off' || exit 1; \
	done

# Redraw the datasheet plots in doc/plots from fresh runs, and the layout plot
# through the klayout module of $PYTHON_EXE. The corner benches run at the five
# corners, the plot-only benches of benches/plots.toml at tt.
PYTHON_EXE ?= python3
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_CORNER_LIST := $(shell echo $(PLOT_CORNERS) | tr ' ' ,)
PLOT_CORNER_RUNS := ac_g8:ac step_g2:step wakeup:wakeup
PLOT_TT_BENCHES := ac_gains psrr_sweep noise_density
plots: layout
	@rm -rf build/plots && mkdir -p build/plots
	@set -o pipefail; \
	benches="$(foreach run,$(PLOT_CORNER_RUNS),$(firstword $(subst :, ,$(run))))"; \
	echo "== $$benches at $(PLOT_CORNER_LIST)"; \
	signoff sim $(CONFIG) $$benches --corner $(PLOT_CORNER_LIST) --out build/plots/corners 2>&1 \
	  | tee build/plots/corners.log | grep -v '^Not a sign-off' || exit 1; \
	for run in $(PLOT_CORNER_RUNS); do \
	  bench=$${run%%:*} data=$${run#*:}; \
	  for corner in $(PLOT_CORNERS); do \
	    cp build/plots/corners/spec/$$bench/$$corner/$$data.dat build/plots/$$bench.$$corner.dat || exit 1; \
	  done; \
	done
	@set -o pipefail; \
	echo "== $(PLOT_TT_BENCHES) at tt"; \
	signoff sim benches/plots.toml $(PLOT_TT_BENCHES) --corner tt --out build/plots/tt 2>&1 \
	  | tee build/plots/tt.log | grep -v '^Not a sign-off' || exit 1; \
	for bench in $(PLOT_TT_BENCHES); do \
	  cp build/plots/tt/spec/$$bench/tt/$$bench.dat build/plots/$$bench.tt.dat || exit 1; \
	done
	@set -o pipefail; \
	echo "== model at tt"; \
	signoff sim $(CONFIG) model --corner tt --out build/plots/model 2>&1 \
	  | tee build/plots/model.log | grep -v '^Not a sign-off' || exit 1; \
	cp build/plots/model/spec/model/tt/model.step.dat build/plots/step_model.tt.dat
	$(PYTHON) -m baogainstage.plots --data build/plots --out doc/plots
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) layout/plot.py --gds build/layout/baogainstage.gds --out doc/plots/baogainstage_layout.png

# Route pga_ctrl through the stock flow, type its netlist out into build/flow
# and run the logic benches on the routed gates; the sign-off compares
# circuits/pga_ctrl.spice with the typed-out file
CTRL_GDS := build/flow/results/sky130hd/pga_ctrl/base/6_final.gds
.PHONY: ctrl
ctrl:
	flow/run.sh build/flow
	$(PYTHON) flow/write_spice.py build/flow build/flow
	@set -o pipefail; $(PYTHON) -m baogainstage.logic --out build/flow/logic \
	  --netlist build/flow/results/sky130hd/pga_ctrl/base/6_final.v | tee build/flow/logic.txt
	@grep -qx 'failures = 0' build/flow/logic.txt || { echo "ctrl: the routed netlist fails the logic benches" >&2; exit 1; }

# Compile the Verilog-A model for your own ngspice runs (pre_osdi); the model
# bench compiles its own copy in its run folder
.PHONY: model
model:
	@mkdir -p build/model
	openvaf model/baogainstage.va -o build/model/baogainstage.osdi

# Draw the leaf cells from the kit's device generators into build/layout, one
# Magic run a cell, and then the whole macro with its LEF abstract
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := pga_core pga_ladder
LEAF_LAYOUTS := $(addprefix layout-,$(LAYOUT_CELLS))
.PHONY: layout leaves $(LEAF_LAYOUTS) layout-baogainstage
layout: layout-baogainstage
leaves: $(LEAF_LAYOUTS)

$(LEAF_LAYOUTS): layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	@$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1; grep '^$*:' build/layout/$*.log
	@test -s build/layout/$*.gds || { echo "layout: no GDS was written, see build/layout/$*.log" >&2; exit 1; }

# The macro needs the routed control block only to exist. A copy of the
# project, as the planted faults use, may carry other file times, and a
# timestamp rule would route the block again there.
layout-baogainstage: $(LEAF_LAYOUTS) | $(CTRL_GDS)
	@rm -f build/layout/baogainstage.gds build/layout/baogainstage.lef
	@$(MAGIC) layout/baogainstage.tcl < /dev/null > build/layout/baogainstage.log 2>&1; grep '^baogainstage:' build/layout/baogainstage.log
	@test -s build/layout/baogainstage.gds && test -s build/layout/baogainstage.lef || \
	  { echo "layout: no GDS or LEF was written, see build/layout/baogainstage.log" >&2; exit 1; }

$(CTRL_GDS):
	flow/run.sh build/flow
