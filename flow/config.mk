# sequencer on sky130hd

export SEQUENCER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the SDC under a name of our own, because the CTS stage erases SDC_FILE
export SEQUENCER_SDC = $(SEQUENCER_FLOW_DIR)/sequencer.sdc

# Give ABC the period in picoseconds, because the flow takes the SDC's 100 ns as 100 ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Corners
SEQUENCER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl
