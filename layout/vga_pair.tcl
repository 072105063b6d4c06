# VGA pair layout
source layout/devices.tcl

# Site grid
# Each side is drawn in (u, y), where u is the distance from the block's
# centre line, positive outwards, and the I side is the mirror of the Q side.
set PITCH 10.9
set ROW 24.2
set STEP 6.21
set INNERMOST 44.8
set LOWER_CAP 1.07
set UPPER_CAP 11.81
set UP_STACK {-2.5 18.05}
set DOWN_STACK {2.5 -5.15}
set BAND 14.65
set OUT_LINE {13.5 14.0}
set DUMP_LINE {6.99 7.69}
set SHIELD_LINE {10.45 10.75}
set LANE 0.6
set TOP 109.1
set BOTTOM -37.0
set EDGE 135.4

# Slice of each site, row 0 at the bottom, column 0 at the outer edge
# Slice 4 is the checkerboard and the others pair up through the array
# centre. The dummy unit (d) is the partner of slice 0.
set SITES {
    {4 3 4 3 4 3 4 3}
    {2 4 1 4 0 4 2 4}
    {4 2 4 d 4 1 4 2}
    {3 4 3 4 3 4 3 4}
}

# Mirrored drawing procedures
proc at {u} {
    expr {$::side * $u}
}

