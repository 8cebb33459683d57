# nutiq build, benches and tests

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH=$(BIN):$$PATH
RTL := $(wildcard rtl/*.sv)

.PHONY: all venv rtl test pytest signoff lock-plot clean

all: venv rtl

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

# every RTL file must elaborate in Icarus
rtl: build/rtl/nutiq_dsm.vvp

build/rtl/nutiq_dsm.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test: pytest signoff

pytest: venv rtl
	$(RUN) python -m pytest -q tests

signoff: venv rtl
	$(RUN) signoff run signoff/nutiq.toml

# tt lock run and its plot
lock-plot: venv rtl
	$(RUN) python -m nutiq.loop --plot doc/plots/lock_tt.png

clean:
	rm -rf build
