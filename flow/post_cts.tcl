# Timing repair after the tree, against the SDC with propagated clocks
set ::clock_tree_built 1
source $::env(GS_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
