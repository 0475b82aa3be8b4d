FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

export VERILOG_FILES         = $(abspath $(FLOW_DIR)/../rtl/sar_cal.sv)
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(FLOW_DIR)/constraint.sdc
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# TIMING CORNERS
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C lie outside the column's
# 1.71 V to 1.89 V and -40 C to 85 C on both sides.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# ROUTING
export OR_SEED = 1
