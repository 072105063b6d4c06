# Drawing procedures for the drawn core

# Coordinates are in um. Magic names the metals m1 to m5, m6 (TopMetal1) and
# m7 (TopMetal2), and the vias via1 to via4, via5 (TopVia1) and via6 (TopVia2).
set ::KIT $env(PDK_ROOT)/ihp-sg13g2
set ::BUILD build/layout

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# wire of width w along x at height y
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

# wire of width w along y at x
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# one via of level n with pads on both metals
# Via1 to Via4 get 0.4 um pads, which meet the minimum metal area. TopVia1
# gets a 1.64 um TopMetal1 pad and relies on the Metal5 already there.
proc via {n x y} {
    if {$n < 5} {
        rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# staircase of vias from metal a up to metal b, stepping dx along x
# TopMetal1 counts as metal 6. Returns the x of the last via.
proc stack {x y a b {dx 0.5}} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n + 1 < $b} {
            hwire m[expr {$n + 1}] $y $x [expr {$x + $dx}] 0.4
            set x [expr {$x + $dx}]
        }
    }
    return $x
}

# port label on metal
# Magic's own command is called port, so this one is called pin.
proc pin {name layer x1 y1 x2 y2 {direction inout}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port use signal
    port class $direction
}

# read the kit's fixed cells, npn13G2 Nx=1 among them
# Read-only keeps their layers exactly as the kit draws them. Magic's own npn
# generator writes layers that the DRC deck refuses.
proc read_kit_cells {} {
    gds readonly true
    gds rescale false
    gds read $::KIT/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

# write one of the kit's KLayout PCells flat and read it read-only
proc read_pcell {pcell parameters name} {
    file mkdir $::BUILD
    set out $::BUILD/$name.gds
    exec klayout -b -rd pcell=$pcell -rd params=$parameters -rd name=$name -rd out=$out -r layout/pcell.py
    gds readonly true
    gds rescale false
    gds read $out
}

# place a cell with its origin at x y
proc place {cell instance x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $instance
}

# place a Magic device generator's cell with its centre at x y
proc gen {device instance x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $instance {*}$args
    select cell $instance
    set bounds [box values]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    move [expr {$x - $cx}]um [expr {$y - $cy}]um
    select clear
}

# substrate tie with its contact, centred at x y
# The npn13G2 rings carry no contacts, so every block needs its own tie to gnd.
proc substrate_tie {x y} {
    rect ptap [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect ptapc [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# write the top cell's GDS and mend its rppd devices
proc write_block {cell} {
    select top cell
    file mkdir $::BUILD
    gds write $::BUILD/$cell.gds
    puts [exec klayout -b -rd gds=$::BUILD/$cell.gds -r layout/extblock.py]
}
