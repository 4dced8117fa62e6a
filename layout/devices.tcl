# Coordinates are Magic internal units of 5 nm.

proc units {um} { return [expr {round($um / 0.005)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# horizontal or vertical path of the given width, centred on its points
proc path {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via1 with 0.03 of both metals past it
proc via {x y} {
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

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

# One generated device, placed by its channel's centre x and the edge of its channel nearest
# the gate contact's side (top when up is 1). Returns the drain, gate and source via1 points,
# drain right of the channel and source left.
proc device {kind name model w l x edge up} {
    set W [units $w]
    set half [expr {[units $l] / 2}]
    if {$kind eq "n"} {
        set side [expr {$half + 58}]
        set gate 32
        set below [expr {$up ? 26 : 88}]
    } else {
        set side [expr {$half + 94}]
        set gate 41
        set below [expr {$up ? 62 : 100}]
    }
    set sign [expr {$up ? 1 : -1}]
    set bottom [expr {$up ? $edge - $W - $below : $edge - $below}]
    box [expr {$x - $side}] $bottom [expr {$x - $side}] $bottom
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $up botc [expr {1 - $up}] full_metal 1

    # drain and source: metal1 jog out to a via beside the pad
    set y [expr {$edge - $sign * 42}]
    set points {}
    foreach direction {1 -1} {
        set pad [expr {$x + $direction * ($half + 29)}]
        set stub [expr {$x + $direction * ($half + 73)}]
        set inner [expr {$pad - $direction * 23}]
        set outer [expr {$stub + $direction * 32}]
        paint_box metal1 [expr {min($inner, $outer)}] [expr {$y - 26}] [expr {max($inner, $outer)}] [expr {$y + 26}]
        via $stub $y
        lappend points [list $stub $y]
    }

    # gate: via on the generator's contact, metal1 grown to enclose it
    set near [expr {$edge + $sign * $gate}]
    set far [expr {$near + $sign * 64}]
    set half_gate [expr {max(32, $half - 4)}]
    paint_box metal1 [expr {$x - $half_gate}] [expr {min($near, $far)}] [expr {$x + $half_gate}] [expr {max($near, $far)}]
    set gate_y [expr {$near + $sign * 32}]
    via $x $gate_y
    return [list [lindex $points 0] [list $x $gate_y] [lindex $points 1]]
}
