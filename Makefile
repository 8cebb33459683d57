# nutiq build, benches and tests

BIN := $(CURDIR)/.venv/bin
RUN := PATH=$(BIN):$$PATH
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup rtl test pytest signoff fits lock-plot tuning-plot model-example loop-variants crossings wire-study flow flow-rates layout-plot clean

all: setup rtl

setup:
	bash scripts/setup.sh

# every RTL file must elaborate in Icarus
rtl: build/rtl/nutiq_rtl.vvp

build/rtl/nutiq_rtl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# pytest goes beside the sign-off run, whose benches keep every core busy for an hour or more
test:
	$(MAKE) -j2 --output-sync=target pytest signoff

pytest: setup rtl
	$(RUN) python -m pytest -q tests

# signoff starts the benches in the order of the rows, which puts the loop and cornerloop
# benches behind nineteen runs of the earlier benches. Sixteen at once start them once the dtc
# and model benches have ended, and give each planted fault's rerun three cores (JOBS / 5),
# so its corners run side by side.
SIGNOFF_JOBS ?= 16
signoff: setup rtl
	$(RUN) signoff run -j $(SIGNOFF_JOBS) signoff/nutiq.toml

# committed model fits, model/fit_CORNER.txt, every corner side by side with CORES ngspice runs
# each; the model and loop benches measure the blocks afresh at a corner whose fit is stale
fits: setup rtl
	$(RUN) python scripts/fits.py --jobs $(CORES)

# tt lock run and its plot
lock-plot: setup rtl
	$(RUN) python -m nutiq.loop --plot doc/plots/lock_tt.png

# ring tuning curves at tt, ss and ff from the committed fits
tuning-plot: setup
	$(RUN) python scripts/plot_tuning.py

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

# nutiq_ctrl around the real-number model on one corner's committed fit, set to N.f = 11.6
CORNER ?= tt
SIM ?= verilator
EXAMPLE := build/model-example/$(SIM)_$(CORNER)
EXAMPLE_SOURCES := model/nutiq_model_pkg.sv model/nutiq_analog.sv \
	$(sort $(filter-out rtl/nutiq_dsm_cosim.sv,$(RTL))) model/example/nutiq_example.sv
EXAMPLE_ARGS := +fit=$(CURDIR)/model/fit_$(CORNER).txt +trace=trace.txt

model-example:
	mkdir -p $(EXAMPLE)
ifeq ($(SIM),icarus)
	iverilog -g2012 -s nutiq_example -o $(EXAMPLE)/nutiq_example.vvp $(EXAMPLE_SOURCES)
	cd $(EXAMPLE) && vvp -n nutiq_example.vvp $(EXAMPLE_ARGS)
else
	verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
		--top-module nutiq_example -Mdir $(EXAMPLE)/obj -o nutiq_example $(EXAMPLE_SOURCES)
	cd $(EXAMPLE) && obj/nutiq_example $(EXAMPLE_ARGS)
endif

# nutiq_ctrl through OpenROAD-flow-scripts on asap7, run folder build/flow/tt
flow:
	bash flow/run.sh build/flow/tt

# the routed design of make flow timed again with fb_clk at the band search's fastest, 474 MHz
# at ss and 653 MHz at ff (period:high time in ps); logs fb_rate_PERIOD.log in the run's logs
FLOW_RUN ?= build/flow/tt
FB_RATES ?= 2108:843 1531:612
flow-rates:
	for rate in $(FB_RATES); do \
		FB_PERIOD=$${rate%:*} FB_HIGH=$${rate#*:} $(MAKE) -C $(FLOW_HOME) --no-print-directory \
			DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_RUN)) NUM_CORES=2 \
			run RUN_SCRIPT=$(CURDIR)/flow/fb_rate.tcl RUN_LOG_NAME_STEM=fb_rate_$${rate%:*} || exit 1; \
	done

# doc/plots/logic_layout.png from the routed GDS of make flow, in klayout's Python
PYTHON_EXE ?= python3
layout-plot:
	$(PYTHON_EXE) scripts/plot_logic_layout.py

clean:
	rm -rf build
