# Trim logic on sky130hd through the stock flow (run by flow/run_flow.sh)
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CENSLEW_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(CENSLEW_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's generic ABC pass inside synth is skipped, because it is slow on
# adders. The flow still maps to cells with its own ABC script.
export SYNTH_ARGS = -noabc

# Slow is the cold corner, because at 1.60 V the kit's cells are slower at
# -40 C than at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35

# Hold is repaired 100 ps past zero, because routing moves it after repair.
# Repair after the tree runs in POST_CTS_TCL, once the SDC has set its port
# budgets against the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export CENSLEW_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl

export NUM_CORES = 2
