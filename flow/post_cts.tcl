# Repair after the clock tree

# Read the constraints again with the tree's latency
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
