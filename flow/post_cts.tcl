# After the clock tree: constraints again with the tree in place, then repair and legalise
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
repair_timing_helper
detailed_placement
