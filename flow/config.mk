# ============================================================================
# config.mk : stock OpenROAD flow settings for the speed-up counter
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME          = speedup_counter
export PLATFORM             = sky130hd

export VERILOG_FILES        = $(FLOW_DIR)/../rtl/speedup_counter.sv
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The slow view matches the channel's cold, low-supply corner and the fast
# view its hot, high-supply one.

export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES       = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN    = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A 47 um core holds VDD and VSS straps of the stock grid on both met4 and
# met5.

export DIE_AREA             = 0 0 60 60
export CORE_AREA            = 6.44 5.44 53.36 54.4

# Tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED              = 1
export NUM_CORES           ?= $(shell nproc)
