# Decoder repair after the clock tree

# Time the ports against the built tree
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
