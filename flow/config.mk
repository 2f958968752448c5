# ============================================================================
# config.mk  OpenROAD flow settings of the band search
# ============================================================================
BAND_SEARCH_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME     = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(BAND_SEARCH_FLOW)/../rtl/band_search.sv
export SDC_FILE        = $(BAND_SEARCH_FLOW)/band_search.sdc
export BAND_SEARCH_SDC = $(BAND_SEARCH_FLOW)/band_search.sdc

# synthesis aims at clk_div, the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 6000

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built, then timing is repaired.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BAND_SEARCH_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------------
# Floorplan, clock tree and routing
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Pins stay off the left and right edges, where the via stacks from the
# followpins to the ring leave a Metal3 pin too little room.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' 0.48 by 0.42 um grid
export MAKE_TRACKS   = $(BAND_SEARCH_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BAND_SEARCH_FLOW)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
