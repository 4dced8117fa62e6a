# INPUT PAIR
# One line a finger: name, row, gate x, gate net, net left of the gate, net right of it. Row 1
# runs D A B A B D and row 2 D B A B A D, so the BL and BLB fingers share their centroid in
# both axes. The dummies end each row on TAIL with their gates on VSS.
set sense_amp_pair {
    {XDA1 1 125 VSS TAIL TAIL}
    {XI1A 1 251 BL TAIL X1}
    {XI2A 1 521 BLB X2 TAIL}
    {XI1B 1 679 BL TAIL X1}
    {XI2B 1 949 BLB X2 TAIL}
    {XDB1 1 1075 VSS TAIL TAIL}
    {XDA2 2 125 VSS TAIL TAIL}
    {XI2C 2 251 BLB TAIL X2}
    {XI1C 2 521 BL X1 TAIL}
    {XI2D 2 679 BLB TAIL X2}
    {XI1D 2 949 BL X1 TAIL}
    {XDB2 2 1075 VSS TAIL TAIL}
}

# one generated device by its gate's centre x and the diffusion edge on its gate contact's side
proc sense_amp_device {kind name w l x edge up} {
    set width [units $w]
    set half [expr {[units $l] / 2}]
    set side [expr {$half + ($kind eq "n" ? 58 : 94)}]
    if {$kind eq "n"} {
        set below [expr {$up ? 26 : 88}]
    } else {
        set below [expr {$up ? 62 : 100}]
    }
    set bottom [expr {$up ? $edge - $width - $below : $edge - $below}]
    box [expr {$x - $side}] $bottom [expr {$x - $side}] $bottom
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf 1 guard 0 topc $up botc [expr {1 - $up}] full_metal 1
}

# li to metal1 contact with its metal1 pad
proc sense_amp_mcon {x y} {
    paint_box locali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
}

# via1 with metal1 grown sideways and metal2 along the stub
proc sense_amp_via {x y} {
    paint_box metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    via $x $y
}

# li up to metal2
proc sense_amp_stack {x y} {
    sense_amp_mcon $x $y
    paint_box metal1 [expr {$x - 32}] [expr {$y - 29}] [expr {$x + 32}] [expr {$y + 29}]
    sense_amp_via $x $y
}

