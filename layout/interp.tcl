# Vector interpolator layout

source layout/devices.tcl

# paint a rectangle, mirrored into the Q half when side is -1
proc mrect {layer side x1 y1 x2 y2} {
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# stack via arrays from metal a up to metal b over one rectangle
# A single Via1 to Via4 is about 9 ohm, so every RF path gets full arrays.
# Magic fills each via area with cuts. The metals are painted first, with a
# 0.1 um margin round the vias. TopVia1 sits 0.32 um further in, because
# TopMetal1 must enclose it by 0.42 um, and the caller paints that TopMetal1.
proc tower {side x1 y1 x2 y2 a b} {
    for {set n $a} {$n < $b && $n < 5} {incr n} {
        mrect m$n $side $x1 $y1 $x2 $y2
        mrect m[expr {$n + 1}] $side $x1 $y1 $x2 $y2
    }
    for {set n $a} {$n < $b} {incr n} {
        if {$n < 5} {
            mrect via$n $side [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        } else {
            mrect via5 $side [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
        }
    }
}

# place a generator cell turned a quarter and centred at x y
proc gen_turned {device instance x y args} {
    gen $device $instance $x $y {*}$args
    select cell $instance
    rotate 90
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move [expr {$x - $cx}]um [expr {$y - $cy}]um
    select clear
}

# label an internal net for the benches' probes
proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

read_pcell npn13G2 "{'Nx': 2}" npn13G2_nx2
load interp
puts "interp: npn13G2 Nx=2 read"

# set the columns on the cap pitch
# Each cap's Metal5 plate is 12.5 um wide, and the 0.8 um gap between plates
# leaves 2 um between the MIMs, enough for a column of Via4 to the ground sheet
# on the centreline of each pair. The first plate sits on the left edge, which
# keeps the pair-base inputs as short as the array allows.
set pitch 13.3
for {set i 0} {$i < 4} {incr i} {
    set column($i) [expr {6.25 + $i * $pitch}]
}
set pos_x [expr {($column(0) + $column(1)) / 2.0}]
set neg_x [expr {($column(2) + $column(3)) / 2.0}]
set tie_x [expr {($column(1) + $column(2)) / 2.0}]

# set heights in the I half, mirrored for Q
set pair_y 6.3
set quad_y 14.5
set cap_y 12.05
set a_line_y 21.6
set b_line_y 22.4
set pullup_y 24.0
set vdd_y 25.5
set top_y 26.0
set right_x [expr {$column(3) + 7.95}]

# set the input rows and the decap strip
# The input row keeps its Metal5 0.6 um off both the output pads below it and
# the wide ground plates above it. The decap's TopMetal1 must stay 1.64 um off
# the quad-base towers, which end at 21.1, so its MIM starts at 22.6.
set input_low 4.2
set fold_low 2.9
set decap_y 27.6
set edge_y 33.2

# Draw one Gilbert half
proc half {side tag} {
    global column pos_x neg_x tie_x pair_y quad_y cap_y a_line_y b_line_y
    global pullup_y vdd_y top_y right_x input_low fold_low decap_y edge_y
    set a s${tag}a
    set b s${tag}b
    if {$side > 0} {
        set quad_orient v
        set pair_orient 0
        set pos_base ip
        set neg_base in
    } else {
        set quad_orient 0
        set pair_orient v
        set pos_base qp
        set neg_base qn
    }

    # place quads a+ b+ b- a- and the pair under them
    set names {ap bp bn an}
    for {set i 0} {$i < 4} {incr i} {
        place npn13G2_nx2 x${tag}_[lindex $names $i] [expr {$column($i) - 0.925}] [expr {$side * $quad_y}] $quad_orient
    }
    place npn13G2_nx2 x${tag}_pos [expr {$pos_x - 0.925}] [expr {$side * $pair_y}] $pair_orient
    place npn13G2_nx2 x${tag}_neg [expr {$neg_x - 0.925}] [expr {$side * $pair_y}] $pair_orient

    # stack one bypass cap over each quad device
    set caps [list ${a}_p ${b}_p ${b}_n ${a}_n]
    for {set i 0} {$i < 4} {incr i} {
        gen cap_cmim xbypass_[lindex $caps $i] $column($i) [expr {$side * $cap_y}] w 11.3 l 11.3
    }

    # join the bottom plates into one ground sheet
    for {set i 0} {$i < 3} {incr i} {
        set next [expr {$i + 1}]
        mrect m5 $side [expr {$column($i) + 6.15}] 5.8 [expr {$column($next) - 6.15}] 18.3
    }

    # drop each quad collector to its output column on Metal3
    # The collector bar is too narrow for more than one row of Via1, so Metal1
    # widens it outwards first.
    for {set i 0} {$i < 4} {incr i} {
        set x $column($i)
        tower $side [expr {$x - 1.85}] 11.6 [expr {$x + 1.85}] 13.48 1 2
        mrect m2 $side [expr {$x - 1.85}] 11.0 [expr {$x + 1.85}] 13.48
        tower $side [expr {$x - 1.0}] 11.0 [expr {$x + 1.0}] 12.9 2 3
    }

    # join the quad emitters to their pair collector
    foreach {left right centre net} [list 0 1 $pos_x ${tag}_col_p 2 3 $neg_x ${tag}_col_n] {
        mrect m2 $side [expr {$column($left) + 1.85}] 13.73 [expr {$column($right) - 1.85}] 15.285
        mrect m2 $side [expr {$centre - 1.0}] 7.32 [expr {$centre + 1.0}] 13.73
        tower $side [expr {$centre - 1.85}] 7.32 [expr {$centre + 1.85}] 9.2 1 2
        set y [expr {$side * 14.5}]
        net_label $net m2 [expr {$centre - 0.5}] [expr {$y - 0.5}] [expr {$centre + 0.5}] [expr {$y + 0.5}]
    }

    # return the pair emitters to the ground sheet
    # Via4 must stay 0.81 um clear of the MIM, so it runs in one column up
    # each 2 um gap between caps.
    mrect m2 $side [expr {$pos_x - 1.85}] 5.515 [expr {$neg_x + 1.85}] 7.07
    foreach x [list $pos_x $tie_x $neg_x] {
        tower $side [expr {$x - 1.85}] 5.515 [expr {$x + 1.85}] 7.07 2 4
        mrect m4 $side [expr {$x - 0.3}] 5.515 [expr {$x + 0.3}] 18.0
        mrect via4 $side [expr {$x - 0.1}] 5.9 [expr {$x + 0.1}] 17.9
    }

    # tie the substrate under the ground bar
    set y [expr {$side * $pair_y}]
    substrate_tie $tie_x $y
    hwire m1 $y $tie_x [expr {$tie_x + 0.5}] 0.4
    via 1 [expr {$tie_x + 0.5}] $y

    # bring the pair bases in from the left edge as a broadside pair
    # The negative base runs on Metal5 straight over the positive base on
    # Metal4. The positive line runs on to just short of the pair's centre and
    # folds back beside itself to its device, so both lines have the same length.
    set input_high [expr {$input_low + 1.0}]
    set fold_high [expr {$fold_low + 1.0}]
    set fold_x [expr {$tie_x - 1.3}]
    mrect m4 $side 0 $input_low [expr {$fold_x + 0.5}] $input_high
    mrect m4 $side [expr {$fold_x - 0.5}] $fold_low [expr {$fold_x + 0.5}] $input_high
    mrect m4 $side [expr {$pos_x - 1.9}] $fold_low [expr {$fold_x + 0.5}] $fold_high
    tower $side [expr {$pos_x - 1.9}] $fold_low [expr {$pos_x + 1.9}] $fold_high 1 4
    mrect m1 $side [expr {$pos_x - 1.9}] $fold_low [expr {$pos_x + 1.9}] 5.28
    mrect m5 $side 0 $input_low [expr {$neg_x + 1.9}] $input_high
    tower $side [expr {$neg_x - 1.9}] $input_low [expr {$neg_x + 1.9}] $input_high 1 5
    mrect m1 $side [expr {$neg_x - 1.9}] $input_low [expr {$neg_x + 1.9}] 5.28
    set y1 [expr {$side * $input_low}]
    set y2 [expr {$side * $input_high}]
    pin $pos_base m4 0 [expr {min($y1, $y2)}] 0.5 [expr {max($y1, $y2)}]
    pin $neg_base m5 0 [expr {min($y1, $y2)}] 0.5 [expr {max($y1, $y2)}]

    # lift each quad base to the top plate of its cap
    # The tower keeps Metal5 0.7 um off the plate and TopVia1 1.3 um off the MIM.
    for {set i 0} {$i < 4} {incr i} {
        set x $column($i)
        mrect m1 $side [expr {$x - 1.9}] 15.52 [expr {$x + 1.9}] 21.1
        tower $side [expr {$x - 1.9}] 19.0 [expr {$x + 1.9}] 21.1 1 6
        mrect m6 $side [expr {$x - 1.9}] 16.5 [expr {$x + 1.9}] 21.1
        if {$i == 0 || $i == 3} {set reach [expr {$a_line_y + 0.2}]} else {set reach [expr {$b_line_y + 0.2}]}
        mrect m1 $side [expr {$x - 0.2}] 21.1 [expr {$x + 0.2}] $reach
    }

    # join each side's two bases above the caps
    mrect m2 $side [expr {$column(0) - 0.25}] [expr {$a_line_y - 0.25}] [expr {$column(3) + 0.25}] [expr {$a_line_y + 0.25}]
    via 1 $column(0) [expr {$side * $a_line_y}]
    via 1 $column(3) [expr {$side * $a_line_y}]
    mrect m2 $side [expr {$column(1) - 0.25}] [expr {$b_line_y - 0.25}] [expr {$column(2) + 0.25}] [expr {$b_line_y + 0.25}]
    via 1 $column(1) [expr {$side * $b_line_y}]
    via 1 $column(2) [expr {$side * $b_line_y}]

    # place the pull-ups along the far edge
    set a_head $column(0)
    set b_head [expr {$column(1) + 2.535}]
    gen_turned rppd xpull_$a [expr {$a_head + 6.915}] [expr {$side * $pullup_y}] w 1 l 13.35 bar 0 guard 0
    gen_turned rppd xpull_$b [expr {$b_head + 6.915}] [expr {$side * $pullup_y}] w 1 l 13.35 bar 0 guard 0

    # run the base heads out to the edge pins under the decap
    mrect m2 $side [expr {$a_head - 0.2}] $a_line_y [expr {$a_head + 0.2}] $edge_y
    mrect m2 $side [expr {$b_head - 0.2}] $b_line_y [expr {$b_head + 0.2}] $edge_y
    set y1 [expr {$side * $edge_y}]
    set y2 [expr {$side * ($edge_y - 0.5)}]
    pin $a m2 [expr {$a_head - 0.2}] [expr {min($y1, $y2)}] [expr {$a_head + 0.2}] [expr {max($y1, $y2)}]
    pin $b m2 [expr {$b_head - 0.2}] [expr {min($y1, $y2)}] [expr {$b_head + 0.2}] [expr {max($y1, $y2)}]

    # feed the pull-ups from the vdd line
    foreach head [list [expr {$a_head + 13.83}] [expr {$b_head + 13.83}]] {
        mrect m2 $side [expr {$head - 0.2}] [expr {$pullup_y - 0.43}] [expr {$head + 0.2}] $vdd_y
        via 2 $head [expr {$side * $vdd_y}]
    }
    mrect m3 $side [expr {$a_head + 13.33}] [expr {$vdd_y - 0.5}] $right_x [expr {$vdd_y + 0.5}]

    # decouple vb with a strip over the pull-ups
    # The generator stops at 30 um unless its own limits are raised.
    gen cap_cmim xdecap_vb_$tag [expr {$right_x / 2.0}] [expr {$side * $decap_y}] w 52.9 l 10 wmax 52.9

    # strap its bottom plate to the ground sheet between the quad-base towers
    set low [expr {$decap_y - 5.6}]
    mrect m5 $side 0 18.3 [expr {$column(0) - 2.5}] $low
    for {set i 0} {$i < 3} {incr i} {
        set next [expr {$i + 1}]
        mrect m5 $side [expr {$column($i) + 2.5}] 18.3 [expr {$column($next) - 2.5}] $low
    }
    mrect m5 $side [expr {$column(3) + 2.5}] 18.3 [expr {$column(3) + 6.25}] $low
}

half 1 i
puts "interp: I half drawn"
half -1 q
puts "interp: Q half drawn"

# join the two halves' ground bars under the inputs
# The halves share no decap plate now, so without this strap the I half would
# reach gnd only through the substrate.
tower 1 [expr {$tie_x - 1.0}] -5.515 [expr {$tie_x + 1.0}] 5.515 2 3

# run outp and outn between the halves to the right edge
# The lines are TopMetal2, 2 um apart. The Metal5 and TopMetal1 pads at each
# column reach to the right, to hold twelve TopVia1 cuts and two TopVia2 cuts.
for {set i 0} {$i < 4} {incr i} {
    set x $column($i)
    rect m3 [expr {$x - 1.0}] -12.9 [expr {$x + 1.0}] 12.9
    set side [expr {$i % 2 == 0 ? 1 : -1}]
    tower $side [expr {$x - 1.0}] 0.4 [expr {$x + 1.0}] 2.4 3 5
    mrect m5 $side [expr {$x - 1.0}] 0.4 [expr {$x + 3.0}] 3.6
    mrect m6 $side [expr {$x - 1.0}] 0.4 [expr {$x + 3.0}] 3.6
    mrect via5 $side [expr {$x - 0.68}] 0.72 [expr {$x + 2.68}] 3.28
    mrect via6 $side [expr {$x - 1.0}] 1.0 [expr {$x + 3.0}] 3.6
}
set left_x [expr {$column(0) - 1.0}]
rect m7 $left_x 1.0 $right_x 3.6
rect m7 $left_x -3.6 $right_x -1.0
pin outp m7 [expr {$right_x - 2.0}] 1.0 $right_x 3.6
pin outn m7 [expr {$right_x - 2.0}] -3.6 $right_x -1.0

# place the damping resistor beside the ground strap
# The strap between the halves holds the centre on Metal2 and Metal3, so the
# resistor sits just right of it, with its head's Metal2 0.24 um off the strap.
# It is turned so that its heads face the outn and outp columns. Its body is
# the substrate, which the ties hold at gnd.
set damp_x [expr {$tie_x + 1.0 + 0.24 + 1.05}]
gen_turned rppd xdamp $damp_x 0 w 4 l 1.25 bar 0 guard 0

# join the right head to the outp column
set outp_x [expr {$column(2) + 1.0}]
rect m1 [expr {$damp_x + 0.72}] -3.0 $outp_x 3.0
rect m2 [expr {$damp_x + 0.68}] -3.0 $outp_x 3.0
rect via1 [expr {$damp_x + 1.35}] -2.9 [expr {$outp_x - 0.1}] 2.9
rect via2 [expr {$outp_x - 1.9}] -2.9 [expr {$outp_x - 0.1}] 2.9

# join the left head to the outn column on Metal1 under the strap
set outn_x [expr {$column(1) - 1.0}]
set strap_gap [expr {$tie_x - 1.0 - 0.24}]
rect m1 $outn_x -3.0 [expr {$damp_x - 0.72}] 3.0
rect m2 $outn_x -3.0 $strap_gap 3.0
rect via1 [expr {$outn_x + 0.1}] -2.9 [expr {$strap_gap - 0.1}] 2.9
rect via2 [expr {$outn_x + 0.1}] -2.9 [expr {$outn_x + 1.9}] 2.9

# join the two vdd lines along the right edge
rect m3 [expr {$right_x - 1.0}] [expr {-$top_y}] $right_x $top_y
pin vdd m3 [expr {$right_x - 1.0}] [expr {$vdd_y - 0.5}] $right_x [expr {$vdd_y + 0.5}]

# run vb up the left edge to both decap strips on TopMetal2
set plate_low [expr {$decap_y - 4.8}]
set plate_high [expr {$decap_y + 4.8}]
rect m7 0 [expr {-$plate_high}] 3.0 $plate_high
rect via6 0.8 $plate_low 3.0 $plate_high
rect via6 0.8 [expr {-$plate_high}] 3.0 [expr {-$plate_low}]
rect m6 0 -3.5 3.0 3.5
rect via6 0.5 -3.5 3.0 3.5
pin vb m6 0 -0.5 0.5 0.5

# place the gnd pin on the lower strip's plate
rect m5 0 [expr {-$edge_y}] 1.0 [expr {1.0 - $edge_y}]
pin gnd m5 0 [expr {-$edge_y}] 1.0 [expr {1.0 - $edge_y}]

puts "interp: outputs, vdd, vb and gnd drawn"

write_block interp
puts "interp: wrote build/layout/interp.gds"
quit -noprompt
