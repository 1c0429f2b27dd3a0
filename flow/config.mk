# ==============================================================================
# config.mk : OpenROAD flow settings of duiq_cal
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = duiq_cal
export DESIGN_NICKNAME    = duiq_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/duiq_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export CAL_SDC            = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps with the typical Liberty, at which the cells are about 2.5 times
# faster than at the slow view, so it aims at half the period.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# early reaches the trim register late in the cycle. synth_keep.tcl moves its
# select into a module of its own, so that the select stays the last gate
# ahead of the register.
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/synth_keep.tcl
export SYNTH_KEEP_MODULES     = duiq_cal_select

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The slow view is colder and lower than the specification's 1.62 V, -20 C
# corner, because the cells are slower cold than hot at 1.6 V. The fast view
# is colder than its -20 C, and 30 mV under its 1.98 V (the kit's highest).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The port delays follow the built tree, so the SDC is read again after it and
# the repair is run from there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
