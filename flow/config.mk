# sahel_logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sahel_logic
export PLATFORM = sky130hd

# Design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sahel_logic.sv \
                       $(PROJECT_DIR)/rtl/sahel_cal.sv \
                       $(PROJECT_DIR)/rtl/sahel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sahel_logic.sdc

# ORFS would take ABC's period in picoseconds from the SDC's first -period,
# which is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 100000

# The post-CTS hook reads the SDC again, when SDC_FILE is no longer set
export SAHEL_LOGIC_SDC = $(SDC_FILE)

# Timing corners
# Both libraries lie beyond the channel's supply range, and both are the
# cold ones: at 1.60 V the kit's cells are slower cold than hot, and at
# 1.95 V faster.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair
# The tree's own timing repair is skipped. The hook repairs instead, once the
# port budgets count from the registers' mean clock arrival.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
