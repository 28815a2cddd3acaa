# Timing repair after the tree, with the clock propagated
set ::clock_tree_built 1
source $::env(GEOTRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
