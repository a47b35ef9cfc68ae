# mist_quad_ctrl on the stock ORFS asap7 platform

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = mist_quad_ctrl
export DESIGN_NICKNAME = mist_quad_ctrl

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mist_quad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
# The platform synthesises at its fast Liberty unless told otherwise, so synthesis takes the slow one, and
# placement, tree and routing repair see both.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair margins, ps
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 20

# slack of each check at its own corner, after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
