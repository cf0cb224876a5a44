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

all: rtl

# ---------------------------------------------------------------------------
# Search FSM
# ---------------------------------------------------------------------------

FSM_BUILD := $(BUILD)/fsm
FSM_RTL   := rtl/aurvex_fsm.sv
FSM_TB    := tests/fsm/fsm_tb.sv

export FSM_BUILD FSM_RTL

# Icarus skips the timing paths of the kit models, whose ifnone on edge paths
# it reports once per cell.
IVERILOG  := iverilog -g2012 -gno-specify
KIT_QUIET := { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }

# Closing line of a test log, checked because vvp exits 0 after $finish
PASSED    := grep -qE '^[0-9]+ passed, 0 failed$$'

rtl: $(FSM_BUILD)/aurvex_fsm_cosim.vvp $(FSM_BUILD)/aurvex_fsm.sp
	@awk '$$NF == "cells" { printf "aurvex_fsm: %d cells, %.1f um2\n", $$1, $$2 }' \
	  $(FSM_BUILD)/aurvex_fsm_stat.txt

$(FSM_BUILD):
	mkdir -p $@

$(FSM_BUILD)/aurvex_fsm_cosim.vvp: bench/fsm_cosim.sv $(FSM_RTL) | $(FSM_BUILD)
	$(IVERILOG) -s fsm_cosim -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

$(FSM_BUILD)/aurvex_fsm_syn.v $(FSM_BUILD)/aurvex_fsm.sp &: $(FSM_RTL) rtl/synth.tcl | $(FSM_BUILD)
	yosys -q -l $(FSM_BUILD)/synth.log -c rtl/synth.tcl

$(FSM_BUILD)/fsm_tb_rtl.vvp: $(FSM_TB) $(FSM_RTL) | $(FSM_BUILD)
	$(IVERILOG) -s fsm_tb -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

$(FSM_BUILD)/fsm_tb_netlist.vvp: $(FSM_TB) $(FSM_BUILD)/aurvex_fsm_syn.v
	$(IVERILOG) -s fsm_tb -o $@ $^ $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

test-rtl: $(FSM_BUILD)/fsm_tb_rtl.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_rtl.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_rtl.log

test-netlist: $(FSM_BUILD)/fsm_tb_netlist.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_netlist.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_netlist.log

# ---------------------------------------------------------------------------
# Measurement helpers
# ---------------------------------------------------------------------------

test-python:
	python3 -m pytest -q tests

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

CALIBRATE_TT := $(BUILD)/signoff/aurvex.sim.calibrate/spec/calibrate/tt

sim: rtl
	signoff sim signoff/aurvex.toml calibrate --corner tt
	mkdir -p $(BUILD)/sim
	python3 bench/plot_calibrate.py $(CALIBRATE_TT)/calibrate.dat $(BUILD)/sim/calibrate_tt.png
	@echo "plot: $(BUILD)/sim/calibrate_tt.png"

signoff: rtl
	signoff run signoff/aurvex.toml

test: test-rtl test-netlist test-python signoff
