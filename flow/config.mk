# Test counter on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_counter
export DESIGN_NICKNAME = test_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_counter.sv
export SDC_FILE = $(FLOW_DIR)/test_counter.sdc

# Repair and time the slow and fast ends of the supply and temperature range
# Of the kit's views, ss at 1.60 V and -40 C gave the least setup slack, and ff at 1.95 V and
# 100 C the least hold slack, on this block.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Report each corner on its own, since the stock reports give the worse of the two
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
