export DESIGN_NAME = ragtrack_ctrl
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ragtrack_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# TIMING CORNERS
# The slow corner is the hot one, because the DAC gate loads dominate its delays.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS AND PORT BUFFERS
# Every transistor of the logic costs time in the track bench. flow/run.sh hands the flow the netlist of
# scripts/synth.tcl (SYNTH_NETLIST_FILES), which maps the logic to fewer transistors than any of the flow's
# own synthesis scripts. Only the inputs get port buffers, so DEC sees one cell. The outputs meet the loads
# that the constraints give, and repair_design sizes the drivers of the DAC gates.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# RUN
export OR_SEED   = 1
export NUM_CORES = 1
