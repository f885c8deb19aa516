# ORFS design configuration of the sinc3 decimator on sky130hd
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sinc3_decimator.sdc
export DECIMATOR_SDC = $(FLOW_DIR)/sinc3_decimator.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Slow and fast corners, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The SDC is read again once the tree is built, so that repair sees propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES ?= 2
