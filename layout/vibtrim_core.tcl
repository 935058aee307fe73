# vibtrim_core layout

# Device sizes, equal to netlist/vibtrim_core.spice
# A resistor of one segment is drawn straight, a longer one as a snake of
# equal segments; l is the total body length of the netlist.
array set size {
    M1     {w 1   l 0.15 nf 60}
    M2     {w 2.4 l 0.3 nf 50}
    M1R    {w 1   l 0.15 nf 2}
    M2R    {w 2.4 l 0.3 nf 1}
    CB     {w 25 l 25}
    CC     {w 25 l 25}
    CG     {w 20 l 20}
    CD     {w 15.5 l 15.5}
    RB     {w 0.35 l 26 nx 1}
    RT     {w 0.35 l 5 nx 1}
    RQ     {w 2.85 l 5.25 nx 1}
    UNIT_CT {w 2 l 2}
    UNIT_SW {w 5 l 0.15 nf 1}
    UNIT_RS {w 0.35 l 80 nx 8}
    HALF_CT {w 2 l 2}
    HALF_CP {w 2.28 l 2.28}
    HALF_SW {w 10 l 0.15 nf 1}
    HALF_RS {w 0.35 l 40 nx 4}
}

# Bank array, top row first
# A digit is the bit of an active unit (0 is the half unit), D a dummy.
set bank_plan {
    {D D D D D D}
    {D 3 2 1 3 D}
    {D 3 0 2 3 D}
    {D D D D D D}
}

# Gate strap rows of contacts at each end of M1's fingers
set m1_strap_rows 2

# Placement, in um
set bank_x 42.0
set bank_y 0.0
set tile_pitch_x 13.0
set tile_pitch_y 23.0
set finger_pitch 0.48

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}

proc via12 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect m2 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
}

proc via23 {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc via34 {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m4 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc pin {name layer x1 y1 x2 y2} {
    global pin_count
    incr pin_count
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $pin_count
}
set pin_count 0

# Place a kit device with its origin at x y
proc device {name gencell params x y {orient 0}} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$params]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
    select clear
    return $cell
}

proc nfet {name params x y {extra {}}} {
    device $name sky130_fd_pr__nfet_01v8 [concat $params $extra] $x $y
}

proc mim {name params x y} {
    device $name sky130_fd_pr__cap_mim_m3_1 $params $x $y
}

