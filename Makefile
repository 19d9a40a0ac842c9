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
CORE_LEAVES := $(filter-out bias tune_dac,$(CELLS))
CORE_CONFIG := signoff/hagladder_core.toml
BENCH   ?= ac
CORNER  ?= tt
SWEEP_JOBS ?= 4

.PHONY: all netlists layout core-netlist plot typical sim blocks sweep-tuning sweep-mismatch test pytest signoff readme drawings clean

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
# Drawn core
# ------------------------------------------------------------------------------

layout: build/layout/core.mag

build/layout/core.mag: scripts/draw_layout.py spice/core.sp $(CORE_LEAVES:%=build/xschem/%.spice)
	python3 scripts/draw_layout.py

# picture of the layout for the documents, committed
plot: layout
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/core.gds -rd png=doc/layout_core.png

# the core for LVS: its leaves and spice/core.sp without the estimated wire loads
core-netlist: build/core/core.spice

build/core/core.spice: spice/core.sp $(CORE_LEAVES:%=build/xschem/%.spice)
	mkdir -p build/core
	cat $(CORE_LEAVES:%=build/xschem/%.spice) > $@.part
	sed '/^xwires .* core_wires$$/d' spice/core.sp >> $@.part
	! grep -q core_wires $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Simulation while working
# ------------------------------------------------------------------------------

# the whole filter at the typical corner, both settings
typical: netlists layout core-netlist $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

sim: netlists layout core-netlist $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the block bench reads device gm and groups noise by instance path, which
# extraction renumbers, so it runs on the schematic core
blocks: netlists core-netlist $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --at fe_mhz=2,20 --schematic

# ------------------------------------------------------------------------------
# Long sweeps, outside CI
# ------------------------------------------------------------------------------

# edge over every code at each corner, into doc/sweeps/tuning.csv
sweep-tuning: netlists layout core-netlist $(PYTHON)
	$(PYTHON) -m hagladder.sweeps tuning --jobs $(SWEEP_JOBS)

# rejection over 100 mismatch samples at tt, into doc/sweeps/rejection_mismatch.csv
sweep-mismatch: netlists layout core-netlist $(PYTHON)
	$(PYTHON) -m hagladder.sweeps mismatch --jobs $(SWEEP_JOBS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout core-netlist $(PYTHON)
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# README results table from the last whole run
readme: $(PYTHON)
	$(PYTHON) scripts/results_table.py build/signoff/hagladder/spec/values.csv

clean:
	rm -rf build
