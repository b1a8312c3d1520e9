# hurtleclk_ctrl on the kit's stock asap7 flow
export PLATFORM           = asap7
export DESIGN_NAME        = hurtleclk_ctrl
export HURTLECLK_FLOW    := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(sort $(wildcard $(HURTLECLK_FLOW)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The cnt_tap counter sets the pace, so ABC maps to its period, and its incrementer is
# left to ABC rather than to the kit's half-adder chain, which ripples too slowly.
export ABC_CLOCK_PERIOD_IN_PS = 440
export ADDER_MAP_FILE =

# The CTS step unsets SDC_FILE, and the post-tree hook sources the constraints again.
export SDC_FILE      = $(HURTLECLK_FLOW)constraint.sdc
export HURTLECLK_SDC = $(HURTLECLK_FLOW)constraint.sdc

# corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# repair
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HURTLECLK_FLOW)post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(HURTLECLK_FLOW)corner_report.tcl
