# Decoder routing checks

read_db $::env(FINAL_ODB)

# Count antenna violations
set antenna_nets [check_antennas]

# Count signal nets with pins but no wires
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted_nets
    }
}

puts "antenna_nets $antenna_nets"
puts "unrouted_nets $unrouted_nets"
