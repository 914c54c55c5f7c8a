# ==============================================================================
# config.mk   ORFS design configuration of the sinc3 decimator
# ==============================================================================

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME           = ganvar_sinc3
export DESIGN_NICKNAME       = ganvar_sinc3
export PLATFORM              = ihp-sg13g2

export VERILOG_FILES         = $(PROJECT_DIR)/logic/ganvar_sinc3.sv
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(FLOW_DIR)/ganvar_sinc3.sdc

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------

export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns, so the margin survives the final extraction.
export HOLD_SLACK_MARGIN     = 0.1

# Each corner's worst slack, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 30
export PLACE_DENSITY         = 0.65

# Tracks on the cells' grid
export MAKE_TRACKS           = $(FLOW_DIR)/tracks.tcl

# Decap cells are left out of the fill, which the flow places after
# detailed routing.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets as well
export CTS_CLUSTER_SIZE      = 8
export CTS_BUF_DISTANCE      = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
