# ORFS design configuration of the pixel-select sequencer

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = scan_sequencer
export DESIGN_NICKNAME = scan_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/scan_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/scan_sequencer.sdc

# corners and repair margins
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# die
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# routing grid
# The platform's tracks miss the cells' grid (0.48 um sites, rows on a 0.42 um pitch), so they are
# laid again on it. FastRoute then runs with a layer adjustment of 0.3 in place of 0.05.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves hold at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is done in post_cts.tcl, once the port budgets can follow the tree.
# ORFS unsets SDC_FILE before that stage, so the path travels under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Decap cells break M1.b of the kit's deck, so only plain fill is placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
