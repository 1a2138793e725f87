# baogainstage build, design and sign-off targets

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/baogainstage.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= function
CORNER ?= tt
CROSSING_BENCHES := ac_g8 step_g2 loop_g1 gain_g8 function wakeup startup isolation swing_g8
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.toml | grep -v '^crossings$$')
MISMATCH_SAMPLES := 200
MISMATCH_CORNERS := tt fs_1v62_hot_res_high

.PHONY: setup tables sizing sim test signoff check crossings mismatch pending plots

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
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off of every configuration
signoff: layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The project's test command: unit tests, then the whole sign-off
check: test sizing signoff pending

# Run the shortest benches once at the crossings of the specification's ranges
crossings: layout
	@mkdir -p build/crossings
	@set -o pipefail; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.log | grep -v '^Not a sign-off' || exit 1; \
	  done; \
	done

# Run the long fixed-seed mismatch run of gain_g8 at tt and at the worst crossing
mismatch: layout
	@mkdir -p build/mismatch
	@set -o pipefail; for corner in $(MISMATCH_CORNERS); do \
	  echo "== gain_g8 at $$corner, $(MISMATCH_SAMPLES) samples"; \
	  signoff sim benches/crossings.toml gain_g8 --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$corner 2>&1 | tee build/mismatch/gain_g8.$$corner.log | grep -v '^Not a sign-off' || exit 1; \
	done

# Redraw the datasheet plots in doc/plots from fresh runs at the five corners,
# and the layout plot through the klayout module of $PYTHON_EXE
PYTHON_EXE ?= python3
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
plots: layout
	@mkdir -p build/plots
	@for bench in ac_g8 step_g2; do \
	  case $$bench in ac_g8) data=ac.dat ;; step_g2) data=step.dat ;; esac; \
	  for corner in $(PLOT_CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner > build/plots/$$bench.$$corner.log 2>&1 || exit 1; \
	    cp build/signoff/baogainstage.sim.$$bench/spec/$$bench/$$corner/$$data build/plots/$$bench.$$corner.dat || exit 1; \
	  done; \
	done
	$(PYTHON) -m baogainstage.plots --data build/plots --out doc/plots
	$(PYTHON_EXE) layout/plot.py

# Draw pga_core from the kit's device generators into build/layout/pga_core.gds
.PHONY: layout
layout:
	@mkdir -p build/layout
	@rm -f build/layout/pga_core.gds
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core.tcl < /dev/null > build/layout/pga_core.log 2>&1; grep '^pga_core:' build/layout/pga_core.log
	@test -s build/layout/pga_core.gds || { echo "layout: no GDS was written, see build/layout/pga_core.log" >&2; exit 1; }
