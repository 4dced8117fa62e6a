# SIZES
set cell_sizes {
    pull_up    {0.42 0.18}
    inner_up   {0.42 0.2}
    outer_down {1.0 0.15}
    inner_down {1.0 0.15}
    access     {0.42 0.2}
    footer     {1.0 0.2}
    clamp      {1.0 0.15}
}
# finger widths: the inner pull-downs are three fingers each, the footer two and the clamp four

# via1 with the metal ends Magic asks for
proc cell_via {x y} {
    via [units $x] [units $y]
    box_um metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    box_um metal2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
}

# via2 drawn at the 0.28 that Magic checks, with its landings
proc cell_via2 {x y} {
    box_um metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box_um metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# poly pad with its licon and local interconnect
proc cell_gate_contact {x y} {
    box_um poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    box_um polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    box_um locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc draw_cell_tile {} {
    global cell_sizes
    dict with cell_sizes {}
    lassign $pull_up pull_up_w pull_up_l
    lassign $inner_up inner_up_w inner_up_l
    lassign $outer_down outer_w outer_l
    lassign $inner_down inner_w inner_l
    lassign $access access_w access_l
    lassign $footer footer_w footer_l
    lassign $clamp clamp_w clamp_l

    snap internal
    load cell_tile -quiet

    # start from an empty cell, as an earlier run may have saved one
    select top cell
    select area
    delete
    set axis 3.0
    set width 6.0

    # ROWS
    # contact pitch: a 0.17 contact and 0.06 to the gate on each side
    set reach 0.145
    set footer_bottom 0.38
    set footer_y [expr {$footer_bottom + $footer_w / 2}]
    set footer_top [expr {$footer_bottom + $footer_w}]
    set bus_y [expr {$footer_top + 0.275}]
    set word_y [expr {$bus_y + 0.45}]
    set low_y [expr {$word_y + 0.45}]
    set cell_bottom [expr {$low_y + 0.28}]
    set cell_top [expr {$cell_bottom + $outer_w}]
    set cell_y [expr {($cell_bottom + $cell_top) / 2}]
    set a_y [expr {$cell_top + 0.28}]
    set d_y [expr {$a_y + 0.34}]
    set c_y [expr {$d_y + 0.34}]
    set p_bottom [expr {$c_y + 0.32}]
    set p_top [expr {$p_bottom + $pull_up_w}]
    set p_y [expr {($p_bottom + $p_top) / 2}]
    set height [expr {$p_top + 0.31}]
    set tap_y [expr {$p_bottom - 0.475}]

    # CELL ROW X
    # N3 has three fingers: VG shared with N1, C, VG, C. Its last C contact keeps the 0.27
    # diffusion spacing from the D contact of N4 across the axis.
    set pitch [expr {2 * $reach + $inner_l}]
    set c_x [expr {$axis - 0.135 - $reach}]
    set inner_x [expr {$c_x - 1.5 * $pitch}]
    set vg_shared [expr {$inner_x - 1.5 * $pitch}]
    set vg_inner [expr {$inner_x + 0.5 * $pitch}]
    set c_far [expr {$inner_x - 0.5 * $pitch}]
    set outer_x [expr {$vg_shared - $reach - $outer_l / 2}]
    set a_x [expr {$outer_x - $outer_l / 2 - $reach}]
    # N5 sits 0.08 out from the A contact of N1, so its gate keeps 0.075 from the wider diffusion
    set access_x [expr {$a_x - $reach - $access_l / 2 - 0.08}]
    set bl_x [expr {$access_x - $access_l / 2 - $reach}]
    set inner_gates [list [expr {$inner_x - $pitch}] $inner_x [expr {$inner_x + $pitch}]]

    # PULL-UP ROW X
    set p1_x [expr {$a_x - $reach - $pull_up_l / 2}]
    set vdd_x [expr {$p1_x - $pull_up_l / 2 - $reach}]
    set vddc_x 2.1
    set p3_x [expr {$vddc_x + $reach + $inner_up_l / 2}]
    set c_top_x [expr {$p3_x + $inner_up_l / 2 + $reach}]

    # FOOTER ROW X
    set footer_gates [list [expr {$axis - $reach - $footer_l / 2}] [expr {$axis + $reach + $footer_l / 2}]]
    set clamp_x [expr {$axis - 2 * ($reach + $footer_l / 2) - 2 * ($reach + $clamp_l / 2)}]
    set clamp_gates [list [expr {$clamp_x - $reach - $clamp_l / 2}] [expr {$clamp_x + $reach + $clamp_l / 2}]]
    set vg_footer [expr {$clamp_x - 2 * ($reach + $clamp_l / 2)}]

    # DEVICES
    foreach side {1 -1} suffix {L R} {
        set m [list apply {{side axis x} {expr {$axis + $side * ($x - $axis)}}} $side $axis]
        set first [expr {$side == 1}]
        fet [expr {$first ? "XN5" : "XN6"}] nfet_01v8 $access_w $access_l 1 [{*}$m $access_x] [expr {$cell_bottom + $access_w / 2}]
        fet [expr {$first ? "XN1" : "XN2"}] nfet_01v8 $outer_w $outer_l 1 [{*}$m $outer_x] $cell_y
        # three single fingers, since the generator adds gate contacts to a multi-finger l=0.15 device
        foreach g $inner_gates index {a b c} {
            fet [expr {$first ? "XN3" : "XN4"}]$index nfet_01v8 $inner_w $inner_l 1 [{*}$m $g] $cell_y
        }
        fet [expr {$first ? "XP1" : "XP2"}] pfet_01v8 $pull_up_w $pull_up_l 1 [{*}$m $p1_x] $p_y
        fet [expr {$first ? "XP3" : "XP4"}] pfet_01v8 $inner_up_w $inner_up_l 1 [{*}$m $p3_x] $p_y
        foreach g $clamp_gates index {1 2} {
            fet XC$suffix$index nfet_01v8 $clamp_w $clamp_l 1 [{*}$m $g] $footer_y
        }
        fet XF$suffix nfet_01v8 $footer_w $footer_l 1 [{*}$m [lindex $footer_gates 0]] $footer_y
    }

    # WELLS AND TAPS
    box_um nwell 0 [expr {$p_bottom - 0.31}] $width $height
    # narrow well taps, left of the P1 and P2 gates that pass them
    foreach x {0.305 5.695} {
        box_um nwell [expr {$x < $axis ? 0 : $width - 0.84}] [expr {$tap_y - 0.385}] [expr {$x < $axis ? 0.84 : $width}] $p_bottom
        box_um nsubdiff [expr {$x - 0.125}] [expr {$tap_y - 0.205}] [expr {$x + 0.125}] [expr {$tap_y + 0.205}]
        box_um nsubdiffcont [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
        box_um locali [expr {$x - 0.085}] [expr {$tap_y - 0.165}] [expr {$x + 0.085}] [expr {$tap_y + 0.165}]
        mcon_um $x $tap_y
        cell_via $x $tap_y
    }
    foreach x {0.45 5.55} {
        box_um psubdiff [expr {$x - 0.205}] [expr {$footer_y - 0.205}] [expr {$x + 0.205}] [expr {$footer_y + 0.205}]
        box_um psubdiffcont [expr {$x - 0.085}] [expr {$footer_y - 0.085}] [expr {$x + 0.085}] [expr {$footer_y + 0.085}]
        box_um locali [expr {$x - 0.085}] [expr {$footer_y - 0.165}] [expr {$x + 0.085}] [expr {$footer_y + 0.165}]
        mcon_um $x $footer_y
        box_um metal1 [expr {$x - 0.115}] 0.07 [expr {$x + 0.115}] $footer_y
    }

    # SUPPLY TRACKS
    box_um metal2 0 0 0.35 $height
    box_um metal2 [expr {$width - 0.35}] 0 $width $height
    box_um metal2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] $height
    foreach x {0.9 2.1 3.9 5.1} {
        box_um metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }

    # FOOTER AND CLAMP
    # VSS rail under the row, VG bus over it, clamp gates tied to the bus
    box_um metal1 0.335 0.07 5.665 0.24
    foreach x [list [expr {$clamp_x}] $axis [expr {2 * $axis - $clamp_x}]] {
        box_um metal1 [expr {$x - 0.115}] 0.07 [expr {$x + 0.115}] $footer_top
    }
    cell_via $axis $footer_y
    set vg_right [expr {2 * $axis - $vg_footer}]
    box_um metal1 [expr {$vg_footer - 0.115}] [expr {$bus_y - 0.115}] [expr {$vg_right + 0.115}] [expr {$bus_y + 0.115}]
    foreach x [list $vg_footer [expr {$axis - $reach * 2 - $footer_l}] [expr {$axis + $reach * 2 + $footer_l}] $vg_right] {
        box_um metal1 [expr {$x - 0.115}] $footer_top [expr {$x + 0.115}] $bus_y
    }
    foreach side {1 -1} {
        set x [expr {$axis + $side * ($clamp_x - $axis)}]
        set g1 [expr {$axis + $side * ([lindex $clamp_gates 0] - $axis)}]
        set g2 [expr {$axis + $side * ([lindex $clamp_gates 1] - $axis)}]
        foreach g [list $g1 $g2] {
            box_um poly [expr {$g - $clamp_l / 2}] $footer_top [expr {$g + $clamp_l / 2}] $bus_y
        }
        box_um poly [expr {min($g1, $g2) - $clamp_l / 2}] [expr {$bus_y - 0.075}] [expr {max($g1, $g2) + $clamp_l / 2}] [expr {$bus_y + 0.075}]
        cell_gate_contact $x $bus_y
        mcon_um $x $bus_y
    }

    # WORD LINE
    # one poly line joins the access gates and the footer fingers
    set access_right [expr {2 * $axis - $access_x}]
    box_um poly [expr {$access_x - $access_l / 2}] [expr {$word_y - 0.075}] [expr {$access_right + $access_l / 2}] [expr {$word_y + 0.075}]
    foreach x [list $access_x $access_right] {
        box_um poly [expr {$x - $access_l / 2}] $word_y [expr {$x + $access_l / 2}] $cell_bottom
    }
    foreach x $footer_gates {
        box_um poly [expr {$x - $footer_l / 2}] $footer_top [expr {$x + $footer_l / 2}] $word_y
    }
    cell_gate_contact 1.28 $word_y
    mcon_um 1.28 $word_y
    cell_via 1.28 $word_y
    cell_via2 1.5 $word_y
    box_um metal3 0 [expr {$word_y - 0.15}] $width [expr {$word_y + 0.15}]

    # VIRTUAL GROUND
    # The inner VG contact drops to the bus. The shared one joins it under the row, clear of the
    # word-line contact.
    foreach side {1 -1} {
        set inner [expr {$axis + $side * ($vg_inner - $axis)}]
        set shared [expr {$axis + $side * ($vg_shared - $axis)}]
        box_um metal1 [expr {$inner - 0.07}] $bus_y [expr {$inner + 0.07}] $cell_bottom
        box_um metal1 [expr {$shared - 0.07}] [expr {$low_y - 0.07}] [expr {$shared + 0.07}] $cell_bottom
        box_um metal1 [expr {min($shared, $inner) - 0.07}] [expr {$low_y - 0.07}] [expr {max($shared, $inner) + 0.07}] [expr {$low_y + 0.07}]
    }
    cell_via [expr {2 * $axis - $vg_shared}] $cell_y
    cell_via2 4.4 $cell_y
    box_um metal3 0 [expr {$cell_y - 0.15}] $width [expr {$cell_y + 0.15}]

    # BIT LINES
    # via under the row, so that the A contact below the bit line keeps its spacing
    foreach side {1 -1} {
        set x [expr {$axis + $side * ($bl_x - $axis)}]
        set track [expr {$axis + $side * (0.87 - $axis)}]
        box_um metal1 [expr {$x - 0.115}] $low_y [expr {$x + 0.115}] $cell_bottom
        box_um metal1 [expr {min($x, $track) - 0.115}] [expr {$low_y - 0.115}] [expr {max($x, $track) + 0.115}] [expr {$low_y + 0.115}]
        cell_via $track [expr {$low_y - 0.05}]
    }

    # CROSS-COUPLING
    # B reaches N1 and N3 under the row, A reaches N2 and N4 over it
    set b_x [expr {2 * $axis - $a_x}]
    # the pad sits past the last gate, since at 0.44 pitch it would come 0.2 from the next one
    set b_pad [expr {[lindex $inner_gates end] + 0.1}]
    foreach g [list [expr {$outer_x}] {*}$inner_gates] l [list $outer_l $inner_l $inner_l $inner_l] {
        box_um poly [expr {$g - $l / 2}] [expr {$low_y - 0.075}] [expr {$g + $l / 2}] $cell_bottom
    }
    box_um poly [expr {$outer_x - $outer_l / 2}] [expr {$low_y - 0.075}] [expr {$b_pad + $inner_l / 2}] [expr {$low_y + 0.075}]
    cell_gate_contact $b_pad $low_y
    box_um locali [expr {$b_pad - 0.165}] [expr {$low_y - 0.085}] [expr {$b_x + 0.085}] [expr {$low_y + 0.085}]
    box_um locali [expr {$b_x - 0.085}] [expr {$low_y - 0.085}] [expr {$b_x + 0.085}] $cell_bottom

    set a_pad [expr {2 * $axis - $b_pad}]
    set a_gates [list [expr {2 * $axis - $outer_x}]]
    foreach g $inner_gates { lappend a_gates [expr {2 * $axis - $g}] }
    foreach g $a_gates l [list $outer_l $inner_l $inner_l $inner_l] {
        box_um poly [expr {$g - $l / 2}] $cell_top [expr {$g + $l / 2}] [expr {$a_y + 0.075}]
    }
    box_um poly [expr {$a_pad - $inner_l / 2}] [expr {$a_y - 0.075}] [expr {2 * $axis - $outer_x + $outer_l / 2}] [expr {$a_y + 0.075}]
    cell_gate_contact $a_pad $a_y
    mcon_um $a_x $a_y
    box_um locali $a_x [expr {$a_y - 0.085}] $a_pad [expr {$a_y + 0.085}]

    # storage nodes up to the pull-ups
    foreach x [list $a_x $b_x] {
        box_um metal1 [expr {$x - 0.115}] $cell_top [expr {$x + 0.115}] $p_bottom
    }
    # the two C contacts of N3 (D of N4) joined over the row
    foreach side {1 -1} {
        set near [expr {$axis + $side * ($c_x - $axis)}]
        set far [expr {$axis + $side * ($c_far - $axis)}]
        box_um metal1 [expr {$far - 0.115}] $cell_top [expr {$far + 0.115}] [expr {$a_y + 0.115}]
        box_um metal1 [expr {min($near, $far) - 0.115}] [expr {$a_y - 0.115}] [expr {max($near, $far) + 0.115}] [expr {$a_y + 0.115}]
    }
    # C rises from its far contact and D from its near one, so the two do not run side by side
    set d_x [expr {2 * $axis - $c_x}]
    set d_top_x [expr {2 * $axis - $c_top_x}]
    box_um metal1 [expr {$c_x - 0.115}] $cell_top [expr {$c_x + 0.115}] [expr {$a_y + 0.115}]
    box_um metal1 [expr {$c_far - 0.115}] $cell_top [expr {$c_far + 0.115}] [expr {$c_y + 0.115}]
    box_um metal1 [expr {$c_far - 0.115}] [expr {$c_y - 0.115}] [expr {$c_top_x + 0.115}] [expr {$c_y + 0.115}]
    box_um metal1 [expr {$c_top_x - 0.115}] [expr {$c_y - 0.115}] [expr {$c_top_x + 0.115}] $p_bottom
    box_um metal1 [expr {$d_x - 0.115}] $cell_top [expr {$d_x + 0.115}] [expr {$d_y + 0.115}]
    box_um metal1 [expr {$d_top_x - 0.115}] [expr {$d_y - 0.115}] [expr {$d_x + 0.115}] [expr {$d_y + 0.115}]
    box_um metal1 [expr {$d_top_x - 0.115}] [expr {$d_y - 0.115}] [expr {$d_top_x + 0.115}] $p_bottom
    # D's bar over the row comes within 0.11 of its own run at d_y
    box_um metal1 [expr {$d_x - 0.115}] [expr {$a_y - 0.115}] [expr {$d_top_x + 0.115}] [expr {$d_y + 0.115}]

    # D to P1 and P3 gates, C to P2 and P4 gates
    set d_pad $p3_x
    set c_pad [expr {2 * $axis - $p3_x}]
    foreach x [list $p1_x $p3_x] l [list $pull_up_l $inner_up_l] {
        box_um poly [expr {$x - $l / 2}] [expr {$d_y - 0.075}] [expr {$x + $l / 2}] $p_bottom
    }
    box_um poly [expr {$p1_x - $pull_up_l / 2}] [expr {$d_y - 0.075}] [expr {$p3_x + $inner_up_l / 2}] [expr {$d_y + 0.075}]
    cell_gate_contact $d_pad $d_y
    set d_mcon [expr {($d_x + $d_top_x) / 2}]
    mcon_um $d_mcon $d_y
    box_um locali $d_pad [expr {$d_y - 0.085}] $d_mcon [expr {$d_y + 0.085}]
    foreach x [list $c_pad [expr {2 * $axis - $p1_x}]] l [list $inner_up_l $pull_up_l] {
        box_um poly [expr {$x - $l / 2}] [expr {$c_y - 0.075}] [expr {$x + $l / 2}] $p_bottom
    }
    box_um poly [expr {$c_pad - $inner_up_l / 2}] [expr {$c_y - 0.075}] [expr {2 * $axis - $p1_x + $pull_up_l / 2}] [expr {$c_y + 0.075}]
    cell_gate_contact $c_pad $c_y
    set c_mcon [expr {($c_far + $c_top_x) / 2}]
    mcon_um $c_mcon $c_y
    box_um locali $c_mcon [expr {$c_y - 0.085}] $c_pad [expr {$c_y + 0.085}]

    # PULL-UP SUPPLIES
    foreach side {1 -1} {
        set x [expr {$axis + $side * ($vdd_x - $axis)}]
        set tap_x [expr {$side == 1 ? 0.305 : 5.695}]
        box_um metal1 [expr {$x - 0.115}] [expr {$tap_y - 0.115}] [expr {$x + 0.115}] $p_bottom
        box_um metal1 [expr {min($x, $tap_x)}] [expr {$tap_y - 0.115}] [expr {max($x, $tap_x)}] [expr {$tap_y + 0.115}]
        set x [expr {$axis + $side * ($vddc_x - $axis)}]
        cell_via $x $p_y
    }

    # PORTS
    foreach net {VDD BL VDDC VSS VDDD BLB VDD} x {0.2 0.9 2.1 3.0 3.9 5.1 5.8} {
        box [units [expr {$x - 0.1}]] [units [expr {$height - 0.1}]] [units [expr {$x + 0.1}]] [units $height]
        label $net n metal2
    }
    foreach net {WL VG} y [list $word_y $cell_y] {
        box 0 [units [expr {$y - 0.1}]] [units 0.2] [units [expr {$y + 0.1}]]
        label $net e metal3
        dict set ::tile_ports cell_tile $net [list metal3 0.1 $y]
    }
    box 0 0 [units $width] [units $height]
    property FIXED_BBOX "0 0 [units $width] [units $height]"
    select top cell
    port makeall
    save cell_tile
}