# Draw a poly resistor, a snake as nx equal segments
# Magic extracts a snake 4.29 um less 0.13 um per segment shorter than its
# segments added up, so each segment is lengthened to keep the netlist's l.
proc poly_res {name params x y {orient 0}} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nx [dict get $params nx]
    if {$w == 2.85} {
        set gencell sky130_fd_pr__res_high_po_2p85
    } else {
        set gencell sky130_fd_pr__res_high_po_0p35
    }
    if {$nx > 1} {
        set segment [expr {round(($l + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}]
        device $name $gencell [list w $w l $segment nx $nx snake 1] $x $y $orient
    } else {
        device $name $gencell [list w $w l $l] $x $y $orient
    }
}

# MIM outline from the generator's rules, relative to its origin
proc mim_shape {w} {
    set left [expr {-$w / 2.0 - 0.73}]
    set right [expr {$w / 2.0 - 0.73}]
    dict set shape capm [list $left $right]
    dict set shape m3 [list [expr {$left - 0.2}] [expr {$right + 1.66}] [expr {$w / 2.0 + 0.2}]]
    dict set shape top [list [expr {$left + 0.2}] [expr {$right - 0.2}] [expr {$w / 2.0 - 0.2}]]
    dict set shape bottom [list [expr {$right + 1.16}] [expr {$right + 1.64}] [expr {$w / 2.0 + 0.14}]]
    return $shape
}

# Multi-finger nfet with gate straps
# The generator alternates the gate contacts between the finger ends when
# l is under 0.26 um, so a poly strap with its own rows of contacts is drawn
# across every finger end; both straps meet on a metal1 spine at the right.
# Even diffusion columns (drain) rise on metal2 to the top bus and odd ones
# (source) fall to the bottom bus.
proc strapped_nfet {name params x y rows bus_height} {
    global finger_pitch
    set w [dict get $params w]
    set nf [dict get $params nf]
    set half_w [expr {$w / 2.0}]
    set ring [expr {$half_w + 1.055 + 0.34 * ($rows - 1)}]
    nfet $name $params $x $y [list guard 1 viagate 0 set_y_to_guard [expr {$ring - $half_w - 0.44}]]

    set first_gate [expr {$x - ($nf - 1) * $finger_pitch / 2.0}]
    set last_gate [expr {$x + ($nf - 1) * $finger_pitch / 2.0}]
    set strap_left [expr {$first_gate - 0.3}]
    set strap_right [expr {$last_gate + 0.3}]
    set ring_right [expr {$x + $nf * $finger_pitch / 2.0 + 0.655}]
    set spine_left [expr {$ring_right + 0.3}]
    set spine_right [expr {$spine_left + 0.6}]

    # gate straps at both ends
    foreach side {1 -1} {
        set inner [expr {$y + $side * ($half_w + 0.075)}]
        set outer [expr {$y + $side * ($half_w + 0.78 + 0.34 * ($rows - 1))}]
        rect poly $strap_left [expr {min($inner, $outer)}] $strap_right [expr {max($inner, $outer)}]
        for {set row 0} {$row < $rows} {incr row} {
            set near [expr {$y + $side * ($half_w + 0.53 + 0.34 * $row)}]
            set far [expr {$y + $side * ($half_w + 0.70 + 0.34 * $row)}]
            rect pc [expr {$strap_left + 0.08}] [expr {min($near, $far)}] \
                [expr {$strap_right - 0.08}] [expr {max($near, $far)}]
        }
        set li_near [expr {$y + $side * ($half_w + 0.53)}]
        set li_far [expr {$y + $side * ($half_w + 0.70 + 0.34 * ($rows - 1))}]
        set y1 [expr {min($li_near, $li_far)}]
        set y2 [expr {max($li_near, $li_far)}]
        rect li $strap_left $y1 $strap_right $y2
        rect viali [expr {$strap_left + 0.1}] $y1 [expr {$strap_right - 0.1}] $y2
        rect m1 $strap_left [expr {$y1 - 0.06}] $spine_right [expr {$y2 + 0.06}]
    }
    set gate_low [expr {$y - $half_w - 0.76 - 0.34 * ($rows - 1)}]
    set gate_high [expr {$y + $half_w + 0.76 + 0.34 * ($rows - 1)}]
    rect m1 $spine_left $gate_low $spine_right $gate_high

    # drain and source columns to their buses
    set top_bus_low [expr {$y + $ring + 0.45}]
    set top_bus_high [expr {$top_bus_low + $bus_height}]
    set bottom_bus_high [expr {$y - $ring - 0.45}]
    set bottom_bus_low [expr {$bottom_bus_high - $bus_height}]
    set via_low [expr {$y - $half_w + 0.12}]
    set via_high [expr {$y + $half_w - 0.12}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$x + ($column - $nf / 2.0) * $finger_pitch}]
        set cx1 [expr {$cx - 0.13}]
        set cx2 [expr {$cx + 0.13}]
        rect m1 $cx1 [expr {$y - $half_w}] $cx2 [expr {$y + $half_w}]
        rect via1 $cx1 $via_low $cx2 $via_high
        if {$column % 2 == 0} {
            rect m2 $cx1 [expr {$via_low - 0.06}] $cx2 $top_bus_low
        } else {
            rect m2 $cx1 $bottom_bus_high $cx2 [expr {$via_high + 0.06}]
        }
    }
    set bus_left [expr {$x - $nf * $finger_pitch / 2.0 - 0.13}]
    set bus_right [expr {$x + $nf * $finger_pitch / 2.0 + 0.13}]
    rect m2 $bus_left $top_bus_low $bus_right $top_bus_high
    rect m2 $bus_left $bottom_bus_low $bus_right $bottom_bus_high
    return [dict create \
        top [list $bus_left $top_bus_low $bus_right $top_bus_high] \
        bottom [list $bus_left $bottom_bus_low $bus_right $bottom_bus_high] \
        gate [list $spine_left $gate_low $spine_right $gate_high] \
        ring_top [expr {$y + $ring}] ring_bottom [expr {$y - $ring}]]
}

# Bank tiles
# A tile holds one unit's plate, switch and DC-return resistor. The switch
# gate and the SRC side leave the tile on metal1 stubs at its bottom edge,
# where the row's tracks are; the top plate rises on metal4 to the GATE track.
# A dummy tile ties every terminal to its own guard rings.
set tile_height 17.2
set tile_switch_x 10.3
set tile_link_y 5.0
set tile_source_x 11.9
array set tile_stub {}

