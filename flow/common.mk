# ==============================================================================
# common.mk  Flow settings shared by the decoder and the sequencer
# ==============================================================================

export PLATFORM = ihp-sg13g2

# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
# The kit's own views, which synth/*.tcl maps to, rather than the platform's
# older copies.

KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ------------------------------------------------------------------------------
# Place, clock tree and route
# ------------------------------------------------------------------------------

export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The platform's tracks miss the cell grid. The tracks here are on the
# technology pitches (0.48 um vertical, 0.42 um horizontal) and each core
# starts at 20.16 um, a multiple of both, so that the cell pins sit on them.
# With the padding below, the sequencer routes in about a quarter of the time
# it takes on the platform's tracks.
export MAKE_TRACKS   = $(ZANTREL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(ZANTREL_FLOW)/fastroute.tcl

# Padding either side of each cell eases pin access on Metal2, where most of
# the router's first violations lie (about 400 instead of 660 in its first
# pass on the sequencer).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 1
export NUM_CORES = 2
