FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fuse_seq
export DESIGN_NICKNAME = fuse_seq
export PLATFORM = sky130hd

# SOURCES
# Yosys's own Verilog frontend stops with a syntax error in the tap function, so slang reads the RTL.
export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/fuse_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# CORNERS
# Cold libraries at both ends: at 1.60 V the cold slow cells are slower than the hot ones, and at
# 1.95 V the cold fast cells are the faster. The kit ships no 1.62 V, 1.98 V or 125 C library for
# these cells, so these two are the nearest to the ends of the supply and temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
