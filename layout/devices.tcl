# Coordinates are Magic internal units of 5 nm.

proc units {um} { return [expr {round($um / 0.005)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# the same in um
proc box_um {layer x1 y1 x2 y2} {
    paint_box $layer [units $x1] [units $y1] [units $x2] [units $y2]
}

# local interconnect to metal1 with its metal1 pad
proc mcon {x y} {
    paint_box locali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
}

proc mcon_um {x y} { mcon [units $x] [units $y] }

# poly contact, its local interconnect long across (h) or along (v), in um
proc poly_contact_um {x y {along h}} {
    box_um poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    box_um polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set a [expr {$along eq "h" ? 0.165 : 0.085}]
    set b [expr {$along eq "h" ? 0.085 : 0.165}]
    box_um locali [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# Generated device without gate contacts, centred on its channel at (x, y) in um. A turned
# device has its gate along x. Flattened, so that devices of different sizes can share a
# contact, which Magic refuses between subcells.
proc fet {name model w l nf x y {turn 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 0 botc 0 full_metal 1
    select cell $name
    if {$turn} { clockwise 90 }
    lassign [box values] x1 y1 x2 y2
    move [expr {[units $x] - ($x1 + $x2) / 2}] [expr {[units $y] - ($y1 + $y2) / 2}]
    flatten -doinplace
    select clear
}

# via1 with 0.03 of both metals past it
proc via {x y} {
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# via1 with metal1 grown sideways and metal2 along the track
proc landed_via {x y} {
    paint_box metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via $x $y
}

proc landed_via_um {x y} { landed_via [units $x] [units $y] }

# via2 at the 0.28 that Magic checks (cut and enclosure), which brings its own metal2 and metal3
proc via2 {x y} {
    paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# substrate (n) or well (p) tap with its stack to metal2
proc tap {kind x y} {
    if {$kind eq "n"} {
        paint_box psubdiff [expr {$x - 41}] [expr {$y - 41}] [expr {$x + 41}] [expr {$y + 41}]
        paint_box psubdiffcont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    } else {
        paint_box nsubdiff [expr {$x - 41}] [expr {$y - 41}] [expr {$x + 41}] [expr {$y + 41}]
        paint_box nsubdiffcont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
    paint_box locali [expr {$x - 17}] [expr {$y - 33}] [expr {$x + 17}] [expr {$y + 33}]
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {$x - 32}] [expr {$y - 38}] [expr {$x + 32}] [expr {$y + 38}]
    via $x $y
    return [list $x $y]
}
