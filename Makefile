# ==============================================================================
# Makefile : build rules of selbias
# ==============================================================================

SHELL := /bin/bash

# ------------------------------------------------------------------------------
# Co-simulation library of the SAR logic
# ------------------------------------------------------------------------------
# vlnggen names its library after the first argument ending in .v, and from .sv
# sources alone it writes build/cosim/.so. The rule runs it inside build/cosim
# and renames the result to the fixed name that the decks load.

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/sar_cosim.so
COSIM_SOURCES := logic/sar_cosim.sv logic/sar.sv

.PHONY: cosim
cosim: $(COSIM_LIB)

# Inherited compiler flags are cleared so that no -march=native reaches g++,
# which miscompiles under it on some hosts.
$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && env -u CXXFLAGS -u CPPFLAGS -u CFLAGS \
	    ngspice -- vlnggen -j 1 --top-module sar_cosim $(abspath $(COSIM_SOURCES))
	test -f $(COSIM_DIR)/.so || { echo "vlnggen wrote no library" >&2; exit 1; }
	mv $(COSIM_DIR)/.so $@
	test -f $@

# ------------------------------------------------------------------------------
# Verilog-A model of the loop
# ------------------------------------------------------------------------------

MODEL_OSDI := build/model/selbias.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/selbias.va Makefile
	mkdir -p $(dir $@)
	openvaf model/selbias.va -o $@
	test -f $@

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

# gm/ID tables in build/gmid and delay tables in build/delay. The scripts run
# one after the other with two ngspice jobs each, so a build never holds more
# than two simulators.

.PHONY: tables delays
tables:
	python3 sizing/extract.py --jobs 2
	python3 sizing/delay.py --jobs 2

delays:
	python3 sizing/delay.py --jobs 2

# ------------------------------------------------------------------------------
# Drawn trim array
# ------------------------------------------------------------------------------
# The script needs gdstk, which CI installs into build/venv.

LAYOUT_PYTHON := $(firstword $(wildcard build/venv/bin/python) python3)

.PHONY: layout
layout:
	$(LAYOUT_PYTHON) layout/trim_array.py

# ------------------------------------------------------------------------------
# Routed SAR logic
# ------------------------------------------------------------------------------
# The kit's OpenROAD flow under $(FLOW_HOME), on two threads. The rule bench
# reads the routed GDS from build/flow/results/ihp-sg13g2/sar/base.

FLOW_DIR := build/flow

.PHONY: flow
flow:
	python3 flow/run.py $(FLOW_DIR)

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
# powerup runs one calibration at the typical corner with 60 kOhm and prints
# the final code, the calibration time and the six output currents.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: powerup test
powerup: cosim layout
	signoff sim signoff/selbias.toml powerup --corner tt --at rbias=60e3

test: cosim layout
	python3 -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------
# crossings runs the block benches once at the crossed corners. Its report is
# kept in build/signoff/crossings, and doc/crossings.rst records the results.

.PHONY: crossings
crossings: cosim layout
	signoff run sweeps/crossings.toml