proc draw_tile {kind} {
    global size tile_switch_x tile_link_y tile_source_x tile_stub tile_height
    set cell vibtrim_tile_$kind
    cellname create $cell
    load $cell
    if {$kind eq "half"} {
        set ct $size(HALF_CT)
        set sw $size(HALF_SW)
        set rs $size(HALF_RS)
    } else {
        set ct $size(UNIT_CT)
        set sw $size(UNIT_SW)
        set rs $size(UNIT_RS)
    }
    set sw_w [dict get $sw w]
    set nx [dict get $rs nx]
    set res_x 4.4
    set res_y 6.6
    set sw_y [expr {$sw_w / 2.0 + 4.1}]
    set cap_x 4.0
    set cap_y 15.0

    # devices
    poly_res XRS $rs $res_x $res_y
    nfet XSW $sw $tile_switch_x $sw_y
    mim XCT $ct $cap_x $cap_y

    # resistor ends on metal1
    set end_x [expr {($nx - 1) * 0.83 / 2.0}]
    set end_low [expr {$res_y - 4.6}]
    set end_high [expr {$res_y - 3.2}]
    foreach end [list [expr {$res_x - $end_x}] [expr {$res_x + $end_x}]] {
        rect viali [expr {$end - 0.085}] $end_low [expr {$end + 0.085}] $end_high
        rect m1 [expr {$end - 0.145}] [expr {$end_low - 0.06}] [expr {$end + 0.145}] [expr {$end_high + 0.06}]
    }
    set left_end [expr {$res_x - $end_x}]
    set right_end [expr {$res_x + $end_x}]

    # switch drain to the resistor's SW end
    set drain_right [expr {$tile_switch_x - 0.105}]
    set source_left [expr {$tile_switch_x + 0.105}]
    set link_top [expr {$tile_link_y + 0.4}]
    rect m1 [expr {$right_end - 0.145}] $end_low [expr {$right_end + 0.145}] $link_top
    rect m1 [expr {$right_end - 0.145}] $tile_link_y $drain_right $link_top

    # plate bottom to the switch drain on metal2
    set shape [mim_shape [dict get $ct w]]
    set capm_right [expr {$cap_x + [lindex [dict get $shape capm] 1]}]
    set via_x [expr {$capm_right + 0.4}]
    via23 $via_x [expr {$cap_y - 0.2}] [expr {$via_x + 0.4}] [expr {$cap_y + 0.2}]
    set drain_x1 [expr {$tile_switch_x - 0.36}]
    set drain_x2 [expr {$tile_switch_x - 0.10}]
    rect m2 $via_x 12.6 [expr {$via_x + 0.4}] [expr {$cap_y + 0.2}]
    rect m2 $via_x 12.6 $drain_x2 12.9
    set via_low [expr {$sw_y + 1.0}]
    rect m2 $drain_x1 [expr {$via_low - 0.06}] $drain_x2 12.9
    rect m1 $drain_x1 [expr {$via_low - 0.06}] $drain_x2 [expr {$via_low + 1.2}]
    rect via1 $drain_x1 $via_low $drain_x2 [expr {$via_low + 1.14}]

    # top gate pad grown to the metal1 minimum area
    set top_pad [expr {$sw_y + $sw_w / 2.0 + 0.275}]
    rect m1 [expr {$tile_switch_x - 0.145}] [expr {$top_pad - 0.115}] [expr {$tile_switch_x + 0.145}] [expr {$top_pad + 0.3}]

    set top [dict get $shape top]
    set top_x1 [expr {$cap_x + [lindex $top 0]}]
    set top_x2 [expr {$cap_x + [lindex $top 1]}]
    set gate_pad [expr {$sw_y - $sw_w / 2.0 - 0.275}]

    if {$kind eq "dummy"} {
        # ties to the guard rings
        rect m1 [expr {$tile_switch_x - 0.335}] $tile_link_y [expr {$tile_switch_x + 0.875}] $link_top
        mcon [expr {$tile_switch_x + 0.705}] $tile_link_y [expr {$tile_switch_x + 0.875}] $link_top
        set ring_y [expr {$sw_y - $sw_w / 2.0 - 0.785}]
        rect m1 [expr {$tile_switch_x - 0.145}] [expr {$ring_y - 0.1}] [expr {$tile_switch_x + 0.145}] $gate_pad
        mcon [expr {$tile_switch_x - 0.085}] [expr {$ring_y - 0.085}] [expr {$tile_switch_x + 0.085}] [expr {$ring_y + 0.085}]
        set res_ring [expr {$res_x - $end_x - 0.74 - 0.085}]
        rect m1 $res_ring [expr {$end_low - 0.06}] $left_end [expr {$end_low + 0.4}]
        mcon $res_ring [expr {$end_low - 0.06}] [expr {$res_ring + 0.17}] [expr {$end_low + 0.4}]
        set bottom [dict get $shape bottom]
        rect m4 [expr {$top_x2 - 0.2}] [expr {$cap_y - 0.2}] [expr {$cap_x + [lindex $bottom 0] + 0.2}] [expr {$cap_y + 0.2}]
    } else {
        # source link and stubs to the tracks
        rect m1 $source_left $tile_link_y [expr {$tile_source_x + 0.3}] $link_top
        set source_top $link_top
        if {$kind eq "half"} {set source_top 14.4}
        rect m1 $tile_source_x 0 [expr {$tile_source_x + 0.3}] $source_top
        rect m1 [expr {$left_end - 0.145}] 0 [expr {$left_end + 0.145}] $end_high
        rect m1 [expr {$tile_switch_x - 0.145}] 0 [expr {$tile_switch_x + 0.145}] $gate_pad
        set tile_stub($kind) [list $tile_switch_x [list $tile_source_x [expr {$left_end - 0.145}]]]
        rect m4 [expr {$top_x1 + 0.3}] [expr {$cap_y}] [expr {$top_x2 - 0.3}] $tile_height
    }

    if {$kind eq "half"} {
        # fixed plate from SW (top) to SRC (bottom)
        set cp $size(HALF_CP)
        set cp_x 9.2
        mim XCP $cp $cp_x $cap_y
        set cp_shape [mim_shape [dict get $cp w]]
        set bottom [dict get $shape bottom]
        set cp_top [dict get $cp_shape top]
        rect m4 [expr {$cap_x + [lindex $bottom 0]}] [expr {$cap_y - 0.3}] \
            [expr {$cp_x + [lindex $cp_top 0] + 0.3}] [expr {$cap_y + 0.3}]
        set cp_via [expr {$cp_x + [lindex [dict get $cp_shape capm] 1] + 0.4}]
        via23 $cp_via 14.0 [expr {$cp_via + 0.4}] 14.4
        rect m2 $cp_via 13.95 [expr {$tile_source_x + 0.3}] 14.45
        via12 $tile_source_x 14.0 [expr {$tile_source_x + 0.3}] 14.35
    }
    save $cell
    return $cell
}

