# SCOLA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/scola.toml

.PHONY: all setup tables convert check test logic-test signoff-run pending clean

all: cosim synth

include rtl/rtl.mk

# Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# gm/ID and inverter delay tables for sizing
tables: setup
	$(PYTHON) tools/gmid.py --out build/tables

# Eight DC levels at the typical corner
convert: setup cosim
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# Measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# Every check of the project; the open items are printed whatever the verdict
check: setup all test logic-test
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

signoff-run:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
