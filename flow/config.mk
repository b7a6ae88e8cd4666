# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for isocan_seq
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME        = isocan_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/isocan_seq.sv
export SDC_FILE           = $(FLOW_DIR)/isocan_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ============================================================================
# Floorplan
# ============================================================================
# The platform's power ring and TopMetal stripes need a core of at least
# 100 um with 20 um around it, far more than the sequencer's cells.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.6
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export IO_CONSTRAINTS     = $(FLOW_DIR)/pins.tcl

# ============================================================================
# Clock tree
# ============================================================================
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ============================================================================
# Finishing
# ============================================================================
# Decap cells break M1.b next to routed cells, so only fillers are placed.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED            = 1

# ============================================================================
# Reports
# ============================================================================
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
