# ============================================================================
# config.mk  ORFS settings for the sequencer on ihp-sg13g2
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# SEQ_ROOT (project root) and SEQ_BUILD (build folder) come from run_flow.sh.
export VERILOG_FILES       = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE            = $(SEQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are listed.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA    = 0 0 100 100
export CORE_AREA   = 20 20 80 80
export PLACE_DENSITY = 0.50

# The platform's tracks miss the cell grid. run_flow.sh writes both files
# into the build folder: pitches 0.48 by 0.42, and a layer adjustment of 0.3.
export MAKE_TRACKS   = $(SEQ_BUILD)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_BUILD)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------
# Decap cells left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
