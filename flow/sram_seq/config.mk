# ==============================================================================
# config.mk  Sequencer through the stock ORFS flow
# ==============================================================================

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME          = sram_seq
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(SEQ_ROOT)/rtl/sram_seq.sv
export SDC_FILE             = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Edges sit on the 0.48 um column and 0.42 um track grid, so the cell pins line
# up with the tracks of make_tracks.tcl. The margin holds the platform's PDN
# ring, and its TopMetal stripes need a core at least 54 um wide and high.
export DIE_AREA             = 0 0 95.04 95.76
export CORE_AREA            = 17.28 16.80 77.76 78.96
export PLACE_DENSITY        = 0.60

export MAKE_TRACKS          = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL        = $(SEQ_FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Timing corners and repair
# ------------------------------------------------------------------------------

export CORNERS              = slow fast
export HOLD_SLACK_MARGIN    = 0.10
export SETUP_SLACK_MARGIN   = 0.10

# The Liberty fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# Decap cells are left out, because their gate leakage would count against the
# standby budget of the always-on domain.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQ_FLOW_DIR)/fill.tcl
