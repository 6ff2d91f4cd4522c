# Timing repair after the clock tree

# Read the SDC again with the tree in place
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
