# SAR logic on the stock ORFS flow

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang

# The post-CTS hook reads the SDC again, after the flow has unset SDC_FILE
export SAR_LOGIC_SDC = $(PROJECT_DIR)/flow/sar_logic.sdc
export SDC_FILE = $(SAR_LOGIC_SDC)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Core on the site and row grid, 28 rows, about half full after synthesis. The margins of
# 17.76 and 17.64 um hold the platform's power ring and keep the die on the track grid.
export DIE_AREA = 0 0 142.08 142.38
export CORE_AREA = 17.76 18.90 124.32 124.74
export PLACE_DENSITY = 0.65

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# router iterations
export DETAILED_ROUTE_END_ITERATION = 64
