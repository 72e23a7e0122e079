set ::clock_tree_built 1
source $::env(TIMING_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
