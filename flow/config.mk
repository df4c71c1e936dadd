# ORFS design configuration of sar_logic on sky130hd
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/sar_logic.sdc

# Repair at both ends of the range. At 1.6 V the ss cells are slower at -40 C than at 100 C on
# this block, and the ff cells are fastest at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
