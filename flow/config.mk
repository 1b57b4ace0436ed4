# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the rotpix sequencer
# ---------------------------------------------------------------------------

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR   := $(abspath $(SEQUENCER_DIR)/..)

export DESIGN_NAME        = rotpix_seq
export PLATFORM           = ihp-sg13g2

# design
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/rotpix_seq.sv
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The core is larger than the cells need, because the platform's power ring
# wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.60

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets as well. A buffer
# distance of 50 um adds a level below the root, which otherwise drove 16.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# timing repair
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# routing
export MAKE_TRACKS        = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQUENCER_DIR)/fastroute.tcl
export OR_SEED            = 1

# fill
# Decap cells break rule M1.b of the kit's deck, so rows get plain fill cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
