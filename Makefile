# ---------------------------------------------------------------------------
# Makefile  Aurvex build and test targets
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

PDK_ROOT    ?= /opt/pdk
CELLS       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := $(CELLS)/verilog/sg13g2_udp.v $(CELLS)/verilog/sg13g2_stdcell.v
BUILD       := build

export CELLS PDK_ROOT

.PHONY: all rtl test-rtl test-netlist test-python sim signoff test
.PHONY: layout layout-png pex signoff-core crossings datasheet-curves venv

all: rtl

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

# The tests and plots import pytest, matplotlib and klayout. An externally
# managed system Python (PEP 668) refuses to pip install them, so they go into
# a virtual environment of the project's own.
VENV          := $(BUILD)/venv
VENV_PYTHON   := $(VENV)/bin/python
VENV_PACKAGES := pytest matplotlib klayout
VENV_STAMP    := $(VENV)/packages.stamp

# The stamp is remade whenever one of the packages can no longer be found,
# not only when it is absent.
VENV_MISSING := $(shell $(VENV_PYTHON) -c 'import importlib.util, sys; \
  sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))' \
  $(VENV_PACKAGES) 2>/dev/null || echo missing)

# The rule and antenna checks that signoff runs call python3 from PATH and
# import klayout, so the environment goes first on PATH for every recipe.
export PATH := $(abspath $(VENV))/bin:$(PATH)

venv: $(VENV_STAMP)

$(VENV_STAMP): $(if $(VENV_MISSING),FORCE)
	@python3 -c 'import ensurepip' 2>/dev/null || { \
	  echo "venv: python3 lacks ensurepip, install the Debian package python3-venv" >&2; \
	  exit 1; }
	$(VENV_PYTHON) -m pip --version >/dev/null 2>&1 || python3 -m venv --clear $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

FORCE:

# ---------------------------------------------------------------------------
# Search logic: switched FSM, always-on part and their top
# ---------------------------------------------------------------------------

FSM_BUILD := $(BUILD)/fsm
FSM_PARTS := rtl/aurvex_fsm.sv rtl/aurvex_aon.sv
FSM_RTL   := $(FSM_PARTS) rtl/aurvex_logic.sv
FSM_SYN   := $(FSM_BUILD)/aurvex_fsm_syn.v $(FSM_BUILD)/aurvex_aon_syn.v
FSM_SPICE := $(FSM_BUILD)/aurvex_fsm.sp $(FSM_BUILD)/aurvex_aon.sp
FSM_TB    := tests/fsm/fsm_tb.sv
FSM_TASKS := tests/fsm/check_tasks.svh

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

$(FSM_BUILD)/fsm_tb_rtl.vvp: $(FSM_TB) $(FSM_TASKS) $(FSM_RTL) | $(FSM_BUILD)
	$(IVERILOG) -I tests/fsm -s fsm_tb -o $@ $(filter %.sv %.v,$^) $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

$(FSM_BUILD)/fsm_tb_netlist.vvp: $(FSM_TB) $(FSM_TASKS) rtl/aurvex_logic.sv $(FSM_SYN)
	$(IVERILOG) -I tests/fsm -s fsm_tb -o $@ $(filter %.sv %.v,$^) $(CELL_MODELS) 2>&1 | $(KIT_QUIET)

test-rtl: $(FSM_BUILD)/fsm_tb_rtl.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_rtl.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_rtl.log

test-netlist: $(FSM_BUILD)/fsm_tb_netlist.vvp
	vvp -n $< | tee $(FSM_BUILD)/fsm_tb_netlist.log
	@$(PASSED) $(FSM_BUILD)/fsm_tb_netlist.log

# ---------------------------------------------------------------------------
# Routed search logic, stock OpenROAD flow
# ---------------------------------------------------------------------------

FLOW_BUILD := $(BUILD)/flow
FLOW_SPICE := $(FLOW_BUILD)/aurvex_fsm.sp $(FLOW_BUILD)/aurvex_aon.sp

.PHONY: flow

# Both parts routed, about three minutes on two cores
flow: $(FLOW_SPICE)

