# PORT BUDGETS FROM THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(LEDRAIL_CTRL_SDC)
estimate_parasitics -placement

# REPAIR AND LEGALISE
repair_timing_helper
detailed_placement
check_placement -verbose
