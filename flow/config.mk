# Calibration logic flow setup

export CAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(CAL_FLOW_DIR)/../rtl/cal_fsm.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_FLOW_DIR)/cal_fsm.sdc

# Floorplan
export CORE_UTILIZATION = 40

# Timing corners
# The flow repairs and times both corners in every OpenROAD session. The
# cold fast library at 1.95 V is the nearest one to the fast corner's 1.98 V.
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold beyond zero so that routing detours keep a positive slack
export HOLD_SLACK_MARGIN = 0.1

# Corner report
export POST_FINAL_REPORT_TCL = $(CAL_FLOW_DIR)/corner_slack.tcl
