# Mode sequencer on sky130hd

export DESIGN_NAME = mode_sequencer
export DESIGN_NICKNAME = mode_sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/mode_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map without ABC, the setting that runs on the build host
export SYNTH_ARGS = -noabc

# Repair timing at both corners, not just the platform's typical one
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, so that the synchronizer hops keep a margin at the fast corner
export HOLD_SLACK_MARGIN = 0.1

# Floorplan, with the core's edges on the site grid (0.46 by 2.72 um)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.55

# Fix the router's seed so that runs repeat, and share the host
export OR_SEED = 1
export NUM_CORES ?= 2
