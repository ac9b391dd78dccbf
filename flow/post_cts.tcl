# Port budgets count from the clock tree's mean arrival, so the SDC is read
# again once the tree exists and timing is repaired against it.
set ::clock_tree_built 1
read_sdc $::env(WITLEV_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