proc sense_amp_draw_pair {base} {
    # rows and channels, bottom up
    set vss_low [expr {$base + 32}]
    set far_low [expr {$vss_low + 95}]
    set near_low [expr {$far_low + 68}]
    set row2_bottom [expr {$near_low + 123}]
    set row2_top [expr {$row2_bottom + 250}]
    set x2_line [expr {$row2_top + 125}]
    set x1_line [expr {$x2_line + 80}]
    set tail_line [expr {$x1_line + 90}]
    set row1_bottom [expr {$tail_line + 60}]
    set row1_top [expr {$row1_bottom + 250}]
    set near_high [expr {$row1_top + 123}]
    set far_high [expr {$near_high + 68}]
    set vss_high [expr {$far_high + 95}]

    # fingers
    foreach finger $::sense_amp_pair {
        lassign $finger name row x gate left right
        set l [expr {$gate eq "VSS" ? 0.18 : 0.5}]
        if {$row == 1} {
            sense_amp_device n $name 1.25 $l $x $row1_top 1
        } else {
            sense_amp_device n $name 1.25 $l $x $row2_bottom 0
        }
    }

    # source and drain channel
    foreach x {78 172 600 1028 1122} {
        paint_box locali [expr {$x - 17}] $row2_top [expr {$x + 17}] $row1_bottom
    }
    foreach y [list $x2_line $x1_line] {
        paint_box metal1 233 [expr {$y - 23}] 967 [expr {$y + 23}]
    }
    foreach x {330 758} {
        paint_box locali [expr {$x - 17}] $x1_line [expr {$x + 17}] $row1_bottom
        sense_amp_mcon $x $x1_line
        paint_box metal1 [expr {$x - 14}] $row2_top [expr {$x + 14}] $x2_line
    }
    set jog [expr {$row2_top + 40}]
    foreach x {442 870} direction {-1 1} {
        paint_box locali [expr {$x - 17}] $x2_line [expr {$x + 17}] $row1_bottom
        sense_amp_mcon $x $x2_line
        set side [expr {$x + 68 * $direction}]
        paint_box locali [expr {$x - 17}] $row2_top [expr {$x + 17}] [expr {$jog + 34}]
        paint_box locali [expr {$x - 17 * $direction}] $jog [expr {$side + 17 * $direction}] [expr {$jog + 34}]
        paint_box locali [expr {$side - 17}] $jog [expr {$side + 17}] $x1_line
    }
    paint_box locali 313 [expr {$x1_line - 17}] 391 [expr {$x1_line + 17}]
    sense_amp_mcon 938 $x1_line
    sense_amp_via 282 $x1_line
    paint_box metal1 282 [expr {$x1_line - 26}] 344 [expr {$x1_line + 26}]
    sense_amp_via 918 $x2_line

    # tail pickup, the outer fingers by metal1 over the row 1 drains
    paint_box locali 499 [expr {$tail_line - 17}] 701 [expr {$tail_line + 17}]
    foreach x {516 684} {
        sense_amp_stack $x $tail_line
    }
    foreach outer {78 1122} inner {172 1028} stack {516 684} {
        paint_box locali [expr {min($outer, $inner) - 17}] [expr {$tail_line - 17}] [expr {max($outer, $inner) + 17}] [expr {$tail_line + 17}]
        sense_amp_mcon $inner $tail_line
        paint_box metal1 [expr {min($inner, $stack)}] [expr {$tail_line - 23}] [expr {max($inner, $stack)}] [expr {$tail_line + 23}]
    }

    # row 2 gates
    set pad [expr {$row2_bottom - 55}]
    foreach x {521 949} {
        paint_box locali [expr {$x - 17}] $near_low [expr {$x + 17}] $pad
    }
    paint_box locali 169 [expr {$near_low - 17}] 966 [expr {$near_low + 17}]
    paint_box locali 169 [expr {$near_low - 33}] 203 [expr {$near_low + 17}]
    sense_amp_stack 186 [expr {$near_low - 16}]
    foreach x {280 679} {
        paint_box metal1 [expr {$x - 14}] $far_low [expr {$x + 14}] $pad
        sense_amp_mcon $x $far_low
    }
    paint_box locali 263 [expr {$far_low - 17}] 1031 [expr {$far_low + 17}]
    sense_amp_stack 1014 $far_low
    foreach x {110 1090} {
        paint_box metal1 [expr {$x - 14}] $vss_low [expr {$x + 14}] $pad
    }
    paint_box metal1 96 [expr {$vss_low - 32}] 1104 [expr {$vss_low + 32}]
    sense_amp_via 600 $vss_low
    tap n 600 $vss_low

    # row 1 gates
    set pad [expr {$row1_top + 55}]
    foreach x {251 679} {
        paint_box locali [expr {$x - 17}] $pad [expr {$x + 17}] $near_high
    }
    paint_box locali 169 [expr {$near_high - 17}] 696 [expr {$near_high + 17}]
    paint_box locali 169 [expr {$near_high - 17}] 203 [expr {$near_high + 33}]
    sense_amp_stack 186 [expr {$near_high + 16}]
    foreach x {521 949} {
        paint_box metal1 [expr {$x - 14}] $pad [expr {$x + 14}] $far_high
        sense_amp_mcon $x $far_high
    }
    paint_box locali 504 [expr {$far_high - 17}] 966 [expr {$far_high + 17}]
    paint_box metal1 949 [expr {$far_high - 32}] 1040 [expr {$far_high + 32}]
    sense_amp_via 1014 $far_high
    foreach x {110 1090} {
        paint_box metal1 [expr {$x - 14}] $pad [expr {$x + 14}] $vss_high
    }
    paint_box metal1 96 [expr {$vss_high - 32}] 1104 [expr {$vss_high + 32}]
    sense_amp_via 600 $vss_high
    tap n 600 $vss_high
    return [list $x1_line $x2_line $tail_line [expr {$vss_high + 32}]]
}

proc draw_sense_amp_tile {} {
    snap internal
    load sense_amp_tile -quiet
    set bottom 0
    lassign [sense_amp_draw_pair [expr {$bottom + 40}]] x1_line x2_line tail_line pair_top
    set top [expr {$pair_top + 40}]

    # stubs down to the latch
    set stub_end [expr {$bottom + 60}]
    foreach x {282 516 684 918} y [list $x1_line $tail_line $tail_line $x2_line] {
        paint_box metal2 [expr {$x - 14}] $stub_end [expr {$x + 14}] $y
    }

    # TRACKS
    foreach {net x half} {VDD 40 30 BL 180 20 VDDC 420 20 VSS 600 30 VDDD 780 20 BLB 1020 20 VDD 1160 30} {
        paint_box metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        box [expr {$x - 14}] [expr {$top - 28}] [expr {$x + 14}] $top
        label $net c metal2
    }
    save sense_amp_tile
}