# Substrate tap raised to metal5
proc vss_tap {x y} {
    global vss_taps
    rect psd $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect psc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.8}] [expr {$y + 1.8}]
    rect li [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    rect viali [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.7}] [expr {$y + 1.7}]
    rect m1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    via12 [expr {$x + 0.2}] [expr {$y + 0.3}] [expr {$x + 1.8}] [expr {$y + 1.7}]
    via23 [expr {$x + 0.2}] [expr {$y + 0.3}] [expr {$x + 1.8}] [expr {$y + 1.7}]
    via34 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.8}] [expr {$y + 1.8}]
    rect m3 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect m4 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect via4 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 1.6}] [expr {$y + 1.6}]
    rect m5 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    lappend vss_taps [list $x $y]
}
set vss_taps {}

# Metal1 to metal4 stack
proc stack14 {x1 y1 x2 y2} {
    via12 $x1 $y1 $x2 $y2
    via23 $x1 $y1 $x2 $y2
    via34 $x1 $y1 $x2 $y2
}

# Build the tiles, then the top cell
foreach kind {unit half dummy} {draw_tile $kind}
cellname create vibtrim_core
load vibtrim_core

puts "vibtrim_core: placing the bank"
set rows [llength $bank_plan]
set columns [llength [lindex $bank_plan 0]]
set track_y {SRC {-1.1 -0.4} B0 {-1.8 -1.4} B1 {-2.6 -2.2} B2 {-3.4 -3.0} B3 {-4.2 -3.8}}
set bank_right [expr {$bank_x + $columns * $tile_pitch_x}]
set line_x {B0 {1.0 1.4} B1 {1.8 2.2} B2 {2.6 3.0} B3 {3.4 3.8}}
set gate_spine_x 34.3
set src_line_x 39.3
set active_bases {}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$bank_y + ($rows - 1 - $row) * $tile_pitch_y + 4.6}]
    set active 0
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $bank_plan $row $column]
        set tile_x [expr {$bank_x + $column * $tile_pitch_x}]
        if {$bit eq "D"} {
            set kind dummy
        } elseif {$bit eq "0"} {
            set kind half
        } else {
            set kind unit
        }
        box values ${tile_x}um ${base}um ${tile_x}um ${base}um
        getcell vibtrim_tile_$kind child 0 0
        identify XU_${row}_${column}
        select clear
        if {$kind eq "dummy"} continue
        set active 1
        set last_tile_x $tile_x

        # stubs down to the bit and SRC tracks
        lassign $tile_stub($kind) gate_x source_xs
        set track [dict get $track_y B$bit]
        set gx [expr {$tile_x + $gate_x}]
        rect m1 [expr {$gx - 0.145}] [expr {$base + [lindex $track 0] - 0.06}] [expr {$gx + 0.145}] $base
        via12 [expr {$gx - 0.13}] [expr {$base + [lindex $track 0]}] [expr {$gx + 0.13}] [expr {$base + [lindex $track 1]}]
        set track [dict get $track_y SRC]
        foreach source_x $source_xs {
            set sx [expr {$tile_x + $source_x}]
            rect m1 $sx [expr {$base + [lindex $track 0] - 0.06}] [expr {$sx + 0.29}] $base
            via12 $sx [expr {$base + [lindex $track 0]}] [expr {$sx + 0.29}] [expr {$base + [lindex $track 1]}]
        }
    }
    if {!$active} continue

    # tracks of an active row
    foreach bit {B0 B1 B2 B3} {
        lassign [dict get $track_y $bit] low high
        lassign [dict get $line_x $bit] x1 x2
        rect m2 $bank_x [expr {$base + $low}] [expr {$bank_right + $x2}] [expr {$base + $high}]
        via23 [expr {$bank_right + $x1 + 0.05}] [expr {$base + $low + 0.05}] \
            [expr {$bank_right + $x2 - 0.05}] [expr {$base + $high - 0.05}]
    }
    lassign [dict get $track_y SRC] low high
    rect m2 $src_line_x [expr {$base + $low}] $bank_right [expr {$base + $high}]
    via23 [expr {$src_line_x + 0.1}] [expr {$base + $low + 0.05}] \
        [expr {$src_line_x + 1.1}] [expr {$base + $high - 0.05}]
    rect m4 $gate_spine_x [expr {$base + $tile_height - 0.4}] \
        [expr {$last_tile_x + 4.0}] [expr {$base + $tile_height + 0.6}]
    lappend active_bases $base
}
set bank_top [expr {$bank_y + $rows * $tile_pitch_y}]

