# repair against the built tree at both corners, with the clock propagated
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
