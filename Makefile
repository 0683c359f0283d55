# ==============================================================================
# Makefile : build rules of selbias
# ==============================================================================

SHELL := /bin/bash

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The post scripts run as python3 from the PATH, so every recipe puts the
# project's environment first. A fresh checkout gets it on the first target
# that needs it.

VENV       := build/venv
VENV_STAMP := $(VENV)/.installed
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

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
# Logic benches
# ------------------------------------------------------------------------------
# signoff passes its run folder as LOGIC_BUILD. vvp exits cleanly after a bench
# that found failures, so a run only fails here when a figure line is missing,
# and the figures themselves are judged by the rows.

LOGIC_BUILD   ?= build/logic
LOGIC_BENCHES := sar_bench sar_reset

sar_bench: LOGIC_FIGURES := failures checks
sar_reset: LOGIC_FIGURES := unknown_bits

.PHONY: $(LOGIC_BENCHES)
$(LOGIC_BENCHES): %: logic/tb/%.sv logic/sar.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/$@.vvp -s $@ logic/tb/$@.sv logic/sar.sv
	set -o pipefail; vvp -n $(LOGIC_BUILD)/$@.vvp | tee $(LOGIC_BUILD)/$@.log
	for figure in $(LOGIC_FIGURES); do \
	    grep -Eq "^$$figure = [0-9]+$$" $(LOGIC_BUILD)/$@.log \
	        || { echo "$@ printed no line '$$figure = N'" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

# gm/ID tables in build/gmid and delay tables in build/delay. The scripts run
# one after the other with JOBS ngspice runs each. Two leave room for other
# work on a shared machine; CI gives every core.

JOBS ?= 2

.PHONY: tables delays
tables: $(VENV_STAMP)
	python3 sizing/extract.py --jobs $(JOBS)
	python3 sizing/delay.py --jobs $(JOBS)

delays: $(VENV_STAMP)
	python3 sizing/delay.py --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Drawn leaves
# ------------------------------------------------------------------------------
# One gdstk script a leaf, each writing build/gds/LEAF.gds. The scripts take
# the kit's layers, rules and drawing primitives from layout/kit.py, so the
# rule is phony and redraws every leaf. gdstk comes from build/venv.

LAYOUTS := trim_array ref_legs bank_mirror comparator_core

.PHONY: layout
layout: $(VENV_STAMP)
	for leaf in $(LAYOUTS); do python3 layout/$$leaf.py || exit 1; done

# ------------------------------------------------------------------------------
# Merged extraction of the drawn leaves
# ------------------------------------------------------------------------------
# signoff extract writes Magic's netlist of each leaf to build/extracted, with
# every finger and dummy a device of its own. The whole-circuit benches of
# selbias and crossings simulate build/merged instead, where exactly parallel
# fingers are one device and shorted dummies are dropped. Each leaf is
# extracted through its own configuration, because selbias.toml already names
# the merged netlists that this rule writes.

.PHONY: merged
merged: layout
	for leaf in $(LAYOUTS); do \
	    signoff extract signoff/$$leaf.toml $$leaf || exit 1; \
	    python3 layout/merge_fingers.py build/extracted/$$leaf.spice build/merged/$$leaf.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Routed SAR logic
# ------------------------------------------------------------------------------
# The kit's OpenROAD flow under $(FLOW_HOME), on two threads. The rule bench
# reads the routed GDS from build/flow/results/ihp-sg13g2/sar/base.

FLOW_DIR := build/flow
FLOW_GDS := $(FLOW_DIR)/results/ihp-sg13g2/sar/base/6_final.gds

.PHONY: flow
flow: $(FLOW_GDS)

$(FLOW_GDS): logic/sar.sv $(wildcard flow/*) $(VENV_STAMP)
	python3 flow/run.py $(FLOW_DIR)
	test -f $@

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
# powerup runs one calibration at the typical corner with 60 kOhm and prints
# the final code, the calibration time and the six output currents. test runs
# pytest and every configuration at once, so the short ones fill the cores that
# the long tail of selbias leaves idle, and prints their reports in turn.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: powerup test
powerup: $(VENV_STAMP) cosim merged
	signoff sim signoff/selbias.toml powerup --corner tt --at rbias=60e3

test: $(VENV_STAMP) cosim model merged $(FLOW_GDS)
	mkdir -p build/logs
	status=0; jobs=""; \
	python3 -m pytest -q tests > build/logs/pytest.log 2>&1 & jobs="$$!"; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	echo "== pytest"; cat build/logs/pytest.log; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------
# crossings runs the block benches once at the crossed corners. Its report is
# kept in build/signoff/crossings, and doc/crossings.rst records the results.

.PHONY: crossings
crossings: $(VENV_STAMP) cosim layout
	signoff run sweeps/crossings.toml

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------
# plots reads finished sign-off runs of selbias (RUN) and of the crossings
# (CROSSINGS_RUN) and writes doc/*.png,
# with the drawn array from build/gds through the klayout module of PYTHON_EXE.
# The script needs matplotlib, which CI installs into build/venv.

RUN        ?= build/signoff/selbias
CROSSINGS_RUN ?= build/signoff/crossings
RUN_NAME   ?= sign-off run of commit $(shell git rev-parse --short HEAD)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: plots
plots: $(VENV_STAMP)
	python3 doc/plots.py $(RUN) --crossings $(CROSSINGS_RUN) --name "$(RUN_NAME)"
	$(PYTHON_EXE) layout/plot_layout.py
