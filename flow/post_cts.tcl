# ----------------------------------------------------------------------
# post_cts.tcl   Timing repair on the built clock tree
# ----------------------------------------------------------------------

# SDC_FILE is unset at this step, so the SDC comes under a name of its own
set ::clock_tree_built 1
source $::env(KIEBITZ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
