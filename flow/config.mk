# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for the sequencer
# ------------------------------------------------------------------------------
# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = leota_seq
export DESIGN_NICKNAME    = leota_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LEOTA_ROOT)/rtl/leota_seq.sv
export SDC_FILE           = $(LEOTA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ==============================================================================
# Corners
# ==============================================================================
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ==============================================================================
# Floorplan and placement
# ==============================================================================
# The platform's power grid needs a core over 40 um wide for its TopMetal1
# straps (PDN-0185), so the core is far larger than the dozen cells.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 20 20 80 80
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid, so these tracks match it.
export MAKE_TRACKS        = $(LEOTA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(LEOTA_ROOT)/flow/fastroute.tcl

# ==============================================================================
# Clock tree and fill
# ==============================================================================
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Plain fill only, since decap cells can break M1.b on this kit.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
