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

# li up to metal2
proc sense_amp_stack {x y} {
    mcon $x $y
    paint_box metal1 [expr {$x - 32}] [expr {$y - 29}] [expr {$x + 32}] [expr {$y + 29}]
    landed_via $x $y
}

proc sense_amp_draw_pair {base} {
    # rows and channels, bottom up
    set vss_low [expr {$base + 32}]
    set far_low [expr {$vss_low + 95}]
    set near_low [expr {$far_low + 68}]
    set row2_bottom [expr {$near_low + 123}]
    set row2_top [expr {$row2_bottom + 250}]
    set x2_line [expr {$row2_top + 125}]
    set tail_line [expr {$x2_line + 85}]
    set x1_line [expr {$tail_line + 85}]
    set row1_bottom [expr {$x1_line + 60}]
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
    # The TAIL line runs between the X lines, the X1 drops of row 1 go down on metal1 like the
    # X2 rises of row 2, and both X1 jogs of row 2 turn left, so that X1 and X2 couple alike to
    # TAIL and to the gates.
    foreach x {78 172 600 1028 1122} {
        paint_box locali [expr {$x - 17}] $row2_top [expr {$x + 17}] $row1_bottom
    }
    foreach y [list $x2_line $x1_line] {
        paint_box metal1 233 [expr {$y - 23}] 967 [expr {$y + 23}]
    }
    foreach x {330 758} {
        paint_box metal1 [expr {$x - 14}] $x1_line [expr {$x + 14}] $row1_bottom
        paint_box metal1 [expr {$x - 14}] $row2_top [expr {$x + 14}] $x2_line
    }
    set jog [expr {$row2_top + 40}]
    foreach x {442 870} {
        paint_box locali [expr {$x - 17}] $x2_line [expr {$x + 17}] $row1_bottom
        mcon $x $x2_line
        set side [expr {$x - 68}]
        paint_box locali [expr {$x - 17}] $row2_top [expr {$x + 17}] [expr {$jog + 34}]
        paint_box locali [expr {$side - 17}] $jog [expr {$x + 17}] [expr {$jog + 34}]
        paint_box locali [expr {$side - 17}] $jog [expr {$side + 17}] $x1_line
    }
    mcon 374 $x1_line
    mcon 802 $x1_line
    landed_via 297 $x1_line
    paint_box metal1 297 [expr {$x1_line - 26}] 344 [expr {$x1_line + 26}]
    landed_via 903 $x2_line

    # tail pickup, the outer fingers by metal1 over the row 1 drains
    paint_box locali 499 [expr {$tail_line - 17}] 701 [expr {$tail_line + 17}]
    foreach x {516 684} {
        sense_amp_stack $x $tail_line
    }
    foreach outer {78 1122} inner {172 1028} stack {516 684} {
        paint_box locali [expr {min($outer, $inner) - 17}] [expr {$tail_line - 17}] [expr {max($outer, $inner) + 17}] [expr {$tail_line + 17}]
        mcon $inner $tail_line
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
        mcon $x $far_low
    }
    paint_box locali 263 [expr {$far_low - 17}] 1031 [expr {$far_low + 17}]
    sense_amp_stack 1014 $far_low
    foreach x {110 1090} {
        paint_box metal1 [expr {$x - 14}] $vss_low [expr {$x + 14}] $pad
    }
    paint_box metal1 96 [expr {$vss_low - 32}] 1104 [expr {$vss_low + 32}]
    landed_via 600 $vss_low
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
        mcon $x $far_high
    }
    paint_box locali 504 [expr {$far_high - 17}] 966 [expr {$far_high + 17}]
    paint_box metal1 949 [expr {$far_high - 32}] 1040 [expr {$far_high + 32}]
    landed_via 1014 $far_high
    foreach x {110 1090} {
        paint_box metal1 [expr {$x - 14}] $pad [expr {$x + 14}] $vss_high
    }
    paint_box metal1 96 [expr {$vss_high - 32}] 1104 [expr {$vss_high + 32}]
    landed_via 600 $vss_high
    tap n 600 $vss_high
    return [list $x1_line $x2_line $tail_line [expr {$vss_high + 32}]]
}

# metal1 line through mcons at the given x
proc sense_amp_line {y args} {
    foreach x $args { mcon_um $x $y }
    set left [tcl::mathfunc::min {*}$args]
    set right [tcl::mathfunc::max {*}$args]
    box_um metal1 [expr {$left - 0.145}] [expr {$y - 0.115}] [expr {$right + 0.145}] [expr {$y + 0.115}]
}

