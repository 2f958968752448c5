# ============================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# ============================================================================
# The flow has unset SDC_FILE by this step, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(BAND_SEARCH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