# bit lines down to their pins
foreach bit {B0 B1 B2 B3} {
    lassign [dict get $line_x $bit] x1 x2
    set top [expr {[lindex $active_bases 0] + [lindex [dict get $track_y $bit] 1]}]
    rect m3 [expr {$bank_right + $x1}] 0 [expr {$bank_right + $x2}] $top
    pin $bit m3 [expr {$bank_right + $x1}] 0 [expr {$bank_right + $x2}] 1.0
}

puts "vibtrim_core: drawing the input device and cascode"
set m1_x 17.6
set m1_y 66.0
set m1_shape [strapped_nfet XM1 $size(M1) $m1_x $m1_y $m1_strap_rows 1.6]
set d1_bus [dict get $m1_shape top]
set m2_ring [expr {[dict get $size(M2) w] / 2.0 + 1.055}]
set m2_y [expr {[lindex $d1_bus 3] + $m2_ring + 0.45}]
set m2_shape [strapped_nfet XM2 $size(M2) $m1_x $m2_y 1 1.2]
set drn_bus [dict get $m2_shape top]

# source bus out to the SRC pin and over to the bank
lassign [dict get $m1_shape bottom] sx1 sy1 sx2 sy2
rect m2 0 $sy1 [expr {$src_line_x + 1.2}] $sy2
rect m3 0 $sy1 $sx2 $sy2
via23 0.3 [expr {$sy1 + 0.1}] [expr {$sx2 - 0.3}] [expr {$sy2 - 0.1}]
via23 [expr {$src_line_x + 0.1}] [expr {$sy1 + 0.1}] [expr {$src_line_x + 1.1}] [expr {$sy2 - 0.1}]
pin SRC m3 0 $sy1 1.0 $sy2
rect m3 $src_line_x [expr {[lindex $active_bases end] - 1.2}] [expr {$src_line_x + 1.2}] $sy2

