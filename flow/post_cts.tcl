# Timing repair after the clock tree

# Read the constraints against the built tree
set ::clock_tree_built 1
source $::env(BAND_SELECT_SDC)

# Repair, then legalise again
repair_timing_helper
detailed_placement
