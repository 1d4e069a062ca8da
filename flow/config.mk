# ------------------------------------------------------------------------------
# config.mk    ORFS settings for the test register
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME     = karto_ctrl
export DESIGN_NICKNAME = karto_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/karto_ctrl.sv)
export SDC_FILE           = $(abspath $(FLOW_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.30

# corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# fill without decaps, which break rule M1.b
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
