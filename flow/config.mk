export DESIGN_NAME = arrevo_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/arrevo_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# SDC_FILE is cleared before CTS, so post_cts.tcl finds the constraints here
export SEQUENCER_SDC = $(DESIGN_DIR)/constraint.sdc

# Corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# Timing repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Leakage is stated at 100 C, far above the hold corner's -40 C
export LEAKAGE_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
