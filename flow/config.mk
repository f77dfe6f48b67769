export ANSWER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = answer
export DESIGN_NICKNAME = answer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ANSWER_FLOW_DIR)/../rtl/answer.sv
export SDC_FILE = $(ANSWER_FLOW_DIR)/answer.sdc
export ANSWER_SDC = $(ANSWER_FLOW_DIR)/answer.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the platform grid needs a core at least 54 um wide for its TopMetal straps
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ANSWER_FLOW_DIR)/post_cts.tcl

export MAKE_TRACKS = $(ANSWER_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(ANSWER_FLOW_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
