# Draws column_slice in stages of kit-generated devices, wired on metal1 tracks and metal2 stubs.
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/column_slice.tcl
# Coordinates are Magic internal units of 5 nm.

# STAGES
# A stage is a row of devices with its gates up, a channel, and a mirrored row with its gates
# down. Every terminal rises or falls on its own metal2 stub to a metal1 track of its net in the
# channel, or to the supply rail outside its row. Nets that do not overlap share a track. A net
# with tracks in several channels gets a metal2 trunk through a free column of the stages between
# them, or in the gutter right of the rows with the bitlines and the vertical ports. Devices are
# listed as {name model w l drain gate source}, in microns. A centred stage is mirror-symmetric
# about the slice's axis, and the two nets of each pair get tracks of equal length.
set stages {}
proc stage {align lower_kind lower upper_kind upper} { lappend ::stages [list $align $lower_kind $lower $upper_kind $upper] }
set pairs {{X1 X2} {OUT1 OUT2} {SET CLR} {BL BLB}}

# SENSE AMPLIFIER
# Both stages are mirror images about the slice's axis, with X1, OUT1, SET and BL on the left,
# so each node of a pair sees the same wiring. Devices right of the axis have drain and source
# swapped. The input pair is ABBA BAAB, the tail two fingers.
stage centre n {
    {XI1A nfet_01v8 1.25 0.5 X1 BL TAIL} {XI2A nfet_01v8 1.25 0.5 X2 BLB TAIL}
    {XI2B nfet_01v8 1.25 0.5 X2 BLB TAIL} {XI1B nfet_01v8 1.25 0.5 X1 BL TAIL}
    {XI2C nfet_01v8 1.25 0.5 TAIL BLB X2} {XI1C nfet_01v8 1.25 0.5 TAIL BL X1}
    {XI1D nfet_01v8 1.25 0.5 TAIL BL X1} {XI2D nfet_01v8 1.25 0.5 TAIL BLB X2}
} n {
    {XN1 nfet_01v8 2.0 0.3 OUT1 OUT2 X1} {XTA nfet_01v8 0.75 0.15 TAIL SAE VSS}
    {XTB nfet_01v8 0.75 0.15 VSS SAE TAIL} {XN2 nfet_01v8 2.0 0.3 X2 OUT1 OUT2}
}
stage centre p {
    {XPS pfet_01v8 0.84 0.15 SET OUT1 VDD} {XR3 pfet_01v8 0.84 0.15 X1 SAE VDD}
    {XR1 pfet_01v8 0.42 0.15 OUT1 SAE VDD} {XP1 pfet_01v8 0.84 0.15 OUT1 OUT2 VDD}
    {XP2 pfet_01v8 0.84 0.15 VDD OUT1 OUT2} {XR2 pfet_01v8 0.42 0.15 VDD SAE OUT2}
    {XR4 pfet_01v8 0.84 0.15 VDD SAE X2} {XPC pfet_01v8 0.84 0.15 VDD OUT2 CLR}
} n {
    {XNS nfet_01v8 0.42 0.15 SET OUT1 VSS} {XNC nfet_01v8 0.42 0.15 VSS OUT2 CLR}
}

