# ------------------------------------------------------------------------------
# config.mk -- stock flow settings for the READY sequencer
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk

project := $(abspath $(dir $(DESIGN_CONFIG))..)
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = corvane_seq
export PLATFORM      = sky130hd
export VERILOG_FILES = $(project)/rtl/corvane_seq.sv
export SDC_FILE      = $(project)/flow/constraint.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
