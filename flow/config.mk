export DESIGN_NAME = ragtrack_ctrl
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/ragtrack_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The slow corner is the hot one, because the DAC gate loads dominate its delays.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS AND PORT BUFFERS
# Every transistor of the logic costs time in the track bench. Of the flow's synthesis options, -noabc
# with the speed script gave the fewest, and the ports get the smallest buffer. repair_design sizes up
# those that drive the DACs.
export SYNTH_ARGS        = -noabc
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# RUN
export OR_SEED   = 1
export NUM_CORES = 1
