# cal_sar through the stock OpenROAD flow, ihp-sg13g2, slow and fast corners.
# Read by rtl/flow/flow.sh, which sets FLOW_SOURCES to this folder's parent's parent.
export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCES)/rtl/cal_sar.sv
export SDC_FILE = $(FLOW_SOURCES)/rtl/flow/cal_sar.sdc
# the platform reads the period from "set clk_period", which this SDC does not use
export ABC_CLOCK_PERIOD_IN_PS = 20000
# The stock reader takes most of the .sv; slang takes all of it.
export SYNTH_HDL_FRONTEND = slang

# both corners repaired and reported, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 130 cells: a small core, rings as the platform draws them
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 in x, 0.42 in y), and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_SOURCES)/rtl/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/rtl/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
