# Port budgets count from the tree's mean clock arrival, so the constraints
# are read again once the tree is built and timing is repaired against them.
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
