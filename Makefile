# BHARM build, sign-off and tests

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables sequencer array benches layout signoff test check clean standin

all: tables sequencer array benches layout

tables:
	$(PYTHON) scripts/tables.py --out build/tables

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.py
	$(PYTHON) scripts/synth_sequencer.py --out $@

array:
	$(PYTHON) scripts/make_array.py --out circuit/array.spice

benches:
	$(PYTHON) scripts/make_pattern_benches.py --out benches

layout: build/layout/column.gds build/layout/column.spice

build/layout/column.gds: layout/column.py circuit/bitcell.spice circuit/vgnd_switch.spice circuit/precharge_write.spice circuit/sense_latch.spice
	$(PYTHON) layout/column.py

build/layout/column.spice: scripts/column_schematic.py circuit/column.spice circuit/bitcell.spice circuit/vgnd_switch.spice circuit/precharge_write.spice circuit/sense_latch.spice
	$(PYTHON) scripts/column_schematic.py

# Three configurations side by side: the macro's, the march's and the drawn column's. The macro's runs
# go 16 at a time on 8 cores: its first 10 runs are the long checkerboard and address runs (the locked
# rows come first), so that all of them start at once with the march instead of in two rounds, and the
# shorter runs fill in beside them. All three run at one scheduling priority: with the macro's runs at
# nice 5 the march ended at 3,404 s, but the pattern runs took 2,784 to 3,279 CPU s each and the CI run of
# 28287ac 6,593 s, against 6,430 s at one priority (c4610a6; doc/failures.rst, Cost of the long runs).
signoff: all
	mkdir -p build
	$(SIGNOFF) run signoff/column.toml > build/column.signoff.log 2>&1 & column=$$!; \
	$(SIGNOFF) run signoff/march.toml > build/march.signoff.log 2>&1 & march=$$!; \
	$(SIGNOFF) run -j 16 signoff/bharm.toml; bharm=$$?; \
	wait $$march; marchstatus=$$?; wait $$column; status=$$?; \
	cat build/march.signoff.log build/column.signoff.log; \
	test $$bharm -eq 0 && test $$marchstatus -eq 0 && test $$status -eq 0

test:
	$(PYTHON) -m pytest -q tests

check: signoff test

# Outside CI: one whole-macro run with other step control, in a copy of the tree under build/standin, e.g.
#   make standin BENCH=checkerboard CORNER=ss_cold STANDIN_FLAGS="--window-hz 800e6"
#   make standin BENCH=power CORNER=tt STANDIN_FLAGS="--clock-hz 800e6"
# It stands in for a run that stops on the installed ngspice, or is the tighter run that a cut of the
# step control is checked against (README, Whole-macro runs).
BENCH ?= checkerboard
CORNER ?= tt
STANDIN_FLAGS ?= --window-hz 800e6
standin: all
	rm -rf build/standin && mkdir -p build/standin/build
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/standin
	cp -r build/sequencer build/layout build/standin/build/
	cd build/standin && $(PYTHON) scripts/make_pattern_benches.py --out benches $(STANDIN_FLAGS) \
	  && $(SIGNOFF) sim signoff/bharm.toml $(BENCH) --corner $(CORNER) -j 1

clean:
	rm -rf build
