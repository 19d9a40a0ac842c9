# ==============================================================================
# Makefile   build, simulate and sign off hagladder
# ==============================================================================

SYSTEM_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIG  := signoff/hagladder.toml
CELLS   := lossy_int lossless_int splitter output_source bias tune_dac
NETLIST := $(CELLS:%=build/xschem/%.spice)
CORE_LEAVES := $(filter-out bias tune_dac,$(CELLS))
CORE_CONFIG := signoff/hagladder_core.toml
DAC_CONFIG  := signoff/hagladder_dac.toml
MODELS  := lossy_int lossless_int splitter
BENCH   ?= ac
CORNER  ?= tt
RUN     ?= build/signoff/hagladder
POWERUP ?= build/signoff/hagladder.sim.powerup
SWEEP_JOBS ?= 4

.PHONY: all netlists layout dac-layout core-netlist plot plot-dac model typical sim blocks powerup code-step test pytest signoff readme \
        datasheet datasheet-plots sweep-thd sweep-tuning sweep-mismatch crossings drawings clean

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

layout: build/layout/core.mag build/layout/tune_dac.mag

build/layout/core.mag: scripts/draw_layout.py spice/core.sp $(CORE_LEAVES:%=build/xschem/%.spice)
	python3 scripts/draw_layout.py

# ------------------------------------------------------------------------------
# Drawn DAC
# ------------------------------------------------------------------------------

dac-layout: build/layout/tune_dac.mag

# The core's script empties build/layout, so the DAC is drawn after the core.
build/layout/tune_dac.mag: scripts/draw_dac.py scripts/draw_layout.py build/xschem/tune_dac.spice build/layout/core.mag
	python3 scripts/draw_dac.py

plot-dac: dac-layout
	klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/tune_dac.gds -rd png=doc/layout_dac.png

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
# Verilog-A model
# ------------------------------------------------------------------------------

model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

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
# Long sweeps, never in CI
# ------------------------------------------------------------------------------

# the model bench at every corner, kept, then THD of the model at each
MODEL_RUNS := build/sweeps/model_runs

sweep-thd: netlists layout core-netlist $(PYTHON)
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	for corner in tt ss_hot ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 || echo "model bench failed at $$corner"; \
	  cp -r build/signoff/hagladder.sim.model/spec/model/. $(MODEL_RUNS)/; \
	done
	$(PYTHON) -m hagladder.thd_sweep --source $(MODEL_RUNS)

# every bench of the specification at the crossings of the ranges (doc/crossings.rst);
# a bench's corners run one after another, because they share its run folder, and
# benches may run side by side with make -j. A missed row ends signoff sim with a
# non-zero status, so each run's status is logged and the corners go on.
CROSSINGS := ff_hot_low ff_passives_high ss_passives_low ss_cold_high ff_cold_low tt_cold_low \
             tt_hot_low tt_cold_high tt_hot_high ss_hot_high ff_hot_high
CROSSING_BENCHES := ac noise psr thd function bias_dac
CROSSINGS_LOG := build/crossings

crossings: $(CROSSING_BENCHES:%=$(CROSSINGS_LOG)/%.log)
	cat $^ | grep -e ' fe_mhz=' -e ' exit ' > $(CROSSINGS_LOG)/figures.txt
	@echo "crossing figures in $(CROSSINGS_LOG)/figures.txt"

$(CROSSINGS_LOG)/%.log: netlists layout core-netlist $(PYTHON)
	mkdir -p $(CROSSINGS_LOG)
	rm -f $@.part
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/hagladder_crossings.toml $* --corner $$corner --samples 0 >> $@.part 2>&1; \
	  echo "$* $$corner exit $$?" >> $@.part; \
	done
	mv $@.part $@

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
	$(SIGNOFF) run $(DAC_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# README and datasheet
# ------------------------------------------------------------------------------

# both tables from one run's values, by default the last whole run
readme: $(PYTHON)
	$(PYTHON) scripts/results_table.py $(RUN)/spec/values.csv --datasheet doc/datasheet.md

# the power-up bench has no row, so it takes its settings here
powerup: netlists layout core-netlist $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 --at fe_mhz=2,20

# the code-step bench has no row either
code-step: netlists layout core-netlist $(PYTHON)
	$(SIGNOFF) sim $(CONFIG) code_step --corner $(CORNER) --samples 0 --at fe_mhz=2,20

# matplotlib stays out of CI, which needs no plots
$(VENV)/.matplotlib: $(PYTHON)
	$(PYTHON) -m pip install -q --no-cache-dir matplotlib
	touch $@

datasheet-plots: $(VENV)/.matplotlib
	$(PYTHON) scripts/plot_datasheet.py $(RUN) --powerup $(POWERUP)

datasheet: readme datasheet-plots

clean:
	rm -rf build
