# Repair after the clock tree
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

repair_timing_helper

detailed_placement
