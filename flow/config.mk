FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = sauqpll_ctrl
export DESIGN_NICKNAME = sauqpll_ctrl

export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# synthesis maps for the slow corner, and repair works on both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# ps, as in the SDC
export HOLD_SLACK_MARGIN = 20

export SKIP_LAST_GASP = 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
