# ==============================================================================
# Makefile   build, simulate and sign off hagladder
# ==============================================================================

SYSTEM_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/hagladder.toml
CELLS   := lossy_int lossless_int splitter output_source bias tune_dac
NETLIST := $(CELLS:%=build/xschem/%.spice)
BENCH   ?= ac
CORNER  ?= tt

.PHONY: all netlists typical sim blocks test pytest signoff readme drawings clean

# measurement scripts run from the sign-off tool, so the environment leads PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: typical

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(PYTHON): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir numpy pytest
	touch $@

# ------------------------------------------------------------------------------
# Leaf cell netlists
# ------------------------------------------------------------------------------

netlists: $(NETLIST)

build/xschem/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*

drawings: $(PYTHON)
	$(PYTHON) scripts/draw_cells.py
	$(PYTHON) scripts/draw_bias_dac.py

# ------------------------------------------------------------------------------
# Simulation while working
# ------------------------------------------------------------------------------

# the whole filter at the typical corner, both settings
typical: netlists $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

sim: netlists $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the noise shares group devices by instance path, which extraction renumbers
blocks: netlists $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --at fe_mhz=2,20 --schematic

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists $(PYTHON)
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# README results table from the last whole run
readme: $(PYTHON)
	$(PYTHON) scripts/results_table.py build/signoff/hagladder/spec/values.csv

clean:
	rm -rf build
