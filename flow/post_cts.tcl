# the SDC again with the tree built, then the timing repair that CTS skipped
set ::clock_tree_built 1
source $::env(SLICE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
