export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export CTRL_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(CTRL_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints travel under a name of their own
export CTRL_SDC = $(FLOW_DIR)/ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8900

# corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
# a site either side of every cell halves the router's pin access time and eases its first pass
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
# the platform's grid drops a stack of vias from each TopMetal1 strap to every rail it
# crosses, and the router spent two minutes on one spacing error beside such a stack, so
# the rails of a block this small are fed from the ring alone
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
