# Trim logic on sky130hd through the stock flow, timed at the slow and fast corners

export DESIGN_NAME     = xo_trim
export DESIGN_NICKNAME = xo_trim
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/xo_trim.sv
export SDC_FILE      = $(TRIM_ROOT)/flow/constraint.sdc

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