puts "vibtrim_core: drawing the DC block and the gate node"
set cb_shape [mim_shape [dict get $size(CB) w]]
set cb_x 14.0
lassign [dict get $cb_shape top] t1 t2 th
lassign [dict get $cb_shape m3] m3l m3r m3h
# Both are turned so that the bottom-plate contacts face the RFIN pin.
foreach {name cy} {XCB1 14.0 XCB2 43.0} {
    device $name sky130_fd_pr__cap_mim_m3_1 $size(CB) $cb_x $cy 180
    rect m4 [expr {$cb_x - $t1 - 1.0}] [expr {$cy - 2.0}] [expr {$gate_spine_x + 2.0}] [expr {$cy + 2.0}]
    rect m3 0 [expr {$cy - 2.0}] [expr {$cb_x + $m3l + 0.5}] [expr {$cy + 2.0}]
}
rect m3 0 12.0 2.0 45.0
pin RFIN m3 0 27.0 1.0 30.0
lassign [dict get $m1_shape gate] gx1 gy1 gx2 gy2
set gate_top 96.6
rect m4 $gate_spine_x 12.0 [expr {$gate_spine_x + 2.0}] $gate_top
rect m4 $gx1 [expr {$gy2 - 1.0}] [expr {$gate_spine_x + 2.0}] $gy2
stack14 $gx1 [expr {$gy2 - 0.9}] $gx2 [expr {$gy2 - 0.1}]

puts "vibtrim_core: drawing the drain tank"
lassign $drn_bus dx1 dy1 dx2 dy2
set cd_w [dict get $size(CD) w]
set cd_shape [mim_shape $cd_w]
set cd_x 13.0
set cd_y [expr {$dy2 + 1.6 + [lindex [dict get $cd_shape m3] 2]}]
mim XCD $size(CD) $cd_x $cd_y
lassign [dict get $cd_shape top] t1 t2 th
set island [expr {$cd_y - [lindex [dict get $cd_shape m3] 2] - 1.5}]
rect m4 [expr {$cd_x + $t2 - 2.0}] [expr {$island - 0.6}] [expr {$cd_x + $t2}] [expr {$cd_y}]
via34 [expr {$cd_x + $t2 - 1.8}] [expr {$island - 0.5}] [expr {$cd_x + $t2 - 0.2}] [expr {$island}]
via23 [expr {$cd_x + $t2 - 1.8}] [expr {$island - 0.5}] [expr {$cd_x + $t2 - 0.2}] [expr {$island}]
rect m2 [expr {$cd_x + $t2 - 1.85}] $dy1 [expr {$cd_x + $t2 - 0.15}] [expr {$island + 0.05}]

# de-Q resistors from DRN to VDD
set rq_y [expr {$cd_y}]
set rq_l [dict get $size(RQ) l]
set vdd_y [expr {$rq_y + $rq_l / 2.0 + 1.0}]
set drn_end [expr {$rq_y - $rq_l / 2.0 - 1.0}]
set rq_xs {26.0 31.0}
rect m2 $dx1 $dy1 [expr {[lindex $rq_xs end] + 1.5}] $dy2
foreach name {XRQ1 XRQ2} rq_x $rq_xs {
    poly_res $name $size(RQ) $rq_x $rq_y
    via12 [expr {$rq_x - 1.2}] [expr {$drn_end - 0.8}] [expr {$rq_x + 1.2}] [expr {$drn_end + 0.8}]
    rect m2 [expr {$rq_x - 1.2}] $dy1 [expr {$rq_x + 1.2}] [expr {$drn_end + 0.8}]
    via12 [expr {$rq_x - 1.2}] [expr {$vdd_y - 0.8}] [expr {$rq_x + 1.2}] [expr {$vdd_y + 0.8}]
}
rect m2 [expr {[lindex $rq_xs 0] - 1.2}] [expr {$vdd_y - 0.8}] [expr {[lindex $rq_xs end] + 1.2}] [expr {$vdd_y + 0.8}]
set core_top 123.0
rect m2 [expr {[lindex $rq_xs 0] - 1.2}] $vdd_y [expr {[lindex $rq_xs 0] + 1.2}] $core_top
pin VDD m2 [expr {[lindex $rq_xs 0] - 1.2}] [expr {$core_top - 1.0}] [expr {[lindex $rq_xs 0] + 1.2}] $core_top
rect m2 0 $dy1 $dx1 $dy2
pin DRN m2 0 $dy1 1.0 $dy2

