# nutiq build, benches and tests

BIN := $(CURDIR)/.venv/bin
RUN := PATH=$(BIN):$$PATH
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup rtl test pytest signoff fits lock-plot loop-variants crossings wire-study flow layout-plot clean

all: setup rtl

setup:
	bash scripts/setup.sh

# every RTL file must elaborate in Icarus
rtl: build/rtl/nutiq_rtl.vvp

build/rtl/nutiq_rtl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test: pytest signoff

pytest: setup rtl
	$(RUN) python -m pytest -q tests

signoff: setup rtl
	$(RUN) signoff run signoff/nutiq.toml

# committed model fits, model/fit_CORNER.txt, every corner side by side with CORES ngspice runs
# each; the model and loop benches measure the blocks afresh at a corner whose fit is stale
fits: setup rtl
	$(RUN) python scripts/fits.py --jobs $(CORES)

# tt lock run and its plot
lock-plot: setup rtl
	$(RUN) python -m nutiq.loop --plot doc/plots/lock_tt.png

# loop deck variants at tt, run for completion only; the count is in build/loop/tt/variants.txt
loop-variants: setup rtl
	$(RUN) python -m nutiq.loop --variants

# each block's shortest bench at the four range crossings, CORES ngspice runs at once,
# with run folders and the table in build/crossings
CORES ?= 2
crossings: setup rtl
	$(RUN) python scripts/crossings.py run --cores $(CORES)

# ring, buffer, DTC, model (and jitter and spacing once present) with doubled wire loads at
# tt, ss and ff, CORES ngspice runs at once; table in build/wire_study, for doc/wire_loads.rst
STUDY_FLAGS ?=
wire-study: setup rtl
	$(RUN) python scripts/wire_study.py --cores $(CORES) $(STUDY_FLAGS)

# nutiq_ctrl through OpenROAD-flow-scripts on asap7, run folder build/flow/tt
flow:
	bash flow/run.sh build/flow/tt

# doc/plots/logic_layout.png from the routed GDS of make flow, in klayout's Python
PYTHON_EXE ?= python3
layout-plot:
	$(PYTHON_EXE) scripts/plot_logic_layout.py

clean:
	rm -rf build
