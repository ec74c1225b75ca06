# timing repair once the tree is built, with the constraints read again for propagated clocks
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