# OUTPUT LATCH AND WRITE DRIVER
stage right n {
    {XNQ1 nfet_01v8 0.84 0.15 Q CLR VSS} {XNQ2 nfet_01v8 0.42 2.0 Q QB VSS}
    {XNB1 nfet_01v8 0.84 0.15 QB SET VSS} {XNB2 nfet_01v8 0.84 0.15 QB Q VSS}
    {XND nfet_01v8 0.42 0.15 DB D VSS} {XNE nfet_01v8 0.42 0.15 WEPB WEP VSS}
} p {
    {XPQ1 pfet_01v8 2.0 0.15 PQ CLR VDD} {XPQ2 pfet_01v8 2.0 0.15 Q QB PQ}
    {XPB1 pfet_01v8 0.42 0.15 PB SET VDD} {XPB2 pfet_01v8 0.42 0.5 QB Q PB}
    {XPD pfet_01v8 0.84 0.15 DB D VDD} {XPE pfet_01v8 0.84 0.15 WEPB WEP VDD}
}
stage right n {
    {XNBL1 nfet_01v8 1.5 0.15 NBL DB VSS} {XNBL2 nfet_01v8 1.5 0.15 BL WEP NBL}
    {XNBB1 nfet_01v8 1.5 0.15 NBB D VSS} {XNBB2 nfet_01v8 1.5 0.15 BLB WEP NBB}
    {XNC2 nfet_01v8 1.0 0.15 NC DB VSS} {XNC1 nfet_01v8 1.0 0.15 VDDC WEP NC}
    {XND2 nfet_01v8 1.0 0.15 ND D VSS} {XND1 nfet_01v8 1.0 0.15 VDDD WEP ND}
} p {
    {XPC1 pfet_01v8 1.0 0.15 VDDC WEP VDD} {XPC2 pfet_01v8 1.0 0.15 VDDC DB VDD}
    {XPD1 pfet_01v8 1.0 0.15 VDDD WEP VDD} {XPD2 pfet_01v8 1.0 0.15 VDDD D VDD}
    {XPBL1 pfet_01v8 1.0 0.15 PBL DB VDD} {XPBL2 pfet_01v8 1.0 0.15 BL WEPB PBL}
    {XPBB1 pfet_01v8 1.0 0.15 PBB D VDD} {XPBB2 pfet_01v8 1.0 0.15 BLB WEPB PBB}
    {XPRE3 pfet_01v8 0.5 0.15 BL PRE_N BLB} {XPRE1 pfet_01v8 1.0 0.15 BL PRE_N VDD}
    {XPRE2 pfet_01v8 1.0 0.15 BLB PRE_N VDD}
}

# cells, each over the footer finger and standby clamp of its word, with the access devices
# next to the bitline trunks
foreach k {0 1 2 3} {
    stage right n [list \
        [list XC$k nfet_01v8 4.0 0.15 VG$k VG$k VSS] [list XF$k nfet_01v8 3.0 0.15 VG$k WL$k VSS] \
        [list XN3_$k nfet_01v8_lvt 2.0 0.35 C$k B$k VG$k] [list XN4_$k nfet_01v8_lvt 2.0 0.35 D$k A$k VG$k] \
        [list XN1_$k nfet_01v8 1.0 0.15 A$k B$k VG$k] [list XN2_$k nfet_01v8 1.0 0.15 B$k A$k VG$k] \
        [list XN5_$k nfet_01v8 0.6 0.15 A$k WL$k BL] [list XN6_$k nfet_01v8 0.6 0.15 B$k WL$k BLB]] \
    p [list \
        [list XP3_$k pfet_01v8 0.42 0.25 C$k D$k VDDC] [list XP4_$k pfet_01v8 0.42 0.25 D$k C$k VDDD] \
        [list XP1_$k pfet_01v8 0.42 0.25 A$k D$k VDD] [list XP2_$k pfet_01v8 0.42 0.25 B$k C$k VDD]]
}

set horizontal {WL0 WL1 WL2 WL3 VG0 VG1 VG2 VG3 PRE_N WEP SAE}
set top_ports {BL BLB VDDC VDDD}
set bottom_ports {D Q VDD VSS}

