# port budgets from the built tree
set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
