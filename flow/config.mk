# ============================================================================
# config.mk   OpenROAD flow settings for cal_search on sky130hd
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = cal_search
export DESIGN_NICKNAME = cal_search
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_DIR)/../rtl/cal_search.sv
export SDC_FILE        = $(FLOW_DIR)/cal_search.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The Liberty sets bracket 1.7 to 1.9 V and -40 to 85 C. The slow set is
# characterised at 1.60 V, the nearest below 1.7 V.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, placement and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100
