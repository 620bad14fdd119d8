# Lobira controller on ihp-sg13g2, for the stock ORFS Makefile

LOBIRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lobira_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOBIRA_FLOW)/../rtl/lobira_controller.sv
export SDC_FILE = $(LOBIRA_FLOW)/lobira_controller.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 170 170
export CORE_AREA = 20 20 150 150
export PLACE_DENSITY = 0.75

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so we lay our own, and global routing keeps 30% of each layer
# free for the detailed router.
export MAKE_TRACKS = $(LOBIRA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LOBIRA_FLOW)/fastroute.tcl

# Decap cells break rule M1.b of the kit's deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 1
