# bigstrobe ctrl repair after the clock tree

# Read the SDC again with the tree built, so it propagates the clock.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
