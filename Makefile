# SCOLA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/scola.toml

.PHONY: all setup tables convert bench layout layout-png check test logic-test signoff-run pending clean

all: cosim synth

include rtl/rtl.mk

# Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# gm/ID and inverter delay tables for sizing
tables: setup
	$(PYTHON) tools/gmid.py --out build/tables

# Eight DC levels at the typical corner
# The bench's own log decides, because signoff sim also fails when a row such as
# model_agreement misses, and the codes must still be printed. A run that stops
# prints no finished line.
CONVERT_LOG := build/convert/spec/convert/tt/command.log
convert: setup cosim layout
	@rm -rf build/convert
	@$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0 -j 2 --out build/convert || true
	@echo "Converter bench log ($(CONVERT_LOG)):"
	@grep -s -e '^convert: ' -e ' = ' $(CONVERT_LOG) || true
	@grep -qs '^convert: finished' $(CONVERT_LOG) && grep -qs '^code_error_lsb = ' $(CONVERT_LOG) \
		|| { echo "convert: the conversion did not complete"; exit 1; }

# One bench at one corner, with the controller builds and the core layout that it needs
# Rows with mismatch samples run the nominal sample only unless SAMPLES is given.
BENCH ?= hold
CORNER ?= tt
SAMPLES ?= 0
bench: setup all layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) -j $(SIGNOFF_JOBS) \
		--out build/bench/$(BENCH)/$(CORNER)

# Block benches at the corner crossings, written to doc/crossings.rst
.PHONY: crossings
crossings: setup layout
	$(PYTHON) tools/crossings.py --jobs 2

# Hold at tt and ss_cold on the converter's top-plate network against its 50 ohm sources
.PHONY: hold-network
hold-network: setup layout
	PYTHONPATH=. $(PYTHON) tools/hold_network.py --corners tt,ss_cold

# Hold at every corner with five times the 7 mV raw offset sigma injected, either sign
.PHONY: reach
reach: setup layout
	$(SIGNOFF) sim $(CONFIG) hold --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --samples 0 \
		--at vos_inject=-0.035,0.035 -j 4 --out build/reach

# Terminal stress with every clock driver input running, at the 1.89 V corner
.PHONY: switching-stress
switching-stress: setup layout
	$(SIGNOFF) sim benches/switching.toml switching_stress --corner ff_cold --samples 0 -j 1 \
		--out build/switching_stress

# Datasheet plots, each from a run of its own
# A row that the run misses does not stop the plots; a run that writes no file does.
PLOT_CORNER ?= ss_hot
PLOT_DIR := build/plots
.PHONY: plots
plots: setup all layout
	@rm -rf $(PLOT_DIR)/hold $(PLOT_DIR)/model
	-$(SIGNOFF) sim $(CONFIG) hold --corner tt --samples 0 --at vos_inject=0.022 -j 1 --out $(PLOT_DIR)/hold
	-$(SIGNOFF) sim $(CONFIG) model --corner $(PLOT_CORNER) --samples 0 -j 1 --out $(PLOT_DIR)/model
	PYTHONPATH=. $(PYTHON) tools/plots.py --hold $(PLOT_DIR)/hold/spec/hold/tt_vos_inject_0.022/hold.txt \
		--hold-label "extracted core, tt, +22 mV injected" \
		--model $(PLOT_DIR)/model/spec/model/$(PLOT_CORNER)/model.json --model-label $(PLOT_CORNER) --out doc
	$(MAKE) --no-print-directory layout-png

# Controller through the kit's stock OpenROAD flow, written under build/flow
.PHONY: flow flow-delays
flow:
	bash flow/run.sh

# Clock-to-output delays for the cosimulation, from the last flow run
flow-delays:
	$(PYTHON) -m scola.flow --delays

# Comparator core layout and its picture
layout:
	$(PYTHON) tools/draw_cmp_core.py --out build/layout/cmp_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/cmp_core.gds doc/cmp_core_layout.png

# Measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each timed; the open items are printed whatever the verdict
# One run a core
CONFIGS := signoff/cmp_core.toml $(CONFIG)
SIGNOFF_JOBS ?= $(shell nproc)
TIMED_RUN := TIMEFORMAT="signoff: %U s user and %S s system CPU, %R s wall"; time $(SIGNOFF) run -j $(SIGNOFF_JOBS)

check: setup all layout test logic-test
	@status=0; $(MAKE) --no-print-directory signoff-run || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

signoff-run: all layout
	@status=0; for config in $(CONFIGS); do \
		bash -c '$(TIMED_RUN) "$$0"' $$config || status=1; \
		$(PYTHON) tools/bench_times.py $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
