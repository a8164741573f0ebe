# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow of cqc_logic on IHP SG13G2
# ----------------------------------------------------------------------------

export DESIGN_NAME     = cqc_logic
export DESIGN_NICKNAME = cqc_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ABC maps against the slow corner at the fastest clock's period (mon)
export LIB_FILES              = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 5000
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# One empty site beside each cell eases Metal2 pin access for the router
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE  = 8

# Left to itself the tree is built of sg13g2_buf_16, whose input and
# internal power dominate a tree of eight sinks a buffer
export CTS_BUF_LIST      = sg13g2_buf_4
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------

export FASTROUTE_TCL        = $(FLOW_DIR)fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_corners.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