$(FLOW_SPICE) &: $(FSM_PARTS) $(FSM_SPICE) $(wildcard flow/*)
	flow/run.sh $(FLOW_BUILD) --spice

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3
DRAWN      := core
GDS        := $(BUILD)/gds
CORE_GDS   := $(GDS)/core.gds
ANTENNA    := $(BUILD)/antenna

# Every block in DRAWN is drawn by layout/<block>.py and checked by the kit's
# antenna deck. Always redrawn, in half a second, so a patched script is never
# missed.
# The kit's PCell library writes its preprocessed modules to the temporary
# folder under fixed names and deletes them after loading, so two builds side
# by side (the fault checks) can delete each other's. Each build therefore
# takes a temporary folder of its own.
LAYOUT_TMP := $(abspath $(BUILD))/tmp

layout: $(VENV_STAMP)
	mkdir -p $(LAYOUT_TMP)
	for cell in $(DRAWN); do \
	  TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/$$cell.py $(GDS)/$$cell.gds; \
	  TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/antenna.py $(GDS)/$$cell.gds --topcell $$cell \
	    --run-dir $(ANTENNA)/$$cell; \
	done

layout-png: layout $(VENV_STAMP)
	$(VENV_PYTHON) layout/plot.py $(CORE_GDS) doc/img/core_layout.png

# Magic's extraction of the drawn core, and the same with its parallel fingers
# merged, which the whole-circuit benches simulate
PEX_CORE := $(BUILD)/pex/core.spice

pex: layout
	signoff extract signoff/core.toml core
	mkdir -p $(dir $(PEX_CORE))
	python3 layout/merge_parallel.py $(BUILD)/extracted/core.spice $(PEX_CORE)

signoff-core: layout $(VENV_STAMP)
	signoff run signoff/core.toml

# ---------------------------------------------------------------------------
# Measurement helpers
# ---------------------------------------------------------------------------

test-python: $(VENV_STAMP)
	$(VENV_PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

CALIBRATE_TT := $(BUILD)/signoff/aurvex.sim.calibrate/spec/calibrate/tt

sim: rtl pex $(VENV_STAMP)
	signoff sim signoff/aurvex.toml calibrate --corner tt
	mkdir -p $(BUILD)/sim
	$(VENV_PYTHON) bench/plot_calibrate.py $(CALIBRATE_TT)/calibrate.dat $(BUILD)/sim/calibrate_tt.png
	@echo "plot: $(BUILD)/sim/calibrate_tt.png"

signoff: rtl pex flow $(VENV_STAMP)
	signoff run signoff/aurvex.toml

# Corner crossings, run once outside CI, figures kept in doc/crossings.rst
crossings: rtl pex flow
	signoff run crossings/aurvex_crossings.toml

# ---------------------------------------------------------------------------
# Datasheet sweeps
# ---------------------------------------------------------------------------

DATASHEET         := $(BUILD)/datasheet
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
DATASHEET_LOADS   := 6,7,8,9,10,11,12,13,14,15,16,17,18

# Outside CI. Two ngspice runs at a time, about a minute in all.
datasheet-curves: pex $(VENV_STAMP)
	signoff sim signoff/aurvex.toml negres_load -j 2 --corner $(DATASHEET_CORNERS) \
	  --at load_pf=$(DATASHEET_LOADS) --out $(DATASHEET)/negres_load
	signoff sim signoff/core.toml negres -j 2 --corner $(DATASHEET_CORNERS) \
	  --out $(DATASHEET)/negres_extracted
	signoff sim signoff/aurvex.toml squarer_noise -j 2 --corner $(DATASHEET_CORNERS) \
	  --out $(DATASHEET)/squarer_noise
	signoff sim signoff/aurvex.toml comparator_offset -j 2 --corner tt --samples 10 \
	  --out $(DATASHEET)/comparator_offset
	$(VENV_PYTHON) bench/datasheet_curves.py $(DATASHEET) doc/img/negres_load.png \
	  | tee $(DATASHEET)/tables.rst

# ---------------------------------------------------------------------------
# Datasheet waveforms
# ---------------------------------------------------------------------------

CALIBRATE_CORNERS ?= tt
CALIBRATE_SIM     = signoff sim signoff/aurvex.toml calibrate -j 2 --corner $(CALIBRATE_CORNERS) \
                      --out $(DATASHEET)/calibrate
STARTUP_SIM       = signoff sim signoff/aurvex.toml startup -j 2 --corner $(DATASHEET_CORNERS) \
                      --out $(DATASHEET)/startup

# RUN names one folder that holds both benches, such as build/signoff/aurvex
RUN           ?=
CALIBRATE_RUN ?= $(or $(RUN),$(DATASHEET)/calibrate)
STARTUP_RUN   ?= $(or $(RUN),$(DATASHEET)/startup)

.PHONY: datasheet-waveforms datasheet-plots

# Outside CI. The commit is stamped before each run, since signoff empties
# the output folder, and moved in beside the waveforms afterwards.
# About 25 minutes at tt alone.
datasheet-waveforms: rtl pex $(VENV_STAMP)
	$(VENV_PYTHON) bench/plot_waveforms.py stamp $(DATASHEET)/calibrate.record $(CALIBRATE_SIM)
	$(CALIBRATE_SIM)
	mv $(DATASHEET)/calibrate.record $(DATASHEET)/calibrate/run_record.txt
	$(VENV_PYTHON) bench/plot_waveforms.py stamp $(DATASHEET)/startup.record $(STARTUP_SIM)
	$(STARTUP_SIM)
	mv $(DATASHEET)/startup.record $(DATASHEET)/startup/run_record.txt
	$(MAKE) datasheet-plots

datasheet-plots: $(VENV_STAMP)
	$(VENV_PYTHON) bench/plot_waveforms.py plot $(CALIBRATE_RUN) $(STARTUP_RUN) doc/img

test: test-rtl test-netlist layout test-python signoff-core signoff

# ---------------------------------------------------------------------------
# Model records, outside CI
# ---------------------------------------------------------------------------

MODEL_PARAMS  := tests/cases/model_params_tt.txt
MODEL_SAMPLES := tests/cases/detector_threshold_samples.txt

.PHONY: model-records drift load-range

# About 16 minutes on one core, most of it the WAIT 11 and 12 runs at Q 50000
model-records:
	python3 model/records.py $(MODEL_PARAMS) $(MODEL_SAMPLES) $(BUILD)/model doc/model_records.rst

# ---------------------------------------------------------------------------
# Operating limits, outside CI
# ---------------------------------------------------------------------------

LIMITS := $(BUILD)/limits

# Each corner's calibrated code (extracted core with the XOUT level servo,
# calibrate runs of commit 64462f9) at its own corner and at the far end of
# temperature and supply. Six to ten CPU-minutes a run.
CODE_TT      := 17
CODE_SS_HOT  := 20
CODE_SS_COLD := 19
CODE_FF_COLD := 16

drift: pex $(VENV_STAMP)
	signoff sim signoff/aurvex.toml frozen_code -j 3 --corner tt --at code=$(CODE_TT) \
	  --at temp=27,-40,85 --out $(LIMITS)/drift_tt
	signoff sim signoff/aurvex.toml frozen_code -j 2 --corner ss_hot,ss_cold \
	  --at code=$(CODE_SS_HOT) --out $(LIMITS)/drift_code_ss_hot
	signoff sim signoff/aurvex.toml frozen_code -j 2 --corner ss_hot,ss_cold \
	  --at code=$(CODE_SS_COLD) --out $(LIMITS)/drift_code_ss_cold
	signoff sim signoff/aurvex.toml frozen_code -j 3 --corner ff_cold --at code=$(CODE_FF_COLD) \
	  --at temp=-40,85 --at vdd=1.32,1.08 --out $(LIMITS)/drift_ff
	$(VENV_PYTHON) bench/limits_tables.py drift $(LIMITS)/drift_*

# Calibrate bench at other loads, board and crystal retuned by bench/xtal.sp.
# About 20 CPU-minutes a run.
LOADS_TT     := 4,6,14,18
LOADS_SS_HOT := 4,6,14,15,16,18

load-range: rtl pex $(VENV_STAMP)
	signoff sim signoff/aurvex.toml calibrate -j 3 --corner tt --at load_pf=$(LOADS_TT) \
	  --out $(LIMITS)/load_tt
	signoff sim signoff/aurvex.toml calibrate -j 3 --corner ss_hot --at load_pf=$(LOADS_SS_HOT) \
	  --out $(LIMITS)/load_ss_hot
	$(VENV_PYTHON) bench/limits_tables.py load $(LIMITS)/load_tt $(LIMITS)/load_ss_hot
