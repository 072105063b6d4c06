# Decoder timing at one corner

read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)

# The flow extracts with its one set of rules, so both corners share these parasitics.
read_spef $::env(FINAL_SPEF)

# Derate by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
