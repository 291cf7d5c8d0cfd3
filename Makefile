# BHARM build, sign-off and tests

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables sequencer array benches signoff test check clean

all: tables sequencer array benches

tables:
	$(PYTHON) scripts/tables.py --out build/tables

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.py
	$(PYTHON) scripts/synth_sequencer.py --out $@

array:
	$(PYTHON) scripts/make_array.py --out circuit/array.spice

benches:
	$(PYTHON) scripts/make_pattern_benches.py --out benches

signoff: all
	$(SIGNOFF) run signoff/bharm.toml

test:
	$(PYTHON) -m pytest -q tests

check: signoff test

clean:
	rm -rf build