# drain tank bottom plate to a tap
lassign [dict get $cd_shape m3] m3l m3r m3h
set tap_x [expr {$cd_x + $m3l - 3.3}]
vss_tap $tap_x [expr {$cd_y - 0.6}]
rect m3 $tap_x [expr {$cd_y - 0.5}] [expr {$cd_x + $m3l + 0.5}] [expr {$cd_y + 0.5}]

puts "vibtrim_core: drawing the bias"
# gate feed across the top
set rb_l [dict get $size(RB) l]
set rb_y 96.0
set rb_x [expr {$gate_spine_x + 3.0 + $rb_l / 2.0 + 1.8}]
poly_res XRB $size(RB) $rb_x $rb_y 90
set rb_end [expr {$rb_l / 2.0 + 1.0}]
set gate_end [expr {$rb_x - $rb_end}]
rect m1 [expr {$gate_end - 1.0}] [expr {$rb_y - 0.3}] [expr {$gate_end + 1.0}] [expr {$rb_y + 0.3}]
rect m4 $gate_spine_x [expr {$rb_y - 0.6}] [expr {$gate_end + 0.6}] $gate_top
stack14 [expr {$gate_end - 0.8}] [expr {$rb_y - 0.3}] [expr {$gate_end + 0.4}] [expr {$rb_y + 0.3}]
set vbn_end [expr {$rb_x + $rb_end}]

# mirror resistor
set rt_l [dict get $size(RT) l]
set rt_end [expr {$rt_l / 2.0 + 1.0}]
set rt_x [expr {$vbn_end + 4.5 + $rt_end}]
poly_res XRT $size(RT) $rt_x $rb_y 90
rect m1 [expr {$vbn_end - 0.6}] [expr {$rb_y - 0.3}] [expr {$rt_x - $rt_end + 0.6}] [expr {$rb_y + 0.3}]
set iref_end [expr {$rt_x + $rt_end}]
rect m1 [expr {$iref_end - 1.0}] [expr {$rb_y - 0.3}] [expr {$iref_end + 1.0}] [expr {$rb_y + 0.3}]

# replica stack
set m1r_x [expr {$iref_end + 6.0}]
set m1r_y 99.0
set m1r_shape [strapped_nfet XM1R $size(M1R) $m1r_x $m1r_y 1 0.8]
set repd_bus [dict get $m1r_shape top]
set m2r_ring [expr {[dict get $size(M2R) w] / 2.0 + 1.055}]
set m2r_y [expr {[lindex $repd_bus 3] + $m2r_ring + 0.45}]
set m2r_shape [strapped_nfet XM2R $size(M2R) $m1r_x $m2r_y 1 0.8]

# replica gate and drain on VBN
lassign [dict get $m1r_shape gate] rgx1 rgy1 rgx2 rgy2
lassign [dict get $m2r_shape top] vx1 vy1 vx2 vy2
set vbn_x [expr {$rgx2 + 1.5}]
rect m2 $vx1 $vy1 [expr {$vbn_x + 0.6}] $vy2
rect m2 $vbn_x [expr {$rb_y - 3.0}] [expr {$vbn_x + 0.6}] $vy2
via12 $rgx1 [expr {$rgy1}] $rgx2 [expr {$rgy1 + 0.5}]
rect m2 $rgx1 [expr {$rb_y - 3.0}] $rgx2 [expr {$rgy1 + 0.5}]
rect m2 [expr {$vbn_end - 0.6}] [expr {$rb_y - 3.0}] [expr {$vbn_x + 0.6}] [expr {$rb_y - 2.4}]
via12 [expr {$vbn_end - 0.6}] [expr {$rb_y - 3.0}] [expr {$vbn_end + 0.6}] [expr {$rb_y - 2.4}]
rect m1 [expr {$vbn_end - 0.6}] [expr {$rb_y - 3.0}] [expr {$vbn_end + 0.6}] [expr {$rb_y + 0.3}]

# replica source to a tap
lassign [dict get $m1r_shape bottom] bx1 by1 bx2 by2
vss_tap [expr {$bx1 - 3.0}] [expr {$by1 - 0.6}]
rect m2 [expr {$bx1 - 1.5}] $by1 $bx2 $by2

