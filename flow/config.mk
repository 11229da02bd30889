# gs_logic through the stock flow, with GS_ROOT the project's root (flow/run.sh sets it)
export DESIGN_NAME = gs_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GS_ROOT)/rtl/gs_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GS_ROOT)/flow/gs_logic.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(GS_ROOT)/flow/make_tracks.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, in post_cts.tcl, which sources the SDC again with the tree built.
# SDC_FILE is gone by then, so the path goes under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GS_ROOT)/flow/post_cts.tcl
export GS_SDC_FILE = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Routing keeps the platform's layer adjustment of 0.05. On this block 0.3 took the detailed router
# 84 s and five passes against 50 s and four.

# The platform's decap cells stay out of the fillers, a known IHP trap of sign-off's layout checks.
# The kit's KLayout decks, minimal and maximal, find only the density rules of a lone block either way.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack of each corner, unplaced cells and unrouted nets
export POST_FINAL_REPORT_TCL = $(GS_ROOT)/flow/final.tcl
