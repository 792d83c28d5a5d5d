# ------------------------------------------------------------------
# config.mk: OpenROAD flow setup of the sequencer
# ------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT     ?= /opt/pdk
LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------

export DESIGN_NAME   = sequencer
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

# ss at -40 C is slower than ss at 100 C (temperature inversion at 1.6 V),
# and ff at -40 C is faster than ff at 100 C, so the cold libraries bound
# the channel's -20 to 85 C range on both sides.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and run
# ------------------------------------------------------------------

export CORE_UTILIZATION = 40

export OR_SEED   = 1
export NUM_CORES = 2
