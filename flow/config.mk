# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow configuration of ts_phase
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = ts_phase
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ts_phase.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# on the 0.46 um site and 2.72 um row grid
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.5

# Timing-driven placement removes buffers and port buffering puts smaller
# ones at the ports, which would replace the five buf_4 phase drivers that
# synthesis kept. Both are turned off, so the drivers reach the layout.
export GPL_TIMING_DRIVEN  = 0
export DONT_BUFFER_PORTS  = 1

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
