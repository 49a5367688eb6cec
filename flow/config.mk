# ----------------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for pk_ctrl
# ----------------------------------------------------------------------------
# DESIGN_CONFIG is given as an absolute path, so the sources are found from
# any working folder.

PK_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PK_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = pk_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PK_FLOW_DIR)/../rtl/pk_ctrl.sv
export SDC_FILE           = $(PK_FLOW_DIR)/pk_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.6

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PK_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(PK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.3

# fixed seed
export OR_SEED            = 1
