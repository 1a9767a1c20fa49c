# Edeon input registers, timing repair after the clock tree

# Read the SDC again with the tree in place
set ::clock_tree_built 1
puts "edeon_front: reading $::env(FRONT_SDC) after the tree"
read_sdc $::env(FRONT_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
