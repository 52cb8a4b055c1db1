# Timing repair with the tree built, in place of the stock step's
set ::clock_tree_built 1
source $::env(GARVO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
