# chop_seq through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2).
# Run by flow/run.sh, which sets WORK_HOME outside the flow's own tree.
# The corner settings follow the sign-off's notes for a stock flow on this kit.
export DESIGN_NAME     = chop_seq
export DESIGN_NICKNAME = chop_seq
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)../rtl/chop_seq.sv
export SDC_FILE        = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# some 40 cells: a small core, room for the clock tree and the repairs
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# the flow repairs setup at the slow corner and hold at the fast one, not at typical alone
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the clock tree's leaves; the root needs a buffer distance
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# routing tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1 to Metal5) and a lighter
# layer adjustment than the platform's
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a machine shared with simulations: two threads
export NUM_CORES ?= 2