# local interconnect riser
proc sense_amp_riser {x y1 y2} {
    box_um locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc sense_amp_poly {x y1 y2 {width 0.15}} {
    box_um poly [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# via1 and via2 up to a metal3 line
proc sense_amp_up {x y} {
    landed_via_um $x $y
    box_um metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    box_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    box_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc draw_sense_amp_tile {} {
    snap internal

    # an empty cell in memory, so that a saved copy on disk is never read back
    if {"sense_amp_tile" ni [cellname list allcells]} { cellname create sense_amp_tile }
    load sense_amp_tile -quiet
    set width 6.0
    set axis 3.0
    set mirror [list apply {{width x} {expr {$width - $x}}} $width]

    # ROWS
    # From the bottom: the long output-latch nmos alone, the output nmos, the output pmos, the
    # latch and reset pmos, the latch nmos, the tail and the input pair. In each channel the
    # lines run on metal1 and the risers on local interconnect.
    set long_top 0.72
    set q_low [expr {$long_top + 0.35}]
    set qb_low [expr {$q_low + 0.45}]
    set vss_line [expr {$qb_low + 0.45}]
    set out_n_bottom [expr {$vss_line + 0.35}]
    set out_n_top [expr {$out_n_bottom + 0.84}]
    set qb_line [expr {$out_n_top + 0.4}]
    set q_line [expr {$qb_line + 0.45}]
    set set_line [expr {$q_line + 0.45}]
    set out_p_bottom [expr {$set_line + 0.4}]
    set out_p_top [expr {$out_p_bottom + 2.0}]
    # XPB1 and XPB2 sit 0.8 up, where SET picks up as much wiring as CLR, whose XPQ1 is five
    # times as wide as XPB1
    set set_p_bottom [expr {$out_p_bottom + 0.8}]
    set vdd_line [expr {$out_p_top + 0.55}]
    set out_line [expr {$vdd_line + 0.45}]
    set latch_p_bottom [expr {$out_line + 0.55}]
    set latch_p_top [expr {$latch_p_bottom + 0.84}]
    set sae_low [expr {$latch_p_top + 0.4}]
    set out2_line [expr {$sae_low + 0.45}]
    set out1_line [expr {$out2_line + 0.45}]
    set sae_high [expr {$out1_line + 0.45}]
    set latch_n_bottom [expr {$sae_high + 0.4}]
    set latch_n_top [expr {$latch_n_bottom + 3.0}]
    set latch_n_y [expr {$latch_n_bottom + 1.5}]
    set sae_line [expr {$latch_n_top + 0.35}]
    set tail_y [expr {$sae_line + 0.65}]
    set pair_base [expr {$tail_y + 0.7}]

    # OUTPUT NMOS
    # QB side left, Q side right, the inverters on the axis sharing VSS
    fet XNQ2 nfet_01v8 0.42 2.0 1 3.3 [expr {$long_top - 0.21}]
    foreach {name x} {XNB2 1.34 XNB1 1.78 XNQ1 4.22} {
        fet $name nfet_01v8 0.84 0.15 1 $x [expr {$out_n_top - 0.42}]
    }
    foreach {name x} {XNS 2.78 XNC 3.22} {
        fet $name nfet_01v8 0.42 0.15 1 $x [expr {$out_n_top - 0.21}]
    }

    # OUTPUT PMOS
    foreach {name x} {XPQ1 4.22 XPQ2 4.66} { fet $name pfet_01v8 2.0 0.15 1 $x [expr {$out_p_top - 1.0}] }
    foreach {name x} {XPS 2.78 XPC 3.22} { fet $name pfet_01v8 0.84 0.15 1 $x [expr {$out_p_top - 0.42}] }
    fet XPB2 pfet_01v8 0.42 0.5 1 1.165 [expr {$set_p_bottom + 0.21}]
    fet XPB1 pfet_01v8 0.42 0.15 1 1.78 [expr {$set_p_bottom + 0.21}]

    # LATCH AND RESET PMOS
    # latch pmos over its nmos, X resets outside, OUT resets sharing VDD on the axis
    foreach {left right x w} {XR3 XR4 0.78 0.84 XP1 XP2 1.78 0.84 XR1 XR2 2.78 0.42} {
        set y [expr {$latch_p_top - $w / 2}]
        fet $left pfet_01v8 $w 0.15 1 $x $y
        fet $right pfet_01v8 $w 0.15 1 [{*}$mirror $x] $y
    }

    # LATCH NMOS AND TAIL
    fet XN1 nfet_01v8 3.0 0.3 1 1.78 $latch_n_y
    fet XN2 nfet_01v8 3.0 0.3 1 [{*}$mirror 1.78] $latch_n_y
    fet XT nfet_01v8 1.5 0.15 1 $axis $tail_y 1

    # CHANNEL UNDER THE OUTPUT NMOS
    # VSS, QB to the long device's gate, and Q to its track. Q rises to the next channel at the
    # right edge, so that the track stops here, clear of SET.
    sense_amp_poly 3.3 $long_top $q_low 0.27
    poly_contact_um 3.3 $q_low
    sense_amp_riser 3.3 $q_low $qb_low
    sense_amp_riser 2.155 $long_top [expr {$vss_line + 0.085}]
    box_um locali 4.355 $long_top 4.53 $out_n_bottom
    sense_amp_riser 1.56 $qb_low $out_n_bottom
    foreach x {1.12 2.0 4.0} { sense_amp_riser $x $vss_line $out_n_bottom }
    sense_amp_riser 3.0 $vss_line [expr {$out_n_top - 0.42}]
    sense_amp_line $q_low 4.44 5.0
    box_um metal1 1.5 [expr {$q_low - 0.115}] 4.44 [expr {$q_low + 0.115}]
    landed_via_um 1.5 $q_low
    sense_amp_riser 5.0 $q_low $q_line
    sense_amp_line $qb_low 1.56 3.3
    sense_amp_line $vss_line 0.6 1.12 2.0 3.0 4.0
    landed_via_um 3.0 $vss_line
    box_um psubdiff 0.395 [expr {$qb_low - 0.205}] 0.805 [expr {$qb_low + 0.205}]
    box_um psubdiffcont 0.515 [expr {$qb_low - 0.085}] 0.685 [expr {$qb_low + 0.085}]
    sense_amp_riser 0.6 [expr {$qb_low - 0.165}] $vss_line

    # CHANNEL BETWEEN THE OUTPUT ROWS
    # SET and CLR run straight up beside the inverter gates and cross on local interconnect to
    # the latch gates. The latch feedback crosses on metal1.
    foreach x {1.78 2.78 3.22 4.22} top [list $set_p_bottom [expr {$out_p_top - 0.84}] [expr {$out_p_top - 0.84}] $out_p_bottom] {
        sense_amp_poly $x $out_n_top $top
    }
    sense_amp_poly 1.34 $out_n_top $q_line
    box_um poly 0.925 [expr {$q_line - 0.165}] 1.3 [expr {$q_line + 0.165}]
    sense_amp_poly 1.0 $q_line $set_p_bottom
    sense_amp_poly 4.66 $qb_line $out_p_bottom
    foreach x {2.56 3.44} { sense_amp_riser $x [expr {$out_n_top - 0.1}] [expr {$out_p_top - 0.74}] }
    poly_contact_um 1.78 $set_line
    poly_contact_um 4.22 $set_line
    box_um locali 1.78 [expr {$set_line - 0.085}] 2.56 [expr {$set_line + 0.085}]
    box_um locali 3.44 [expr {$set_line - 0.085}] 4.22 [expr {$set_line + 0.085}]
    poly_contact_um 1.3 $q_line
    poly_contact_um 4.66 $qb_line v
    sense_amp_riser 1.56 $out_n_top $qb_line
    sense_amp_riser 0.77 $qb_line [expr {$set_p_bottom + 0.1}]
    sense_amp_riser 4.88 $q_line [expr {$out_p_bottom + 0.1}]
    sense_amp_line $qb_line 0.77 1.56 4.66
    sense_amp_line $q_line 1.3 4.88 5.0

    # CHANNEL BETWEEN THE PMOS ROWS
    # The VDD of both axis pairs joins on metal1 alone, clear of the inverter gate contacts
    # beside it.
    sense_amp_riser 2.0 [expr {$set_p_bottom + 0.32}] $vdd_line
    sense_amp_riser 4.0 [expr {$out_p_top - 0.1}] $vdd_line
    foreach x {0.56 1.56 4.44 5.44} { sense_amp_riser $x $vdd_line [expr {$latch_p_bottom + 0.1}] }
    foreach x {1.0 2.0 4.0 5.0} { sense_amp_riser $x $out_line [expr {$latch_p_bottom + 0.1}] }
    foreach x {2.56 3.44} { sense_amp_riser $x $out_line [expr {$latch_p_top - 0.32}] }
    box_um metal1 2.885 [expr {$out_p_top - 0.5}] 3.115 [expr {$latch_p_top - 0.3}]
    foreach x {2.78 3.22} jog {2.62 3.38} {
        sense_amp_poly $x $out_p_top $out_line
        poly_contact_um $jog $out_line
    }
    sense_amp_line $vdd_line 0.39 0.56 1.56 2.0 4.0 4.44 5.44 5.61
    tap p [units 0.39] [units $vdd_line]
    tap p [units 5.61] [units $vdd_line]
    box_um metal2 0 [expr {$vdd_line - 0.13}] 0.55 [expr {$vdd_line + 0.13}]
    box_um metal2 5.45 [expr {$vdd_line - 0.13}] $width [expr {$vdd_line + 0.13}]
    foreach x {1.0 5.0} track {1.485 4.515} {
        sense_amp_line $out_line $x
        box_um metal1 [expr {min($x, $track)}] [expr {$out_line - 0.115}] [expr {max($x, $track)}] [expr {$out_line + 0.115}]
        landed_via_um $track $out_line
    }
    sense_amp_line $out_line 2.0 2.56
    sense_amp_line $out_line 3.44 4.0

    # CHANNEL OVER THE LATCH PMOS
    # OUT2 and OUT1 cross the axis to the opposite gates between two SAE lines, so that both
    # see the same neighbours.
    foreach x {0.78 5.22} { sense_amp_poly $x $latch_p_top $sae_low }
    box_um poly 2.705 [expr {$latch_p_top + 0.1}] 3.295 $sae_low
    sense_amp_line $sae_low 0.78 3.0 5.22
    box_um metal1 0.78 [expr {$sae_high - 0.115}] 5.22 [expr {$sae_high + 0.115}]
    foreach x {0.78 3.0 5.22} { poly_contact_um $x $sae_low }
    foreach x {1.78 4.22} {
        sense_amp_poly $x $latch_p_top $latch_n_bottom
        sense_amp_poly $x [expr {$latch_p_top + 0.1}] $latch_n_bottom 0.3
    }
    box_um locali 1.915 $latch_p_top 2.16 $latch_n_bottom
    box_um locali 3.84 $latch_p_top 4.085 $latch_n_bottom
    box_um poly 1.48 [expr {$out2_line - 0.165}] 1.78 [expr {$out2_line + 0.165}]
    box_um poly 4.22 [expr {$out1_line - 0.165}] 4.52 [expr {$out1_line + 0.165}]
    poly_contact_um 1.48 $out2_line
    poly_contact_um 4.52 $out1_line
    sense_amp_line $out2_line 1.48 3.96
    sense_amp_line $out1_line 2.04 4.52

    # SAE
    # The tail gate leaves at both ends to a metal1 line under the tail, which rises to the
    # metal3 line beside the VSS track and drops on metal2 to the resets.
    foreach x {1.95 4.05} end {2.2 3.8} {
        box_um poly [expr {min($x, $end)}] [expr {$tail_y - 0.075}] [expr {max($x, $end)}] [expr {$tail_y + 0.075}]
        poly_contact_um $x $tail_y v
        sense_amp_riser $x $sae_line $tail_y
    }
    sense_amp_line $sae_line 1.95 4.05
    foreach x {2.5 3.5} {
        sense_amp_up $x $sae_line
        landed_via_um $x $sae_low
        landed_via_um $x $sae_high
        box_um metal2 [expr {$x - 0.07}] $sae_low [expr {$x + 0.07}] $sae_line
    }
    box_um metal3 0 [expr {$sae_line - 0.15}] $width [expr {$sae_line + 0.15}]

    # TAIL
    landed_via_um 3.0 [expr {$tail_y - 0.22}]
    foreach x {2.58 3.42} { landed_via_um $x [expr {$tail_y + 0.22}] }

    # INPUT PAIR
    lassign [sense_amp_draw_pair [units $pair_base]] x1_line x2_line tail_line pair_top
    set top [expr {$pair_top + 40}]
    # Both X drops run up to the X1 line and the X2 drop 0.5 past it, where it takes from BLB the
    # coupling that X1 has to BL in the channel, so that X1 and X2 carry equal load.
    foreach x {297 903} extra {0 100} {
        paint_box metal2 [expr {$x - 14}] [units $out_line] [expr {$x + 14}] [expr {$x1_line + $extra}]
        landed_via $x [units $latch_n_y]
    }
    foreach x {516 684} {
        paint_box metal2 [expr {$x - 14}] [units [expr {$tail_y + 0.22}]] [expr {$x + 14}] $tail_line
    }

    # WELL
    box_um nwell 0 [expr {$out_p_bottom - 0.31}] $width [expr {$latch_p_top + 0.31}]

    # TRACKS
    foreach {net x half} {VDD 35 35 BL 180 20 VDDC 420 20 VSS 600 30 VDDD 780 20 BLB 1020 20 VDD 1165 35} {
        paint_box metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $top
        box [expr {$x - 14}] [expr {$top - 28}] [expr {$x + 14}] $top
        label $net c metal2
    }
    box_um metal2 1.4 0 1.6 [expr {$q_low + 0.16}]

    # PORTS
    dict set ::tile_ports sense_amp_tile SAE [list metal3 0.15 $sae_line]
    box 0 0 [units $width] $top
    property FIXED_BBOX "0 0 [units $width] $top"
}
