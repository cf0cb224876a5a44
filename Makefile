# ---------------------------------------------------------------------------
# Makefile  Aurvex build and test targets
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PDK_ROOT    ?= /opt/pdk
CELLS       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := $(CELLS)/verilog/sg13g2_udp.v $(CELLS)/verilog/sg13g2_stdcell.v
BUILD       := build

export CELLS

.PHONY: all rtl test-rtl test-netlist test-python sim signoff test
.PHONY: layout layout-png signoff-core crossings

all: rtl

# ---------------------------------------------------------------------------
# Search logic: switched FSM, always-on part and their top
# ---------------------------------------------------------------------------

FSM_BUILD := $(BUILD)/fsm
FSM_PARTS := rtl/aurvex_fsm.sv rtl/aurvex_aon.sv
FSM_RTL   := $(FSM_PARTS) rtl/aurvex_logic.sv
FSM_SYN   := $(FSM_BUILD)/aurvex_fsm_syn.v $(FSM_BUILD)/aurvex_aon_syn.v
FSM_SPICE := $(FSM_BUILD)/aurvex_fsm.sp $(FSM_BUILD)/aurvex_aon.sp
FSM_TB    := tests/fsm/fsm_tb.sv

export FSM_BUILD

# Icarus skips the timing paths of the kit models, whose ifnone on edge paths
# it reports once per cell.
IVERILOG  := iverilog -g2012 -gno-specify
KIT_QUIET := { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }

# Closing line of a test log, checked because vvp exits 0 after $finish
PASSED    := grep -qE '^[0-9]+ passed, 0 failed$$'

rtl: $(FSM_BUILD)/aurvex_fsm_cosim.vvp $(FSM_SPICE)
	@for part in aurvex_fsm aurvex_aon; do \
	  awk -v part=$$part '$$NF == "cells" { printf "%s: %d cells, %.1f um2\n", part, $$1, $$2 }' \
	    $(FSM_BUILD)/$${part}_stat.txt; \
	done

$(FSM_BUILD):
	mkdir -p $@

$(FSM_BUILD)/aurvex_fsm_cosim.vvp: bench/fsm_cosim.sv $(FSM_RTL) | $(FSM_BUILD)
	$(IVERILOG) -s fsm_cosim -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

$(FSM_SYN) $(FSM_SPICE) &: $(FSM_PARTS) rtl/synth.tcl | $(FSM_BUILD)
	yosys -q -l $(FSM_BUILD)/synth.log -c rtl/synth.tcl

$(FSM_BUILD)/fsm_tb_rtl.vvp: $(FSM_TB) $(FSM_RTL) | $(FSM_BUILD)
	$(IVERILOG) -s fsm_tb -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

$(FSM_BUILD)/fsm_tb_netlist.vvp: $(FSM_TB) rtl/aurvex_logic.sv $(FSM_SYN)
	$(IVERILOG) -s fsm_tb -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

test-rtl: $(FSM_BUILD)/fsm_tb_rtl.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_rtl.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_rtl.log

test-netlist: $(FSM_BUILD)/fsm_tb_netlist.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_netlist.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_netlist.log

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3
CORE_GDS   := $(BUILD)/gds/core.gds

# Always redrawn, in half a second, so a patched core.py is never missed
layout:
	$(PYTHON_EXE) layout/core.py $(CORE_GDS)

layout-png: layout
	python3 layout/plot.py $(CORE_GDS) doc/img/core_layout.png

signoff-core: layout
	signoff run signoff/core.toml

# ---------------------------------------------------------------------------
# Measurement helpers
# ---------------------------------------------------------------------------

test-python:
	python3 -m pytest -q tests

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

CALIBRATE_TT := $(BUILD)/signoff/aurvex.sim.calibrate/spec/calibrate/tt

sim: rtl layout
	signoff sim signoff/aurvex.toml calibrate --corner tt
	mkdir -p $(BUILD)/sim
	python3 bench/plot_calibrate.py $(CALIBRATE_TT)/calibrate.dat $(BUILD)/sim/calibrate_tt.png
	@echo "plot: $(BUILD)/sim/calibrate_tt.png"

signoff: rtl layout
	signoff run signoff/aurvex.toml

# Corner crossings, run once outside CI, figures kept in doc/crossings.rst
crossings: rtl layout
	signoff run crossings/aurvex_crossings.toml

test: test-rtl test-netlist layout test-python signoff-core signoff
