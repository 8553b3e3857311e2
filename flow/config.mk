export PLATFORM         = asap7
export DESIGN_NAME      = gazfa_logic
export DESIGN_NICKNAME  = gazfa_logic

export PROJECT_DIR     ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export FLOW_DIR         = $(PROJECT_DIR)/flow

# SOURCES
# synth_cosim.sv only wraps the synth logic for d_cosim, so it stays out of the netlist
export VERILOG_FILES     = $(filter-out %/synth_cosim.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(FLOW_DIR)/constraint.sdc
export GAZFA_SDC         = $(FLOW_DIR)/constraint.sdc

# CELLS
# LVT cells beside the RVT set give repair a faster flavour for the synth logic's carry paths
export ASAP7_USE_VT      = RVT LVT

# SYNTHESIS
# No full-adder extraction, so the adders keep their parallel-prefix carries. The extracted adders
# ripple, and they put the synth logic's carry paths over a nanosecond past QUARTER at the slow corner.
export ADDER_MAP_FILE    =
export ABC_CLOCK_PERIOD_IN_PS = 1960

# CORNERS
# Synthesis maps at the slow corner, and every later step repairs both
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# PLACEMENT
# One site of padding on each side of every cell, so that no two cells abut. Pin access then has far
# fewer patterns of neighbouring cells to solve, about 20 s of CPU in place of 130 s in each of global
# and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
# The post-CTS repair runs in post_cts.tcl, once the SDC has been read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 0

# ROUTING
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Global routing is allowed to finish with overflow, and the detailed router stops after a bounded
# number of passes, so that a layout that cannot be routed ends in counted violations, not a crash.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -allow_congestion -verbose
export DETAILED_ROUTE_END_ITERATION = 12