proc urect {layer u1 y1 u2 y2} {
    set x1 [at $u1]
    set x2 [at $u2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc uhwire {layer y u1 u2 {w 0.4}} {
    hwire $layer $y [at $u1] [at $u2] $w
}

proc uvwire {layer u y1 y2 {w 0.4}} {
    vwire $layer [at $u] $y1 $y2 $w
}

proc uvia {n u y} {
    via $n [at $u] $y
}

proc ustack {u y a b} {
    stack [at $u] $y $a $b 0
}

proc uplace {cell instance u y} {
    place $cell $instance [at $u] $y
}

proc ugen {device instance u y args} {
    gen $device $instance [at $u] $y {*}$args
}

proc uhole {u y} {
    set x [at $u]
    box values [expr {$x - 1.0}]um [expr {$y - 0.83}]um [expr {$x + 1.0}]um [expr {$y + 0.83}]um
    erase m5
}

# via of level n over a w by h area, which Magic fills with cuts
proc ucuts {n u y w h} {
    set x1 [expr {$u - $w / 2.0}]
    set x2 [expr {$u + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    foreach layer [list m$n m[expr {$n + 1}]] {
        urect $layer [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    urect via$n $x1 $y1 $x2 $y2
}

# stack from Metal1 to TopMetal1 for a bypass cap's top plate
# A single cut of Via1 to Via4 is about 9 ohm, more than half the cap's
# reactance at 80 GHz, so each level gets nine cuts and TopVia1 two.
proc bypass_stack {u y} {
    foreach n {1 2 3 4} {
        ucuts $n $u $y 1.02 1.02
    }
    urect via5 [expr {$u - 0.73}] [expr {$y - 0.31}] [expr {$u + 0.73}] [expr {$y + 0.31}]
    urect m6 [expr {$u - 1.1}] [expr {$y - 0.82}] [expr {$u + 1.1}] [expr {$y + 0.82}]
}

proc upin {name layer u1 y1 u2 y2} {
    set x1 [at $u1]
    set x2 [at $u2]
    pin $name $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc ulabel {name layer u1 y1 u2 y2} {
    set x1 [at $u1]
    set x2 [at $u2]
    box values [expr {min($x1, $x2)}]um ${y1}um [expr {max($x1, $x2)}]um ${y2}um
    label $name c $layer
}

# Unit and row positions
proc column_u {c} {
    expr {$::INNERMOST + (7 - $c) * $::PITCH}
}

proc row_y {r} {
    expr {$r * $::ROW}
}

# Middle of a row line
proc line_centre {line} {
    expr {([lindex $line 0] + [lindex $line 1]) / 2.0}
}

# Trunk of a steering base, signal bases first
proc trunk_u {net} {
    set k [string index $net end]
    set index [expr {[string index $net 0] eq "s" ? $k : 5 + $k}]
    expr {22.8 - 2.4 * $index}
}

# Tie every terminal of a column of three devices to gnd
proc ground_column {prefix u y} {
    foreach number {0 1 2} {
        uplace npn13G2 ${prefix}_$number $u [expr {$y + $number * $::STEP}]
    }
    uvwire m2 $u $y [expr {$y + 2 * $::STEP}]
    foreach dy {-1.14 1.13 5.07 7.34 11.28 13.55} {
        uhwire m1 [expr {$y + $dy}] [expr {$u + 0.8}] [expr {$u + 1.6}]
    }
    uvwire m1 [expr {$u + 1.6}] [expr {$y - 1.14}] [expr {$y + 13.55}]
    uvia 1 [expr {$u + 1.6}] $y
}

# Draw one unit: input, signal and dump devices and their two caps
# The caps sit over the unit. The lower one bypasses the middle device's
# base and is reached from the stack below the row, the upper one bypasses
# the top device's base from the stack above the row. The schematic puts the
# base on the cap's top plate and gnd on its Metal5 plate, so each base climbs
# to TopMetal1 beside its cap and all Metal5 plates join one ground sheet.
proc unit {v k n u r even} {
    set y [row_y $r]
    set middle [expr {$even ? "signal" : "dump"}]
    set upper [expr {$even ? "dump" : "signal"}]
    set lower_net [expr {$even ? "s$v$k" : "d$v$k"}]
    set upper_net [expr {$even ? "d$v$k" : "s$v$k"}]

    uplace npn13G2 xinput_$v${k}_$n $u $y
    uplace npn13G2 x${middle}_$v${k}_$n $u [expr {$y + $::STEP}]
    uplace npn13G2 x${upper}_$v${k}_$n $u [expr {$y + 2 * $::STEP}]
    ugen cap_cmim xbypass_${lower_net}_$n $u [expr {$y + $::LOWER_CAP}] w 9.5 l 9.5
    ugen cap_cmim xbypass_${upper_net}_$n $u [expr {$y + $::UPPER_CAP}] w 9.5 l 9.5

    # join the input collector to both upper emitters
    uvwire m1 [expr {$u - 0.6}] [expr {$y + 1.25}] [expr {$y + 3.1}]
    ucuts 1 [expr {$u - 0.6}] [expr {$y + 3.1}] 0.61 0.61
    uvwire m2 [expr {$u - 0.6}] [expr {$y + 3.1}] [expr {$y + 2 * $::STEP}]

    # take the input base down to its row line
    uhwire m1 [expr {$y - 1.14}] [expr {$u - 0.8}] [expr {$u - 1.6}]
    foreach level {1 2} {
        ucuts $level [expr {$u - 1.6}] [expr {$y - 1.14}] 1.02 0.2
    }

    # bring the middle base to the stack below the row
    lassign $::DOWN_STACK du dy
    set su [expr {$u + $du}]
    set sy [expr {$y + $dy}]
    uhwire m1 [expr {$y + 5.07}] [expr {$u + 0.8}] $su
    uvwire m1 $su $sy [expr {$y + 5.07}] 0.6
    bypass_stack $su $sy
    urect m6 [expr {$su - 1.1}] [expr {$sy - 0.82}] [expr {$su + 1.1}] [expr {$y + $::LOWER_CAP - 4.0}]
    lappend ::stacks [list $lower_net $su $sy $r]

    # bring the top base to the stack above the row
    lassign $::UP_STACK du dy
    set su [expr {$u + $du}]
    set sy [expr {$y + $dy}]
    uhwire m1 [expr {$y + 11.28}] [expr {$u - 0.8}] $su
    uvwire m1 $su [expr {$y + 11.28}] $sy 0.6
    bypass_stack $su $sy
    urect m6 [expr {$su - 1.1}] [expr {$y + $::UPPER_CAP + 4.0}] [expr {$su + 1.1}] [expr {$sy + 0.82}]
    lappend ::stacks [list $upper_net $su $sy [expr {$r + 1}]]

    # tap the collectors onto the outi and dmpi row lines
    # In even columns the signal collector climbs on the outer side and the
    # dump collector drops on the inner side. The outi riser then stays 2 um
    # from the cascode emitters and 4.7 um from the dmpi riser.
    set out_tap [expr {$y + [line_centre $::OUT_LINE]}]
    set dump_tap [expr {$y + [line_centre $::DUMP_LINE]}]
    set middle_y [expr {$y + 7.34}]
    set upper_y [expr {$y + 13.55}]
    if {$even} {
        set riser [expr {$u + 3.0}]
        uhwire m1 $middle_y [expr {$u + 0.8}] $riser
        uvia 1 $riser $middle_y
        uvwire m2 $riser $middle_y $out_tap
        uvia 2 $riser $out_tap
        set riser [expr {$u - 1.7}]
        uhwire m1 $upper_y [expr {$u - 0.8}] $riser
        uvia 1 $riser $upper_y
        uvwire m2 $riser $dump_tap $upper_y
        uvia 2 $riser $dump_tap
    } else {
        set tap [expr {$u + 1.5}]
        uhwire m1 $middle_y [expr {$u + 0.8}] $tap
        uvia 1 $tap $middle_y
        uvia 2 $tap $dump_tap
        uhwire m1 $upper_y [expr {$u + 0.8}] $tap
        uvia 1 $tap $upper_y
        uvia 2 $tap $out_tap
    }

    # name the unit's own cascode node
    ulabel cascode_$v${k}_$n m2 [expr {$u - 0.8}] [expr {$y + 3.5}] [expr {$u - 0.4}] [expr {$y + 4.5}]
}

# Draw one VGA on the side given by ::side (-1 left for I, +1 right for Q)
proc vga {v} {
    global SITES PITCH ROW BAND LANE TOP BOTTOM EDGE
    set ::stacks {}
    set outermost [column_u 0]
    set innermost [column_u 7]
    set feed [expr {[column_u 3] - $PITCH / 2}]
    set spine_out [expr {$outermost + $PITCH}]
    set spine_dump [expr {$innermost - $PITCH}]

    # lay the Metal5 ground sheet, open where each base stack passes
    urect m5 [expr {$innermost - 6.0}] -8.7 [expr {$outermost + 6.0}] [expr {[row_y 3] + 17.3}]
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            if {[lindex $SITES $r $c] ne "d"} {
                set u [column_u $c]
                uhole [expr {$u + [lindex $::DOWN_STACK 0]}] [expr {[row_y $r] + [lindex $::DOWN_STACK 1]}]
                uhole [expr {$u + [lindex $::UP_STACK 0]}] [expr {[row_y $r] + [lindex $::UP_STACK 1]}]
            }
        }
    }

    # place the units
    set counts {0 0 0 0 0}
    for {set r 0} {$r < 4} {incr r} {
        set y [row_y $r]
        for {set c 0} {$c < 8} {incr c} {
            set u [column_u $c]
            set k [lindex $SITES $r $c]
            if {$k eq "d"} {
                ground_column xdummy_${v}_unit $u $y
                continue
            }
            set n [lindex $counts $k]
            lset counts $k [expr {$n + 1}]
            unit $v $k $n $u $r [expr {$c % 2 == 0}]
        }
        puts "vga $v: row $r placed"
    }

    # close each row with dummy columns
    for {set r 0} {$r < 4} {incr r} {
        set y [row_y $r]
        ground_column xdummy_${v}_outer$r [expr {$outermost + $PITCH}] $y
        ground_column xdummy_${v}_inner$r [expr {$innermost - $PITCH}] $y
    }

    # draw the row lines
    # The outi and dmpi lines are Metal3 alone. A Metal4 strap under the
    # Metal5 ground sheet would add about 70 fF to outi. The outi line runs
    # above the upper emitters, so it crosses no cascode metal, and the base
    # lanes start 0.5 um above it. A grounded Metal3 shield runs between the
    # outi and dmpi lines and drops to the ground line past the outer column,
    # where no dmpi line is in its way.
    lassign $::OUT_LINE out1 out2
    lassign $::DUMP_LINE dump1 dump2
    lassign $::SHIELD_LINE shield1 shield2
    set shield_centre [line_centre $::SHIELD_LINE]
    set shield_end [expr {$outermost + $PITCH / 2}]
    for {set r 0} {$r < 4} {incr r} {
        set y [row_y $r]
        uhwire m2 $y [expr {$innermost - $PITCH - 1.8}] [expr {$outermost + $PITCH + 1.8}] 1.2
        uhwire m3 [expr {$y - 1.14}] [expr {$innermost - 1.8}] [expr {$outermost - 1.4}] 0.8
        ucuts 3 $feed [expr {$y - 1.14}] 0.9 0.61
        urect m3 [expr {$innermost + 1.1}] [expr {$y + $out1}] [expr {$spine_out + 2.0}] [expr {$y + $out2}]
        urect m3 [expr {$spine_dump - 2.0}] [expr {$y + $dump1}] [expr {$outermost - 1.3}] [expr {$y + $dump2}]
        urect m3 $innermost [expr {$y + $shield1}] [expr {$shield_end + 0.15}] [expr {$y + $shield2}]
        uvwire m3 $shield_end [expr {$y + 0.2}] [expr {$y + $shield_centre}] 0.3
    }

    # drop the ground sheet to the emitter lines and tie the substrate
    set drops [list [expr {$outermost + $PITCH / 2}] [expr {$innermost - $PITCH / 2}]]
    for {set c 0} {$c < 7} {incr c} {
        if {$c != 3} {
            lappend drops [expr {[column_u $c] - $PITCH / 2}]
        }
    }
    for {set r 0} {$r < 4} {incr r} {
        set y [row_y $r]
        foreach u $drops {
            set x [at $u]
            substrate_tie $x [expr {$y - 1.7}]
            uvwire m1 $u [expr {$y - 1.7}] $y
            uvia 1 $u $y
            foreach n {2 3 4} {
                ucuts $n $u [expr {$y + 0.2}] 1.02 1.02
            }
        }
    }

    # tie the shields to the ground sheet in the column gaps
    foreach u [lrange $drops 2 end] {
        for {set r 0} {$r < 4} {incr r} {
            foreach n {3 4} {
                ucuts $n $u [expr {[row_y $r] + $shield_centre}] 0.61 0.61
            }
        }
    }

    # run the base buses under the stacks and tap each stack
    set buses [dict create]
    foreach stack $::stacks {
        lassign $stack net u y gap
        dict lappend buses $gap $net
    }
    set lanes [dict create]
    dict for {gap nets} $buses {
        set index 0
        foreach net [lsort -unique $nets] {
            dict set lanes $gap,$net [expr {($gap - 1) * $ROW + $BAND + $LANE * $index}]
            incr index
        }
    }
    set reach [dict create]
    foreach stack $::stacks {
        lassign $stack net u y gap
        set lane [dict get $lanes $gap,$net]
        uvwire m3 $u $lane $y
        uvia 2 $u $lane
        if {![dict exists $reach $gap,$net] || $u > [dict get $reach $gap,$net]} {
            dict set reach $gap,$net $u
        }
    }
    set lowest [dict create]
    dict for {key lane} $lanes {
        set net [lindex [split $key ,] 1]
        set trunk [trunk_u $net]
        uhwire m2 $lane $trunk [dict get $reach $key] 0.3
        uvia 2 $trunk $lane
        if {![dict exists $lowest $net] || $lane < [dict get $lowest $net]} {
            dict set lowest $net $lane
        }
    }

    # run the base trunks up to the pull-ups and the pins
    set pullup_y [expr {[row_y 3] + 27.0}]
    dict for {net bottom} $lowest {
        set trunk [trunk_u $net]
        uvwire m3 $trunk $bottom [expr {$TOP - 0.2}]
        ugen rppd xpullup_$net $trunk $pullup_y w 1 l 13.35 bar 0 guard 0
        uvia 2 $trunk [expr {$pullup_y - 6.915}]
        upin $net m3 [expr {$trunk - 0.2}] [expr {$TOP - 1.0}] [expr {$trunk + 0.2}] $TOP
    }
    puts "vga $v: base buses and pull-ups drawn"

    # stack the row lines up to the TopMetal2 spines
    # TopVia2 needs a 1.9 um pad, so each stack is 2.6 um square whatever the line.
    set out_centre [line_centre $::OUT_LINE]
    set dump_centre [line_centre $::DUMP_LINE]
    for {set r 0} {$r < 4} {incr r} {
        set y [row_y $r]
        foreach {u yc} [list $spine_out [expr {$y + $out_centre}] $spine_dump [expr {$y + $dump_centre}]] {
            set u1 [expr {$u - 1.3}]
            set u2 [expr {$u + 1.3}]
            set y1 [expr {$yc - 1.3}]
            set y2 [expr {$yc + 1.3}]
            foreach layer {m3 m4 m5 m6} {
                urect $layer $u1 $y1 $u2 $y2
            }
            urect via3 [expr {$u1 + 0.2}] [expr {$y1 + 0.2}] [expr {$u2 - 0.2}] [expr {$y2 - 0.2}]
            urect via4 [expr {$u1 + 0.2}] [expr {$y1 + 0.2}] [expr {$u2 - 0.2}] [expr {$y2 - 0.2}]
            urect via5 [expr {$u1 + 0.32}] [expr {$y1 + 0.32}] [expr {$u2 - 0.32}] [expr {$y2 - 0.32}]
            urect via6 $u1 $y1 $u2 $y2
        }
    }
    set middle [expr {([row_y 0] + [row_y 3]) / 2 + $out_centre}]
    urect m7 [expr {$spine_out - 2.0}] [expr {$out_centre - 1.3}] [expr {$spine_out + 2.0}] [expr {[row_y 3] + $out_centre + 1.3}]
    urect m7 $spine_out [expr {$middle - 2.0}] $EDGE [expr {$middle + 2.0}]
    upin out$v m7 [expr {$EDGE - 2.0}] [expr {$middle - 2.0}] $EDGE [expr {$middle + 2.0}]
    urect m7 [expr {$spine_dump - 2.0}] [expr {$dump_centre - 1.3}] [expr {$spine_dump + 2.0}] $TOP
    upin dmp$v m7 [expr {$spine_dump - 2.0}] [expr {$TOP - 2.0}] [expr {$spine_dump + 2.0}] $TOP
    puts "vga $v: spines drawn"

    # hold the dump node with its cap beside the dump spine
    # The cap sits level with the middle of the four row joins, and a TopMetal1
    # strap joins its top plate to the spine. TopMetal1 also runs under the
    # whole spine with TopVia2 cuts all along, so the MIM keeps 0.7 um from the
    # spine's edge, past the 0.6 um that MIM.e asks.
    set dump_low [expr {$dump_centre - 1.3}]
    set dump_high [expr {[row_y 3] + $dump_centre + 1.3}]
    set cap_u [expr {$spine_dump - 2.0 - 0.7 - 13.0}]
    set cap_y [expr {([row_y 0] + [row_y 3]) / 2 + $dump_centre}]
    ugen cap_cmim xdump_decouple_$v $cap_u $cap_y w 26 l 26
    urect m6 [expr {$cap_u + 11.8}] [expr {$cap_y - 12.8}] [expr {$spine_dump + 2.0}] [expr {$cap_y + 12.8}]
    urect via6 [expr {$spine_dump - 2.0}] $dump_low [expr {$spine_dump + 2.0}] $dump_high

    # join its Metal5 plate to the ground sheet between the middle joins
    set bridge_low [expr {[row_y 1] + $dump_centre + 1.9}]
    set bridge_high [expr {[row_y 2] + $dump_centre - 1.9}]
    urect m5 [expr {$cap_u + 12.6}] $bridge_low [expr {$innermost - 5.0}] $bridge_high
    puts "vga $v: dump cap drawn"

    # feed the bases from the coupling cap through a Metal4 trunk
    ugen cap_cmim xcouple_$v $feed -17.5 w 14 l 14
    urect m5 [expr {$feed - 1.5}] -10.0 [expr {$feed + 1.5}] -9.2
    urect via4 [expr {$feed - 1.4}] -9.6 [expr {$feed + 1.4}] -9.4
    urect m4 [expr {$feed - 1.5}] -9.8 [expr {$feed + 1.5}] -9.2
    urect m4 [expr {$feed - 0.5}] -9.8 [expr {$feed + 0.5}] [expr {[row_y 3] - 0.74}]
    ulabel base_$v m4 [expr {$feed - 0.5}] -6.0 [expr {$feed + 0.5}] -5.0
    urect m6 [expr {$feed - 1.5}] $BOTTOM [expr {$feed + 1.5}] -24.0
    upin in$v m6 [expr {$feed - 1.5}] $BOTTOM [expr {$feed + 1.5}] [expr {$BOTTOM + 1.0}]

    # bias the bases from vb through the 270 ohm feed
    set bias [expr {$feed - 11.95}]
    ugen rppd xbias_$v $bias -13.0 w 2 l 1.8 bar 0 guard 0
    ustack $bias -11.86 2 4
    uvwire m4 $bias -11.86 -9.5 0.8
    uhwire m4 -9.5 $bias $feed 0.8
    uhwire m2 -14.14 $bias 16.0
    ustack 16.0 -14.14 2 6
    uhwire m6 -14.14 12.5 16.0 1.64
    puts "vga $v: input drawn"
}

read_kit_cells
load vga_pair

set side -1
vga i
set side 1
vga q

# Join both ground sheets and the vb cap
gen cap_cmim xbias_decouple 0 -22.0 w 26 l 26
rect m5 -38.8 -8.7 38.8 -5.7
rect m6 -1.5 $BOTTOM 1.5 -34.5
pin vb m6 -1.5 $BOTTOM 1.5 [expr {$BOTTOM + 1.0}]
rect m5 -13.6 $BOTTOM 13.6 -35.0
pin gnd m5 5.0 $BOTTOM 8.0 [expr {$BOTTOM + 1.0}]

# Join the pull-ups' supply ends along the top edge
set supply [expr {[row_y 3] + 27.0 + 6.915}]
rect m2 -23.5 [expr {$supply - 0.185}] 23.5 $TOP
pin vdd m2 -1.0 [expr {$TOP - 1.0}] 1.0 $TOP

write_block vga_pair
puts "vga_pair: written"
quit -noprompt
