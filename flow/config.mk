export DESIGN_NAME = velring_ctrl
export PLATFORM    = ihp-sg13g2

export VELRING_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VELRING_FLOW = $(VELRING_ROOT)/flow

export VERILOG_FILES = $(wildcard $(VELRING_ROOT)/rtl/*.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VELRING_FLOW)/velring_ctrl.sdc
# the platform reads the first -period in the SDC, which is the reference's
export ABC_CLOCK_PERIOD_IN_PS = 6667

# both extremes, from the kit itself
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# tracks on the cells' grid, and routing resources
export MAKE_TRACKS = $(VELRING_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(VELRING_FLOW)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree is done by the POST_CTS_TCL, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VELRING_FLOW)/post_cts.tcl
export VELRING_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
