# BHARM build, sign-off and tests

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: setup march all tables sequencer rowdec array benches layout signoff test check clean standin plot

all: setup tables sequencer rowdec array benches layout

# the tools and Python packages that the build uses, where they are missing
setup:
	PYTHON=$(PYTHON) bash scripts/setup.sh

tables:
	$(PYTHON) scripts/tables.py --out build/tables

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.py
	$(PYTHON) scripts/synth_sequencer.py --out $@

rowdec: build/rowdec/rowdec_parts.spice

build/rowdec/rowdec_parts.spice: circuit/row_decoder.spice scripts/make_rowdec_parts.py
	$(PYTHON) scripts/make_rowdec_parts.py --out $@

array:
	$(PYTHON) scripts/make_array.py --out circuit/array.spice

benches:
	$(PYTHON) scripts/make_pattern_benches.py --out benches

layout: build/layout/column.gds build/layout/column.spice

build/layout/column.gds: layout/column.py circuit/bitcell.spice circuit/vgnd_switch.spice circuit/precharge_write.spice circuit/sense_latch.spice
	$(PYTHON) layout/column.py

build/layout/column.spice: scripts/column_schematic.py circuit/column.spice circuit/bitcell.spice circuit/vgnd_switch.spice circuit/precharge_write.spice circuit/sense_latch.spice
	$(PYTHON) scripts/column_schematic.py

# The macro's and the drawn column's configurations side by side. The macro's runs go 10 at a time on 8
# cores: its first 10 runs are the long checkerboard and address runs (the locked rows come first), so
# that all of them start at once, each with about four fifths of a core, and the shorter runs follow as
# they end; at 16 at a time each had half a core, and on a machine whose ngspice takes twice the CPU of
# the earlier CI runs' they passed their wall-clock limit. The 8 cores stay busy either way.
# scripts/cpu_meter.py samples the CPU time of every run and prints it by bench and corner at the end
# (build/cpu.tsv).
signoff: all
	mkdir -p build/signoff
	$(PYTHON) scripts/cpu_meter.py watch build/signoff build/cpu.tsv & meter=$$!; \
	$(SIGNOFF) run signoff/column.toml > build/column.signoff.log 2>&1 & column=$$!; \
	$(SIGNOFF) run -j 10 signoff/bharm.toml; bharm=$$?; \
	wait $$column; status=$$?; \
	kill $$meter; wait $$meter; \
	cat build/column.signoff.log; \
	$(PYTHON) scripts/cpu_meter.py table build/cpu.tsv; \
	test $$bharm -eq 0 && test $$status -eq 0

# Outside CI: the transistor-level March C- at tt, about an hour of one core (README, The march)
march: all
	$(SIGNOFF) run march/march.toml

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

# Outside CI: the README's layout figure, doc/column_layout.png, with a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_column.py

clean:
	rm -rf build
