# duidac_logic through the stock flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = duidac_logic
export DESIGN_NICKNAME = duidac_logic
export PLATFORM        = ihp-sg13g2

# Design
export VERILOG_FILES      = $(PROJECT)/rtl/duidac_logic.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both Liberty corners, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: the power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing on the cells' own track grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 7
export NUM_CORES = 2