# IREF: mirror resistor, replica cascode gate, cascode gate, hold capacitor
set iref_y 99.4
lassign [dict get $m2r_shape gate] igx1 igy1 igx2 igy2
stack14 $igx1 [expr {$igy1 + 0.1}] $igx2 [expr {$igy1 + 0.9}]
rect m3 $igx1 $iref_y $igx2 [expr {$igy1 + 1.0}]
stack14 [expr {$iref_end - 0.3}] [expr {$rb_y - 0.3}] [expr {$iref_end + 0.3}] [expr {$rb_y + 0.3}]
rect m3 [expr {$iref_end - 0.3}] $rb_y [expr {$iref_end + 0.3}] $iref_y
set iref_x 40.0
rect m3 $iref_x $iref_y 90.3 [expr {$iref_y + 0.6}]
lassign [dict get $m2_shape gate] mgx1 mgy1 mgx2 mgy2
stack14 $mgx1 [expr {$mgy2 - 0.9}] $mgx2 [expr {$mgy2 - 0.1}]
rect m3 $mgx1 [expr {$mgy2 - 0.9}] [expr {$iref_x + 0.6}] [expr {$mgy2 - 0.3}]
rect m3 $iref_x [expr {$mgy2 - 0.9}] [expr {$iref_x + 0.6}] $core_top
pin IREF m3 $iref_x [expr {$core_top - 1.0}] [expr {$iref_x + 0.6}] $core_top

set cc_shape [mim_shape [dict get $size(CC) w]]
set cc_x 106.0
set cc_y 110.0
mim XCC $size(CC) $cc_x $cc_y
via34 89.5 $iref_y 90.3 [expr {$iref_y + 0.6}]
rect m4 89.4 [expr {$iref_y - 0.1}] [expr {$cc_x + [lindex [dict get $cc_shape top] 0] + 1.0}] [expr {$iref_y + 0.7}]
lassign [dict get $cc_shape m3] m3l m3r m3h
vss_tap [expr {$cc_x + $m3l}] [expr {$cc_y - $m3h - 3.6}]
rect m3 [expr {$cc_x + $m3l}] [expr {$cc_y - $m3h - 2.0}] [expr {$cc_x + $m3l + 2.0}] [expr {$cc_y - $m3h + 0.5}]

# VBN filter capacitor, turned so its top plate faces the bias
set cg_shape [mim_shape [dict get $size(CG) w]]
set cg_x 12.0
lassign [dict get $cg_shape m3] m3l m3r m3h
set cg_y [expr {$cd_y + [lindex [dict get $cd_shape m3] 2] + 1.6 + $m3h}]
device XCG sky130_fd_pr__cap_mim_m3_1 $size(CG) $cg_x $cg_y 180
set cg_top_right [expr {$cg_x - [lindex [dict get $cg_shape top] 0]}]
set vbn_y [expr {$cg_y}]
rect m4 [expr {$cg_top_right - 1.0}] [expr {$vbn_y - 0.5}] [expr {$vbn_end + 0.6}] [expr {$vbn_y + 0.5}]
rect m4 [expr {$vbn_end - 0.6}] [expr {$rb_y - 3.0}] [expr {$vbn_end + 0.6}] [expr {$vbn_y + 0.5}]
stack14 [expr {$vbn_end - 0.6}] [expr {$rb_y - 3.0}] [expr {$vbn_end + 0.6}] [expr {$rb_y - 2.4}]
rect m4 30.0 $vbn_y 31.0 $core_top
pin VBN m4 30.0 [expr {$core_top - 1.0}] 31.0 $core_top
vss_tap $cg_x [expr {$cg_y + $m3h + 1.3}]
rect m3 $cg_x [expr {$cg_y + $m3h - 0.5}] [expr {$cg_x + 2.0}] [expr {$cg_y + $m3h + 1.5}]

# VSS on metal5 along the top edge, down to every tap
set vss_low [expr {$core_top - 1.8}]
rect m5 0 $vss_low [expr {$bank_right}] $core_top
foreach tap $vss_taps {
    lassign $tap x y
    rect m5 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] $core_top
}
pin VSS m5 50.0 $vss_low 52.0 $core_top

save vibtrim_core
puts "vibtrim_core: writing GDS"
gds write $env(LAYOUT_OUT)
quit -noprompt
