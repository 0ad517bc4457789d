export PLATFORM     = asap7
export DESIGN_NAME  = pll_ctrl
export FLOW_DIR    := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_DIR)../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)pll_ctrl.sdc

# synthesis maps at the slow corner; repair sees slow and fast together
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
# hold is repaired 10 ps past zero because the flow times both corners in one session, and the
# sign-off one at a time
export HOLD_SLACK_MARGIN = 10

# floorplan and placement
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
# padding leaves every cell's pins free of its neighbours, so pin access finds far fewer patterns
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# routing
export MAX_ROUTING_LAYER   = M5
# The detailed router takes the access points that global routing stored instead of searching
# them again. These arguments replace the stock ones, which are the same without -no_pin_access.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1
