# budgets against the built tree, then repair at both corners
set ::clock_tree_built 1
source $::env(ESSTASH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
