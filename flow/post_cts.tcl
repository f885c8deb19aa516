# Timing repair after the clock tree, with the SDC read again
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
