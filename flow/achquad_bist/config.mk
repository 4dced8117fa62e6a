BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_ROOT     := $(abspath $(BIST_FLOW_DIR)/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = achquad_bist
export DESIGN_NICKNAME = achquad_bist
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BIST_ROOT)/rtl/achquad_bist.sv
export SDC_FILE      = $(BIST_FLOW_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# CORNERS
# The flow repairs the slow and the fast corner together, the two that the script times
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.2
