# baogainstage build, design and sign-off targets

PYTHON ?= python3
SHELL := /bin/bash
CONFIG := signoff/baogainstage.toml
BENCH ?= function
CORNER ?= tt
CROSSING_BENCHES := ac_g8 step_g2 loop_g1 gain_g8 function wakeup startup isolation swing_g8
CROSSING_CORNERS := ff_hot_low_vdd ss_cold_res_low ss_hot_res_low ff_cold_res_high ff_hot_res_high

.PHONY: setup tables sizing sim test signoff check crossings pending plots

# Install the Python package and its test runner
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# Build gm/ID tables by ngspice sweeps of the four core devices
tables:
	$(PYTHON) -m baogainstage.tables --out build/tables

# Apply the two-stage Miller procedure to the tables
sizing: tables
	$(PYTHON) -m baogainstage.sizing --tables build/tables

# Run one bench at one corner, for example make sim BENCH=step_g2 CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The project's test command: unit tests, then the whole sign-off
check: test sizing signoff pending

# Run the shortest benches once at the crossings of the specification's ranges
crossings:
	@mkdir -p build/crossings
	@set -o pipefail; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.log | grep -v '^Not a sign-off' || exit 1; \
	  done; \
	done

# Redraw the datasheet plots in doc/plots from fresh runs at the five corners
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
plots:
	@mkdir -p build/plots
	@for bench in ac_g8 step_g2; do \
	  case $$bench in ac_g8) data=ac.dat ;; step_g2) data=step.dat ;; esac; \
	  for corner in $(PLOT_CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner > build/plots/$$bench.$$corner.log 2>&1 || exit 1; \
	    cp build/signoff/baogainstage.sim.$$bench/spec/$$bench/$$corner/$$data build/plots/$$bench.$$corner.dat || exit 1; \
	  done; \
	done
	$(PYTHON) -m baogainstage.plots --data build/plots --out doc/plots
