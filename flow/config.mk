# bridl_ctrl on sky130hd through the stock ORFS flow

ifeq ($(BRIDL_ROOT),)
export BRIDL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export DESIGN_NAME = bridl_ctrl
export PLATFORM    = sky130hd

# Sources, as the logic bench reads them
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(BRIDL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(BRIDL_ROOT)/flow/bridl_ctrl.sdc

# The stock rule reads 12.5 from the SDC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 12500

# Timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The port delays count from the built tree, so timing repair after CTS runs in our own hook, once the SDC
# has been read again with the tree in place. SDC_FILE is unset by then, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export BRIDL_SDC              = $(SDC_FILE)
export POST_CTS_TCL           = $(BRIDL_ROOT)/flow/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(BRIDL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL          = $(BRIDL_ROOT)/flow/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BRIDL_ROOT)/flow/padding.tcl
