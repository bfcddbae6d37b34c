# dumrx logic on asap7
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = dumrx_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/dumrx_logic.sdc

# Synthesis maps onto the slow library, and every later step repairs both corners.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# floorplan and placement, with room for the router
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# no drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# repair to 10 ps beyond zero hold slack at both corners
export HOLD_SLACK_MARGIN = 10

# Delay the word clock after the tree is built, then repair timing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/word_clock_delay.tcl

# super-low-threshold cells, for the CDR's path from the handed-over word to the interpolator controls
export ASAP7_USE_VT = SLVT
