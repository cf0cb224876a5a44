# ---------------------------------------------------------------------------
# config_common.mk  Flow settings shared by both logic parts
# ---------------------------------------------------------------------------

export PLATFORM           = ihp-sg13g2
export FLOW_DIR          := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export ROOT_DIR          := $(abspath $(FLOW_DIR)/..)

# Synthesis from the RTL
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ROOT_DIR)/rtl/$(DESIGN_NAME).sv
export SDC_FILE           = $(FLOW_DIR)/$(DESIGN_NAME).sdc

# Timing at both ends of the kit
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# Liberty limits every driver to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Tracks on the cells' own grid
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Fill cells only
# The kit's decap cells leak by gate tunnelling in power-down.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Hand-placed kit cells
export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/keep_cells.tcl

export OR_SEED            = 7
