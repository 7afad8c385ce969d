# clkctl through the stock ORFS flow on ihp-sg13g2, run by benches/flow.py
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = clkctl
export DESIGN_NICKNAME = clkctl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/clkctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/clkctl.sdc

# Repair and report at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA       = 0 0 140 140
export CORE_AREA      = 20 20 120 120
export PLACE_DENSITY  = 0.60

# Liberty's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter global routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
