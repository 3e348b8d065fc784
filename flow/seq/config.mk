# ==============================================================================
# config.mk : sequencer settings for the stock ORFS flow on ihp-sg13g2
# ==============================================================================

FLOW_SEQ_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_REPOSITORY := $(abspath $(FLOW_SEQ_DIR)/../..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = seq
export PLATFORM           = ihp-sg13g2

# The flow's own Yosys reads the SystemVerilog through its slang front end.
export VERILOG_FILES      = $(FLOW_REPOSITORY)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SEQ_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired 0.1 ns past zero, for the step from the flow's estimated
# parasitics to the extracted ones.
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The core's corner sits on the 0.48 x 3.78 um site grid, which the tracks
# share, and its margins clear the platform's power ring of 16.5 um. The
# ring's TopMetal straps need a core at least 54 um on each side.
export DIE_AREA           = 0 0 90.24 94.50
export CORE_AREA          = 17.28 18.90 72.96 75.60

export MAKE_TRACKS        = $(FLOW_SEQ_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SEQ_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

# Fill cells only. ORFS fills after detailed routing, and a decap cell's Metal1
# straps would sit beside routes that the router never checked against them.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
