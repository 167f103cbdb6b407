# ==============================================================================
# config.mk    OpenROAD flow settings for the trim engine
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_engine.sv
export SDC_FILE           = $(FLOW_DIR)/trim_engine.sdc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named here.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 10 10 110 110
export PLACE_DENSITY = 0.50
