# generated nf=1 device without gate contacts, placed by its channel's centre in um
proc write_tile_fet {kind name w x y} {
    if {$kind eq "n"} {
        set model nfet_01v8
        set side 73
        set below 26
    } else {
        set model pfet_01v8
        set side 109
        set below 62
    }
    set left [expr {[units $x] - $side}]
    set bottom [expr {[units $y] - [units $w] / 2 - $below}]
    box $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l 0.15 nf 1 guard 0 topc 0 botc 0 full_metal 1
}

proc write_tile_contact {x y} {
    poly_contact_um $x $y
    write_tile_mcon $x $y
}

# local interconnect to metal1
proc write_tile_mcon {x y} {
    set x [units $x]
    set y [units $y]
    paint_box viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    paint_box metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# Metal1 at (x, low) up to a metal3 line at (x, high). The via2 is the kit's 0.28 square, so
# the landing is 0.28 wide and fits between a 0.2 track and the 0.3 VSS track.
proc write_tile_stack {x low high} {
    set x [units $x]
    set low [units $low]
    set high [units $high]
    set sign [expr {$high > $low ? 1 : -1}]
    paint_box metal1 [expr {$x - 32}] [expr {$low - 26}] [expr {$x + 32}] [expr {$low + 26}]
    via $x $low
    paint_box metal2 [expr {$x - 28}] [expr {$low - $sign * 32}] [expr {$x + 28}] [expr {$high + $sign * 37}]
    paint_box via2 [expr {$x - 28}] [expr {$high - 28}] [expr {$x + 28}] [expr {$high + 28}]
    paint_box metal3 [expr {$x - 33}] [expr {$high - 33}] [expr {$x + 33}] [expr {$high + 33}]
}

proc write_tile_label {name layer x1 y1 x2 y2} {
    box [units $x1] [units $y1] [units $x2] [units $y2]
    label $name c $layer
}

proc draw_write_tile {} {
    snap internal

    # an empty cell in memory, so that a saved copy on disk is never read back
    if {"write_tile" ni [cellname list allcells]} { cellname create write_tile }
    load write_tile -quiet

    # Rows from the bottom: the write assist pmos and nmos around channel B, then the bitline
    # driver nmos and the inverters' nmos, channel A, their pmos, and the precharge on top.
    # A contact sits 0.29 from nmos and 0.32 from pmos diffusion (the p implant reaches past
    # it), and gates of one net meet on a metal1 line in a channel, reached by poly.
    set width 6.0
    set offset 0.29
    set p_offset 0.32
    set assist_p [list 0.95 1.95]
    set db_low [expr {[lindex $assist_p 1] + $p_offset}]
    set d_low [expr {$db_low + 0.54}]
    set assist_n [list [expr {$d_low + $offset}] [expr {$d_low + $offset + 1.0}]]
    set was_line [expr {[lindex $assist_n 1] + $offset}]
    set vss_rail [expr {$was_line + 0.48}]
    set driver_n_top [expr {$vss_rail + 0.28 + 1.5}]
    set wep_line [expr {$driver_n_top + $offset}]
    set db_line [expr {$wep_line + 0.48}]
    set d_line [expr {$db_line + 0.48}]
    set wepb_line [expr {$d_line + 0.48}]
    set driver_p_bottom [expr {$wepb_line + $p_offset}]
    set driver_p_top [expr {$driver_p_bottom + 1.0}]
    set vdd_rail [expr {$driver_p_top + 0.475}]
    set precharge [list [expr {$vdd_rail + 0.475}] [expr {$vdd_rail + 1.475}]]
    set pre_n_line [expr {[lindex $precharge 1] + $p_offset}]
    set bitline_bar [expr {[lindex $precharge 1] - 0.25}]

    # the generated pmos well reaches 0.31 past its diffusion, and a well keeps half its 1.27
    # spacing from the top and bottom edges
    set height [expr {[lindex $precharge 1] + 0.31 + 0.635}]

    # WRITE ASSIST
    # VDDC on the left and VDDD on the right, sharing VDD on the axis below and VSS above
    set y [expr {[lindex $assist_p 0] + 0.5}]
    foreach {name gate} {PC1 2.34 PC2 2.78 PD2 3.22 PD1 3.66} { write_tile_fet p X$name 1.0 $gate $y }
    set y [expr {[lindex $assist_n 0] + 0.5}]
    foreach {name gate} {NC1 2.34 NC2 2.78 ND2 3.22 ND1 3.66} { write_tile_fet n X$name 1.0 $gate $y }
    foreach gate {2.34 2.78 3.22 3.66} {
        box_um poly [expr {$gate - 0.075}] [lindex $assist_p 1] [expr {$gate + 0.075}] [lindex $assist_n 0]
    }

    # VDD rail under the pmos
    box_um metal1 0 0.15 $width 0.45
    foreach x {0.2 5.8} { landed_via_um $x 0.3 }
    foreach x {2.12 3.00 3.88} {
        box_um metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [lindex $assist_p 0]
    }

    # inner supplies: the nmos drains sit on their tracks, the pmos drains step over
    set y [expr {[lindex $assist_p 0] + 0.5}]
    landed_via_um 2.56 $y
    landed_via_um 3.44 $y
    box_um metal2 2.0 [expr {$y - 0.13}] 2.69 [expr {$y + 0.13}]
    box_um metal2 3.31 [expr {$y - 0.13}] 4.0 [expr {$y + 0.13}]
    set y [expr {[lindex $assist_n 0] + 0.5}]
    foreach x {2.10 3.00 3.90} { landed_via_um $x $y }

    # DB from channel A and D from its track
    write_tile_contact 2.78 $db_low
    landed_via_um 2.525 $db_low
    box_um metal1 2.395 [expr {$db_low - 0.115}] 2.895 [expr {$db_low + 0.115}]
    write_tile_contact 3.22 $d_low
    landed_via_um 4.5 $d_low
    box_um metal1 3.105 [expr {$d_low - 0.115}] 4.63 [expr {$d_low + 0.115}]

    # WAS over the nmos
    foreach x {2.34 3.66} {
        box_um poly [expr {$x - 0.075}] [lindex $assist_n 1] [expr {$x + 0.075}] $was_line
        write_tile_contact $x $was_line
    }
    box_um metal1 2.34 [expr {$was_line - 0.115}] 3.66 [expr {$was_line + 0.115}]
    write_tile_stack 3.475 $was_line [expr {$was_line + 0.33}]

    # VSS rail and substrate tap
    box_um metal1 1.665 [expr {$vss_rail - 0.14}] 4.335 [expr {$vss_rail + 0.14}]
    tap n [units 3.0] [units $vss_rail]
    foreach x {1.78 4.22} {
        box_um metal1 [expr {$x - 0.115}] $vss_rail [expr {$x + 0.115}] [expr {$driver_n_top - 1.5}]
    }

    # BITLINE DRIVERS AND INVERTERS
    # Series stacks share their middle diffusion. The inverters face each other across the
    # axis with their outputs inside, and their supplies join the stacks' by diffusion.
    set y [expr {$driver_n_top - 0.75}]
    foreach {name gate} {NBL2 1.12 NBL1 1.56 NBB1 4.44 NBB2 4.88} { write_tile_fet n X$name 1.5 $gate $y }
    set y [expr {$driver_n_top - 0.21}]
    write_tile_fet n XND 0.42 2.50 $y
    write_tile_fet n XNE 0.42 3.50 $y
    box_um ndiff 1.925 [expr {$driver_n_top - 0.42}] 2.135 $driver_n_top
    box_um ndiff 3.865 [expr {$driver_n_top - 0.42}] 4.075 $driver_n_top

    set y [expr {$driver_p_bottom + 0.5}]
    foreach {name gate} {PBL2 1.12 PBL1 1.56 PBB1 4.44 PBB2 4.88} { write_tile_fet p X$name 1.0 $gate $y }
    set y [expr {$driver_p_bottom + 0.42}]
    write_tile_fet p XPD 0.84 2.50 $y
    write_tile_fet p XPE 0.84 3.50 $y
    box_um pdiff 1.925 $driver_p_bottom 2.135 [expr {$driver_p_bottom + 0.84}]
    box_um pdiff 3.865 $driver_p_bottom 4.075 [expr {$driver_p_bottom + 0.84}]

    # bitlines drop onto their tracks
    foreach x {0.90 5.10} {
        landed_via_um $x [expr {$driver_n_top - 0.75}]
        landed_via_um $x [expr {$driver_p_bottom + 0.5}]
    }

    # CHANNEL A
    # shared gates cross on poly, inverter outputs on local interconnect
    foreach gate {1.56 2.50 3.50 4.44} {
        box_um poly [expr {$gate - 0.075}] $driver_n_top [expr {$gate + 0.075}] $driver_p_bottom
    }
    foreach x {2.72 3.28} {
        box_um locali [expr {$x - 0.085}] [expr {$driver_n_top - 0.05}] [expr {$x + 0.085}] [expr {$driver_p_bottom + 0.05}]
    }

    # WEP: enable nmos, WEP inverter and the metal3 line
    foreach x {1.12 4.88} {
        box_um poly [expr {$x - 0.075}] $driver_n_top [expr {$x + 0.075}] $wep_line
        write_tile_contact $x $wep_line
    }
    box_um poly 3.50 [expr {$wep_line - 0.075}] 3.70 [expr {$wep_line + 0.075}]
    write_tile_contact 3.70 $wep_line
    box_um metal1 1.12 [expr {$wep_line - 0.115}] 4.88 [expr {$wep_line + 0.115}]
    write_tile_stack 3.475 $wep_line [expr {$wep_line + 0.33}]

    # DB: data inverter output to the BL stack and down to the assist
    write_tile_contact 1.56 $db_line
    write_tile_mcon 2.72 $db_line
    box_um metal1 1.56 [expr {$db_line - 0.115}] 2.72 [expr {$db_line + 0.115}]
    landed_via_um 2.525 $db_line
    box_um metal2 2.455 $db_low 2.595 $db_line

    # D: the track ends here, on the data inverter and the BLB stack
    box_um poly 2.30 [expr {$d_line - 0.075}] 2.50 [expr {$d_line + 0.075}]
    write_tile_contact 2.30 $d_line
    write_tile_contact 4.44 $d_line
    box_um metal1 2.30 [expr {$d_line - 0.115}] 4.5 [expr {$d_line + 0.115}]
    landed_via_um 4.5 $d_line

    # WEPB: enable inverter output to the pmos stacks
    foreach x {1.12 4.88} {
        box_um poly [expr {$x - 0.075}] $wepb_line [expr {$x + 0.075}] $driver_p_bottom
        write_tile_contact $x $wepb_line
    }
    write_tile_mcon 3.28 $wepb_line
    box_um metal1 1.12 [expr {$wepb_line - 0.115}] 4.88 [expr {$wepb_line + 0.115}]

    # VDD rail and well taps between the driver pmos and the precharge
    box_um metal1 0 [expr {$vdd_rail - 0.14}] $width [expr {$vdd_rail + 0.14}]
    foreach x {1.78 4.22} {
        box_um metal1 [expr {$x - 0.115}] $driver_p_top [expr {$x + 0.115}] $vdd_rail
    }
    foreach y [list $vdd_rail [expr {[lindex $assist_p 0] + 0.5}]] {
        tap p [units 0.39] [units $y]
        tap p [units 5.61] [units $y]
        box_um metal2 0 [expr {$y - 0.13}] 0.55 [expr {$y + 0.13}]
        box_um metal2 5.45 [expr {$y - 0.13}] $width [expr {$y + 0.13}]
    }

    # PRECHARGE
    # the equaliser is half width, so it sits alone on the axis with its channel top level
    # with the pair's
    set y [expr {[lindex $precharge 0] + 0.5}]
    write_tile_fet p XP1 1.0 0.68 $y
    write_tile_fet p XP2 1.0 5.32 $y
    write_tile_fet p XP3 0.5 3.00 [expr {[lindex $precharge 1] - 0.25}]
    foreach x {0.46 5.54} {
        box_um metal1 [expr {$x - 0.115}] $vdd_rail [expr {$x + 0.115}] [lindex $precharge 0]
    }
    box_um metal1 0.90 [expr {$bitline_bar - 0.115}] 2.78 [expr {$bitline_bar + 0.115}]
    box_um metal1 3.22 [expr {$bitline_bar - 0.115}] 5.10 [expr {$bitline_bar + 0.115}]
    landed_via_um 0.90 $bitline_bar
    landed_via_um 5.10 $bitline_bar
    foreach x {0.68 3.00 5.32} {
        box_um poly [expr {$x - 0.075}] [lindex $precharge 1] [expr {$x + 0.075}] $pre_n_line
        write_tile_contact $x $pre_n_line
    }
    box_um metal1 0.68 [expr {$pre_n_line - 0.115}] 5.32 [expr {$pre_n_line + 0.115}]
    write_tile_stack 2.525 $pre_n_line [expr {$pre_n_line - 0.33}]

    # WELLS
    box_um nwell 0 0.64 $width [expr {[lindex $assist_p 1] + 0.31}]
    box_um nwell 0 [expr {$driver_p_bottom - 0.31}] $width [expr {[lindex $precharge 1] + 0.31}]

    # TRACKS
    box_um metal2 0 0 0.35 $height
    box_um metal2 5.65 0 $width $height
    box_um metal2 2.85 0 3.15 $height
    box_um metal2 1.40 0 1.60 $height
    set bitline_low [expr {$driver_n_top - 0.75 - 0.16}]
    box_um metal2 0.80 $bitline_low 1.00 $height
    box_um metal2 5.00 $bitline_low 5.20 $height
    set supply_low [expr {[lindex $assist_p 0] + 0.5 - 0.13}]
    box_um metal2 2.00 $supply_low 2.20 $height
    box_um metal2 3.80 $supply_low 4.00 $height
    box_um metal2 4.40 0 4.60 [expr {$d_line + 0.16}]
    foreach line [list $was_line $wep_line $pre_n_line] shift {0.33 0.33 -0.33} {
        set y [expr {$line + $shift}]
        box_um metal3 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }

    # PORTS
    foreach {name x} {VDD 0.2 BL 0.9 Q 1.5 VDDC 2.1 VSS 3.0 VDDD 3.9 BLB 5.1} {
        write_tile_label $name metal2 [expr {$x - 0.1}] [expr {$height - 0.2}] [expr {$x + 0.1}] $height
    }
    write_tile_label D metal2 4.4 $d_line 4.6 [expr {$d_line + 0.16}]
    foreach {name line shift} [list WAS $was_line 0.33 WEP $wep_line 0.33 PRE_N $pre_n_line -0.33] {
        set y [expr {$line + $shift}]
        write_tile_label $name metal3 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
        dict set ::tile_ports write_tile $name [list metal3 0.15 $y]
    }
}
