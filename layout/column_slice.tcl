# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/column_slice.tcl
# Coordinates are Magic internal units of 5 nm.

set here [file dirname [file normalize [info script]]]
foreach part {devices cell_tile sense_amp_tile write_tile} {
    source $here/$part.tcl
}

# TILES
# Every tile is one column pitch wide, with BL, BLB, VDDC, VDDD, VDD and VSS on the same metal2
# tracks, so tiles join by abutment alone.
snap internal
set tile_ports {}
draw_write_tile
draw_sense_amp_tile
draw_cell_tile

# STACK
# Precharge and write driver at the bottom, then the sense amplifier and the four cells of words
# 0 to 3. Every other cell is flipped, so neighbouring cells share a supply rail and a well.
load column_slice -quiet
set y 0
set origins {}
foreach {tile flip} {write_tile 0 sense_amp_tile 0 cell_tile 0 cell_tile 1 cell_tile 0 cell_tile 1} {
    box 0 $y 0 $y
    if {$flip} { getcell $tile v } else { getcell $tile }
    lassign [box values] x1 y1 x2 y2
    lappend origins [list $tile $y $flip [expr {$y2 - $y1}]]
    set y $y2
}
set width [expr {$x2 - $x1}]
set height $y

# PORTS
# Each port is labelled in the top cell on a small piece of its own metal over the tile's wire:
# the horizontal lines at the left edge, the bitlines and inner supplies at the top edge, and the
# data, output and supplies at the bottom edge.
proc port_label {name layer x y} {
    paint_box $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    box $x $y $x $y
    label $name c $layer
}

set word 0
foreach origin $origins {
    lassign $origin tile base flip size
    dict for {net place} [dict get $tile_ports $tile] {
        lassign $place layer x y
        set y [units $y]
        if {$flip} { set y [expr {$size - $y}] }
        set name $net
        if {$tile eq "cell_tile"} { set name $net$word }
        port_label $name $layer [units $x] [expr {$base + $y}]
    }
    if {$tile eq "cell_tile"} { incr word }
}
foreach {net x} {BL 0.9 VDDC 2.1 VDDD 3.9 BLB 5.1} {
    port_label $net metal2 [units $x] [expr {$height - 20}]
}
foreach {net x} {VDD 0.2 Q 1.5 VSS 3.0 D 4.5} {
    port_label $net metal2 [units $x] 20
}

select top cell
port makeall
gds write column_slice.gds
puts "column_slice [expr {$width * 0.005}] x [expr {$height * 0.005}] um"
quit -noprompt