# RULES
# metal1 tracks and metal2 stubs are 0.26 wide, the size of a via1 with its enclosure. The 0.46
# pitch keeps a rising and a falling stub apart on adjacent tracks.
set wire 52
set pitch 92
set space 28
set jog 105
set rail 52
proc units {um} { return [expr {round($um / 0.005)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# via1 with 0.03 of both metals past it
proc via {x y} {
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# substrate or well tap, a single terminal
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

# one generated device, placed by its channel's centre x and the edge of its channel nearest
# the gate contact's side (top when up is 1); returns the drain, gate and source via points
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

# A row's plan, left to right: taps and devices with their x, and every terminal as {net x}. A
# right-aligned row has its tap at the left end; a centred one has one at each end, and may open
# a gap on the axis.
proc plan_row {kind devices start both {gap 0}} {
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set x [expr {$start + 41}]
    set items [list [list tap $x]]
    set terminals [list [list $supply $x]]
    incr x 116
    set middle [expr {[llength $devices] / 2}]
    foreach dev $devices {
        if {$both && [incr middle -1] == -1} { incr x $gap }
        lassign $dev name model w l drain gate source
        set half [expr {[units $l] / 2}]
        incr x [expr {$half + $::jog}]
        lappend items [list device $x $dev]
        lappend terminals [list $drain [expr {$x + $half + 73}]] [list $gate $x] [list $source [expr {$x - $half - 73}]]
        incr x [expr {$half + $::jog + $::space}]
    }
    if {$both} {
        incr x [expr {116 - $::space}]
        lappend items [list tap $x]
        lappend terminals [list $supply $x]
        incr x 41
    }
    return [list $items $terminals [expr {$x - $start}]]
}

# draws a planned row; returns its terminals as {net x y}
proc place_row {kind items edge up} {
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set y [expr {$edge - ($up ? 1 : -1) * 42}]
    set terminals {}
    foreach item $items {
        lassign $item type x dev
        if {$type eq "tap"} {
            lappend terminals [list $supply {*}[tap $kind $x $y]]
        } else {
            lassign $dev name model w l drain gate source
            lassign [device $kind $name $model $w $l $x $edge $up] pd pg ps
            lappend terminals [list $drain {*}$pd] [list $gate {*}$pg] [list $source {*}$ps]
        }
    }
    return $terminals
}

proc widest {devices} {
    set wmax 0
    foreach dev $devices { set wmax [expr {max($wmax, [units [lindex $dev 2]])}] }
    return $wmax
}

# Stubs rise from the lower row and fall from the upper one, so where stubs of two nets come
# closer than a stub pitch the lower one's net must have the lower track. Returns, for each net,
# the nets that must lie above it, or "loop" when no order exists.
proc constraints {lower upper lower_supply upper_supply} {
    set above {}
    foreach terminal [concat $lower $upper] { dict set above [lindex $terminal 0] {} }
    foreach low $lower {
        lassign $low a xa
        if {$a eq $lower_supply} continue
        foreach high $upper {
            lassign $high b xb
            if {$b eq $upper_supply || $a eq $b || abs($xa - $xb) >= $::pitch} continue
            if {$b ni [dict get $above $a]} { dict lappend above $a $b }
        }
    }
    set done {}
    while {[llength $done] < [dict size $above]} {
        set found ""
        dict for {net others} $above {
            if {$net in $done} continue
            set free 1
            dict for {other list} $above {
                if {$other ni $done && $net in $list} { set free 0; break }
            }
            if {$free} { set found $net; break }
        }
        if {$found eq ""} { return loop }
        lappend done $found
    }
    return $above
}

# Left-edge track assignment under the constraints: returns {net track_index}
proc assign_tracks {spans above} {
    set unplaced [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set tracks {}
    set index 0
    while {[llength $unplaced]} {
        set last ""
        set now {}
        foreach entry $unplaced {
            lassign $entry net low high
            set ready 1
            dict for {other list} $above {
                if {$net in $list && ![dict exists $tracks $other]} { set ready 0; break }
            }
            if {!$ready || ($last ne "" && $low - $last < $::pitch)} continue
            lappend now $net
            set last $high
        }
        if {![llength $now]} { error "no track for [lindex $unplaced 0 0]" }
        foreach net $now {
            dict set tracks $net $index
            set unplaced [lsearch -all -inline -not -exact -index 0 $unplaced $net]
        }
        incr index
    }
    return $tracks
}

# PLAN
# x of every row first: rows end at the gutter or sit on the slice's axis
set margin 100
set span 0
foreach entry $stages {
    lassign $entry align lower_kind lower upper_kind upper
    set both [expr {$align eq "centre"}]
    set span [expr {max($span, [lindex [plan_row $lower_kind $lower 0 $both] 2], [lindex [plan_row $upper_kind $upper 0 $both] 2])}]
}
set right [expr {$margin + $span}]
set axis [expr {$margin + $span / 2}]

set plans {}
foreach entry $stages {
    lassign $entry align lower_kind lower upper_kind upper
    set both [expr {$align eq "centre"}]
    set lower_supply [expr {$lower_kind eq "n" ? "VSS" : "VDD"}]
    set upper_supply [expr {$upper_kind eq "n" ? "VSS" : "VDD"}]
    set starts {}
    foreach devices [list $lower $upper] kind [list $lower_kind $upper_kind] {
        set width [lindex [plan_row $kind $devices 0 $both] 2]
        lappend starts [expr {$both ? $axis - $width / 2 : $right - $width}]
    }

    # a right-aligned row slides left, and a centred one opens on the axis, until the stubs of
    # both rows can share the channel
    set above loop
    for {set shift 0} {$shift <= 1600 && $above eq "loop"} {incr shift 20} {
        foreach side {1 0} {
            if {$above ne "loop"} continue
            set moved $starts
            set gaps {0 0}
            if {$both} {
                lset gaps $side $shift
                lset moved $side [expr {[lindex $starts $side] - $shift / 2}]
            } else {
                lset moved $side [expr {[lindex $starts $side] - $shift}]
            }
            if {[lindex $moved $side] < $margin} continue
            set lower_plan [plan_row $lower_kind $lower [lindex $moved 0] $both [lindex $gaps 0]]
            set upper_plan [plan_row $upper_kind $upper [lindex $moved 1] $both [lindex $gaps 1]]
            set above [constraints [lindex $lower_plan 1] [lindex $upper_plan 1] $lower_supply $upper_supply]
        }
    }
    if {$above eq "loop"} { error "no track order for the stage of [lindex $lower 0 0]" }
    lappend plans [list $lower_kind $lower_plan $lower_supply $upper_kind $upper_plan $upper_supply $above]
}

# TRUNKS
# stubs of each net in each channel, supplies apart
set stubs {}
foreach plan $plans {
    lassign $plan lower_kind lower_plan lower_supply upper_kind upper_plan upper_supply
    set here {}
    foreach terminal [lindex $lower_plan 1] {
        if {[lindex $terminal 0] ne $lower_supply} { dict lappend here {*}$terminal }
    }
    foreach terminal [lindex $upper_plan 1] {
        if {[lindex $terminal 0] ne $upper_supply} { dict lappend here {*}$terminal }
    }
    lappend stubs $here
}
set vertical [concat $top_ports $bottom_ports]
set reach {}
foreach here $stubs index [lsearch -all $stubs *] {
    dict for {net xs} $here { dict lappend reach $net $index }
}

# inner nets between stages: a column free of stubs and of other trunks, nearest the net's
# terminals, or mirrored from its pair's
set trunk_x {}
set local {}
set partner {}
foreach pair $pairs {
    dict set partner [lindex $pair 1] [lindex $pair 0]
}
dict for {net indices} $reach {
    set first [tcl::mathfunc::min {*}$indices]
    set last [tcl::mathfunc::max {*}$indices]
    if {$first == $last || $net in $vertical} continue
    set blocked {}
    set xs {}
    for {set index $first} {$index <= $last} {incr index} {
        lassign [lindex $plans $index] lower_kind lower_plan lower_supply upper_kind upper_plan
        foreach terminal [concat [lindex $lower_plan 1] [lindex $upper_plan 1]] { lappend blocked [lindex $terminal 1] }
        if {[dict exists [lindex $stubs $index] $net]} { lappend xs {*}[dict get [lindex $stubs $index] $net] }
    }
    foreach other $local {
        lassign $other x low high
        if {$high >= $first && $low <= $last} { lappend blocked $x }
    }
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set candidates {}
    if {[dict exists $partner $net] && [dict exists $trunk_x [dict get $partner $net]]} {
        lappend candidates [expr {2 * $axis - [dict get $trunk_x [dict get $partner $net]]}]
    }
    set best ""
    for {set x [expr {$margin + 40}]} {$x <= $right - 60} {incr x 10} {
        if {$best eq "" || abs($x - $centre) < abs($best - $centre)} { lappend candidates $x }
    }
    set candidates [concat [lrange $candidates 0 0] [lsort -command [list apply {{centre a b} {expr {abs($a - $centre) - abs($b - $centre)}}} $centre] [lrange $candidates 1 end]]]
    foreach x $candidates {
        set free 1
        foreach b $blocked { if {abs($x - $b) < 80} { set free 0; break } }
        if {$free} { set best $x; break }
    }
    if {$best ne ""} {
        dict set trunk_x $net $best
        lappend local [list $best $first $last $net]
    }
}

# TRACKS
# a net's span in each channel runs over its stubs and to its trunk; gutter nets run to the
# right edge and a horizontal port's first track across the slice
set far [expr {$right + 100000}]
set across {}
set assigned {}
foreach here $stubs plan $plans {
    set spans {}
    dict for {net xs} $here {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        if {[dict exists $trunk_x $net]} {
            set low [expr {min($low, [dict get $trunk_x $net])}]
            set high [expr {max($high, [dict get $trunk_x $net])}]
        } elseif {$net in $vertical || [llength [dict get $reach $net]] > 1} {
            set high $far
        }
        if {$net in $horizontal && $net ni $across} {
            set low -$far
            set high $far
            lappend across $net
        }
        dict set spans $net [list $low $high]
    }
    foreach pair $pairs {
        lassign $pair a b
        if {[dict exists $spans $a] && [dict exists $spans $b]} {
            set low [expr {min([lindex [dict get $spans $a] 0], [lindex [dict get $spans $b] 0])}]
            set high [expr {max([lindex [dict get $spans $a] 1], [lindex [dict get $spans $b] 1])}]
            dict set spans $a [list $low $high]
            dict set spans $b [list $low $high]
        }
    }
    lappend assigned [list $spans [assign_tracks $spans [lindex $plan 6]]]
}

# PLACEMENT
snap internal
load column_slice -quiet
set y $margin
set channels {}
set rails {}
set nwells {}
foreach plan $plans entry $assigned {
    lassign $plan lower_kind lower_plan lower_supply upper_kind upper_plan upper_supply
    lassign $entry spans tracks
    set lower_devices [lmap item [lindex $lower_plan 0] {if {[lindex $item 0] eq "tap"} continue; lindex $item 2}]
    set upper_devices [lmap item [lindex $upper_plan 0] {if {[lindex $item 0] eq "tap"} continue; lindex $item 2}]

    # lower row over its rail, gates up
    set lower_rail [expr {$y + $rail / 2}]
    set lower_w [widest $lower_devices]
    set top [expr {$y + $rail + $space + $lower_w}]
    set lower_terminals [place_row $lower_kind [lindex $lower_plan 0] $top 1]
    if {$lower_kind eq "p"} { lappend nwells [list [expr {$top - $lower_w - 62}] [expr {$top + 100}]] }

    # channel
    set gate_lower [expr {$lower_kind eq "n" ? 32 : 41}]
    set gate_upper [expr {$upper_kind eq "n" ? 32 : 41}]
    set first [expr {$top + $gate_lower + 64 + $space + $wire / 2}]
    set nets {}
    set count 0
    dict for {net index} $tracks {
        dict set nets $net [expr {$first + $index * $pitch}]
        set count [expr {max($count, $index + 1)}]
    }

    # upper row under its rail, gates down
    set upper_bottom [expr {$first + ($count - 1) * $pitch + $wire / 2 + $space + 64 + $gate_upper}]
    set upper_terminals [place_row $upper_kind [lindex $upper_plan 0] $upper_bottom 0]
    set upper_w [widest $upper_devices]
    set upper_rail [expr {$upper_bottom + $upper_w + $space + $rail / 2}]
    if {$upper_kind eq "p"} { lappend nwells [list [expr {$upper_bottom - 100}] [expr {$upper_bottom + $upper_w + 62}]] }

    lappend channels [list $lower_terminals $lower_supply $lower_rail $upper_terminals $upper_supply $upper_rail $nets $spans]
    lappend rails [list $lower_supply $lower_rail] [list $upper_supply $upper_rail]
    puts "stage $count tracks, [expr {($upper_rail + $pitch - $rail / 2 - $y) * 0.005}] um"
    set y [expr {$upper_rail + $pitch - $rail / 2}]
}
set height [expr {$y - $pitch + $rail + $margin}]

# nwell: one rectangle a PMOS row
foreach well $nwells {
    lassign $well bottom top
    paint_box nwell [expr {$margin - 60}] $bottom [expr {$right + 60}] $top
}

# GUTTER
# the bitlines first, each with a free column beside it, then first fit by span
set gutter_nets {}
foreach channel $channels {
    dict for {net track} [lindex $channel 6] {
        if {![dict exists $trunk_x $net] && ($net in $vertical || [llength [dict get $reach $net]] > 1)} {
            dict lappend gutter_nets $net $track
        }
    }
}
foreach entry $rails { dict lappend gutter_nets {*}$entry }
set trunks {}
dict for {net ys} $gutter_nets {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$net in $top_ports} { set high $height }
    if {$net in $bottom_ports} { set low 0 }
    lappend trunks [list $net $low $high]
}
set gutter [expr {$right + $space + $wire / 2}]
set columns {}
foreach net {BL BLB} {
    dict set trunk_x $net [expr {$gutter + [llength $columns] * $pitch}]
    lappend columns [expr {$height * 2}] [expr {$height * 2}]
}
foreach entry [lsort -integer -index 1 $trunks] {
    lassign $entry net low high
    if {[dict exists $trunk_x $net]} continue
    set column 0
    while {$column < [llength $columns] && [lindex $columns $column] + $pitch >= $low} { incr column }
    if {$column == [llength $columns]} { lappend columns 0 }
    lset columns $column $high
    dict set trunk_x $net [expr {$gutter + $column * $pitch}]
}
set width [expr {$gutter + [llength $columns] * $pitch + $margin}]

# WIRING
# stubs from each via to its track or rail, tracks out to their trunks, rails across the slice
proc draw_stubs {terminals supply rail nets} {
    foreach terminal $terminals {
        lassign $terminal net x y
        set end [expr {$net eq $supply ? $rail : [dict get $nets $net]}]
        paint_box metal2 [expr {$x - 26}] [expr {min($y, $end) - 32}] [expr {$x + 26}] [expr {max($y, $end) + 32}]
        via $x $end
    }
}
foreach channel $channels {
    lassign $channel lower_terminals lower_supply lower_rail upper_terminals upper_supply upper_rail nets spans
    draw_stubs $lower_terminals $lower_supply $lower_rail $nets
    draw_stubs $upper_terminals $upper_supply $upper_rail $nets
    set xs {}
    foreach terminal [concat $lower_terminals $upper_terminals] {
        lassign $terminal net x
        if {[dict exists $nets $net]} { dict lappend xs $net $x }
    }
    dict for {net track} $nets {
        # a rising and a falling stub of one net closer than a pitch share one wide via
        set sorted [lsort -integer [dict get $xs $net]]
        foreach x1 [lrange $sorted 0 end-1] x2 [lrange $sorted 1 end] {
            if {$x2 - $x1 < $pitch && $x2 > $x1} {
                paint_box via1 [expr {$x1 - 26}] [expr {$track - 26}] [expr {$x2 + 26}] [expr {$track + 26}]
                paint_box metal2 [expr {$x1 - 26}] [expr {$track - 32}] [expr {$x2 + 26}] [expr {$track + 32}]
            }
        }
        lassign [dict get $spans $net] low high
        if {[dict exists $trunk_x $net]} { via [dict get $trunk_x $net] $track }
        if {$high == $far} { set high [expr {$net in $horizontal ? $width - 32 : [dict get $trunk_x $net]}] }
        if {$low == -$far} { set low 32 }
        paint_box metal1 [expr {$low - 32}] [expr {$track - 26}] [expr {$high + 32}] [expr {$track + 26}]
    }
}
foreach entry $rails {
    lassign $entry net y
    paint_box metal1 0 [expr {$y - $rail / 2}] $width [expr {$y + $rail / 2}]
    via [dict get $trunk_x $net] $y
}
foreach entry $trunks {
    lassign $entry net low high
    set x [dict get $trunk_x $net]
    paint_box metal2 [expr {$x - 26}] [expr {$low - 32}] [expr {$x + 26}] [expr {$high + 32}]
}
foreach entry $local {
    lassign $entry x first last net
    set ys {}
    foreach channel [lrange $channels $first $last] {
        if {[dict exists [lindex $channel 6] $net]} { lappend ys [dict get [lindex $channel 6] $net] }
    }
    paint_box metal2 [expr {$x - 26}] [expr {[tcl::mathfunc::min {*}$ys] - 32}] [expr {$x + 26}] [expr {[tcl::mathfunc::max {*}$ys] + 32}]
}

# PORTS
# horizontal ports at the left end of their first track, vertical ports at the trunk's end
foreach net $horizontal {
    foreach channel $channels {
        if {[dict exists [lindex $channel 6] $net]} {
            set track [dict get [lindex $channel 6] $net]
            box 0 [expr {$track - 26}] 52 [expr {$track + 26}]
            label $net c metal1
            break
        }
    }
}
foreach net $vertical {
    set x [dict get $trunk_x $net]
    set y [expr {$net in $top_ports ? $height : 0}]
    box [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    label $net c metal2
}

# OUTPUT
select top cell
port makeall
gds write column_slice.gds
puts "column_slice [expr {$width * 0.005}] x [expr {$height * 0.005}] um"
quit -noprompt
