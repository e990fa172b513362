# sequencer timing repair after the clock tree

# Reload the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
