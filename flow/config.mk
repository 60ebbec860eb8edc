# redramp trim engine on sky130hd, for the stock OpenROAD-flow-scripts flow (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = redramp_trim
export PLATFORM    = sky130hd

# Sources
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# We time at ss 1.60 V -40 C and ff 1.95 V -40 C. At these voltages the cold libraries are the
# slower ss (temperature inversion) and give the smaller hold slack of the two ff ones.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Tie cell padding at each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/conb_padding.tcl

# Slack of each corner in the finish stage
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
