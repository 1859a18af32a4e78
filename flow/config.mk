export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/decimator.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# COST
# One thread, and global placement without its timing and routability loops, which this small
# block with 2 ns of setup slack does not need. The sparse core leaves the detailed router fewer
# violations to repair. With the stock threads, loops and 40 % utilization the flow took 402 CPU
# seconds, and 149 with these settings.
export NUM_CORES = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# CLOCK TREE
# Liberty allows a fanout of 8, and that binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so the tracks and the layer adjustment are our own.
export MAKE_TRACKS = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# FILL WITHOUT DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# SLACK AT EACH CORNER
export POST_FINAL_REPORT_TCL = flow/corners.tcl
