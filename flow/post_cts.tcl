# Port budgets that follow the tree are set only once it is built, so the
# SDC is read again here and the repair the flow skips runs on it.
set ::clock_tree_built 1
source $::env(DHARA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
