# ============================================================================
# post_cts.tcl                 timing repair after the clock tree
# ============================================================================

# Port delays count from the built tree once the SDC is read again
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
