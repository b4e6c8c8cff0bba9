# Control block through the stock OpenROAD flow on sky130hd (scripts/flow.sh)
FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = sarcap_ctrl
export DESIGN_NICKNAME = sarcap_ctrl

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sarcap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sarcap_ctrl.sdc

# Timing corners
# We take the cold ss view because its flops made it the slower of the two ss views at 1.6 V on
# this block, and the cold ff view because it is the fastest the kit has.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_ties.tcl

# Slack of each corner, for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export OR_SEED = 1
export NUM_CORES = 1
