# ==============================================================================
# Makefile   build, simulate and sign off hagladder
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hagladder.toml
CELLS   := lossy_int lossless_int splitter bias tune_dac
NETLIST := $(CELLS:%=build/xschem/%.spice)
BENCH   ?= ac
CORNER  ?= tt

.PHONY: all netlists typical sim blocks test pytest signoff drawings clean

all: typical

# ------------------------------------------------------------------------------
# Leaf cell netlists
# ------------------------------------------------------------------------------

netlists: $(NETLIST)

build/xschem/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	scripts/netlist_cell.sh $*

drawings:
	$(PYTHON) scripts/draw_cells.py
	$(PYTHON) scripts/draw_bias_dac.py

# ------------------------------------------------------------------------------
# Simulation while working
# ------------------------------------------------------------------------------

# the whole filter at the typical corner, both settings
typical: netlists
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0

sim: netlists
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

blocks: netlists
	$(SIGNOFF) sim $(CONFIG) blocks --corner $(CORNER) --at fe_mhz=2,20

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
