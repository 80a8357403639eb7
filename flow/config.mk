# ----------------------------------------------------------------------
# config.mk   Stock asap7 flow settings of the receiver logic
# ----------------------------------------------------------------------

KIEBITZ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic

export VERILOG_FILES      = $(sort $(wildcard $(KIEBITZ_ROOT)/rtl/*.sv))
export SDC_FILE           = $(KIEBITZ_ROOT)/flow/constraint.sdc
export KIEBITZ_SDC        = $(SDC_FILE)

# The default reader stops at rx_codes.sv's sized casts
export SYNTH_HDL_FRONTEND = slang

# The word clock is defined on the buffer that this keeps
export PRE_FLOORPLAN_TCL  = $(KIEBITZ_ROOT)/flow/keep_clock_buffer.tcl

# Synthesis at the slow corner, repair at both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.50

# Timing repair after the tree runs from POST_CTS_TCL, so the SDC's
# generated clock is read again once ::clock_tree_built is set
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(KIEBITZ_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 20

# Each step's metric reports time both corners again; flow.py times the
# block itself
export SKIP_REPORT_METRICS = 1
