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

# M1 in segments, and its rows of gate contacts at each finger end
set m1_segments 3
set m1_strap_rows 2

# Finger pitch of the generator at each gate length
array set finger_pitch {0.15 0.48 0.3 0.59}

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
proc poly_res {name params x y {orient 0} {extra {}}} {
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
        device $name $gencell [concat [list w $w l $segment nx $nx snake 1] $extra] $x $y $orient
    } else {
        device $name $gencell [concat [list w $w l $l] $extra] $x $y $orient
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
# across every finger end. Even diffusion columns (drain) rise on metal2 to
# the top bus and odd ones (source) fall to the bottom bus. Both metal1
# straps join on a metal1 spine at the right.
proc strapped_nfet {name params x y rows bus_height} {
    global finger_pitch
    set w [dict get $params w]
    set nf [dict get $params nf]
    set pitch $finger_pitch([dict get $params l])
    set half_w [expr {$w / 2.0}]
    set ring [expr {$half_w + 1.055 + 0.34 * ($rows - 1)}]
    nfet $name $params $x $y [list guard 1 viagate 0 set_y_to_guard [expr {$ring - $half_w - 0.44}]]

    set first_gate [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last_gate [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set strap_left [expr {$first_gate - 0.3}]
    set strap_right [expr {$last_gate + 0.3}]
    set edge [expr {$pitch > 0.5 ? 0.675 : 0.655}]
    set ring_right [expr {$x + $nf * $pitch / 2.0 + $edge}]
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
        set cx [expr {$x + ($column - $nf / 2.0) * $pitch}]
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
    set bus_left [expr {$x - $nf * $pitch / 2.0 - 0.13}]
    set bus_right [expr {$x + $nf * $pitch / 2.0 + 0.13}]
    rect m2 $bus_left $top_bus_low $bus_right $top_bus_high
    rect m2 $bus_left $bottom_bus_low $bus_right $bottom_bus_high
    return [dict create \
        top [list $bus_left $top_bus_low $bus_right $top_bus_high] \
        bottom [list $bus_left $bottom_bus_low $bus_right $bottom_bus_high] \
        gate [list $spine_left $gate_low $spine_right $gate_high] \
        ring_right $ring_right \
        ring_top [expr {$y + $ring}] ring_bottom [expr {$y - $ring}]]
}

# Strap, stack and guard ring offsets from the diffusion edge of M1
# The first row of poly contacts is as near the diffusion as licon.14 allows.
# Mcon and the metal1 strap sit on the outer row (on li one row out when
# there is a single row), away from the metal1 of the diffusion columns,
# because sidewall coupling there reaches D1 and SRC.
proc railed_geometry {rows} {
    set near 0.19
    set reach [expr {$near + 0.17 + 0.34 * ($rows - 1)}]
    set mcon [expr {$near + 0.34 * max(1, $rows - 1)}]
    set stack [expr {$mcon - 0.03 + 0.2}]
    set ring [expr {0.5 + max($reach + 0.355, $stack + 0.52)}]
    return [dict create near $near reach $reach mcon $mcon stack $stack ring $ring]
}

# Input device in segments with rails over the diffusion
# Over every finger D1 runs on a metal2 rail along the middle and SRC on a
# rail along the lower diffusion edge. D1 rises to the top bus and SRC falls
# to the bottom bus in the gaps between segments, SRC also at both ends, so
# no drain or source metal crosses a gate strap. Each strap is fed from
# metal4 at both its ends, where the stacks face only the risers.
proc railed_nfet {name params x y segments rows top_bus bottom_bus} {
    global finger_pitch
    set nf [expr {[dict get $params nf] / $segments}]
    set pitch $finger_pitch([dict get $params l])
    set edge [expr {[dict get $params w] / 2.0}]
    set geometry [railed_geometry $rows]
    dict with geometry {}
    set span [expr {$nf * $pitch}]

    # half a gap holds a strap end, a stack, its spacing and half an SRC riser
    set half_gap 2.25
    set step [expr {$span + 2.0 * $half_gap}]
    set device [list nf $nf guard 1 full_metal 0 gtc 0 gbc 0 min_allc 0 topc 0 botc 0 \
        viagate 0 viasrc 0 viadrn 0 set_x_to_guard [expr {$half_gap - 0.145}] \
        set_y_to_guard [expr {$ring - $edge - 0.13}]]

    lassign $top_bus top_gap top_height
    lassign $bottom_bus bottom_gap bottom_height
    set top_bus_low [expr {$y + $ring + 0.085 + $top_gap}]
    set top_bus_high [expr {$top_bus_low + $top_height}]
    set bottom_bus_high [expr {$y - $ring - 0.085 - $bottom_gap}]
    set bottom_bus_low [expr {$bottom_bus_high - $bottom_height}]
    set first_x [expr {$x - ($segments - 1) / 2.0 * $step}]
    set left_end [expr {$first_x - $span / 2.0 - $half_gap}]
    set right_end [expr {$left_end + $segments * $step}]

    # D1 and SRC rails along the whole device
    rect m2 [expr {$left_end + $half_gap}] [expr {$y - 0.13}] [expr {$right_end - $half_gap}] [expr {$y + 0.13}]
    rect m2 [expr {$left_end - 0.41}] [expr {$y - 0.53}] [expr {$right_end + 0.41}] [expr {$y - 0.27}]

    for {set segment 0} {$segment < $segments} {incr segment} {
        set sx [expr {$first_x + $segment * $step}]
        set taps [list glc [expr {$segment == 0}] grc [expr {$segment == $segments - 1}]]
        nfet ${name}_$segment $params $sx $y [concat $device $taps]
        set strap_left [expr {$sx - $span / 2.0 - 0.06}]
        set strap_right [expr {$sx + $span / 2.0 + 0.06}]

        # gate straps at both finger ends
        foreach side {1 -1} {
            set inner [expr {$y + $side * ($edge + 0.075)}]
            set outer [expr {$y + $side * ($edge + $reach + 0.08)}]
            rect poly $strap_left [expr {min($inner, $outer)}] $strap_right [expr {max($inner, $outer)}]
            for {set row 0} {$row < $rows} {incr row} {
                set a [expr {$y + $side * ($edge + $near + 0.34 * $row)}]
                set b [expr {$a + $side * 0.17}]
                rect pc [expr {$strap_left + 0.08}] [expr {min($a, $b)}] [expr {$strap_right - 0.08}] [expr {max($a, $b)}]
            }
            set a [expr {$y + $side * ($edge + $near)}]
            set b [expr {$y + $side * ($edge + max($reach, $mcon + 0.17))}]
            rect li $strap_left [expr {min($a, $b)}] $strap_right [expr {max($a, $b)}]
            set a [expr {$y + $side * ($edge + $mcon)}]
            set b [expr {$a + $side * 0.17}]
            rect viali [expr {$strap_left + 0.1}] [expr {min($a, $b)}] [expr {$strap_right - 0.1}] [expr {max($a, $b)}]

            # metal1 strap and a stack of six cuts at each end
            set ys [expr {$y + $side * ($edge + $stack)}]
            set left_stack [expr {$strap_left - 0.76}]
            set right_stack [expr {$strap_right + 0.76}]
            rect m1 [expr {$left_stack - 0.62}] [expr {$ys - 0.2}] [expr {$right_stack + 0.62}] [expr {$ys + 0.2}]
            foreach cx [list $left_stack $right_stack] {
                via12 [expr {$cx - 0.45}] [expr {$ys - 0.29}] [expr {$cx + 0.45}] [expr {$ys + 0.29}]
                via23 [expr {$cx - 0.54}] [expr {$ys - 0.34}] [expr {$cx + 0.54}] [expr {$ys + 0.34}]
                via34 [expr {$cx - 0.56}] [expr {$ys - 0.36}] [expr {$cx + 0.56}] [expr {$ys + 0.36}]
            }
        }

        # contacts on the diffusion columns, SRC on even and D1 on odd ones
        for {set column 0} {$column <= $nf} {incr column} {
            set cx [expr {$sx + ($column - $nf / 2.0) * $pitch}]
            if {$column % 2 == 0} {
                rect m1 [expr {$cx - 0.16}] [expr {$y - 0.53}] [expr {$cx + 0.16}] [expr {$y + 0.53}]
                rect viali [expr {$cx - 0.085}] [expr {$y - 0.45}] [expr {$cx + 0.085}] [expr {$y + 0.45}]
                rect via1 [expr {$cx - 0.13}] [expr {$y - 0.53}] [expr {$cx + 0.13}] [expr {$y - 0.27}]
            } else {
                rect m1 [expr {$cx - 0.13}] [expr {$y - 0.16}] [expr {$cx + 0.13}] [expr {$y + 0.16}]
                rect viali [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
                rect via1 [expr {$cx - 0.13}] [expr {$y - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.13}]
            }
        }
    }

    # SRC risers in the gaps and at both ends, D1 risers in the gaps only
    for {set riser 0} {$riser <= $segments} {incr riser} {
        set rx [expr {$left_end + $riser * $step}]
        rect m2 [expr {$rx - 0.41}] $bottom_bus_high [expr {$rx + 0.41}] [expr {$y - 0.27}]
        if {$riser > 0 && $riser < $segments} {
            rect m2 [expr {$rx - 0.25}] [expr {$y - 0.13}] [expr {$rx + 0.25}] $top_bus_low
        }
    }
    set bus_left [expr {$left_end - 0.41}]
    set bus_right [expr {$right_end + 0.41}]
    rect m2 $bus_left $top_bus_low $bus_right $top_bus_high
    rect m2 $bus_left $bottom_bus_low $bus_right $bottom_bus_high
    return [dict create \
        top [list $bus_left $top_bus_low $bus_right $top_bus_high] \
        bottom [list $bus_left $bottom_bus_low $bus_right $bottom_bus_high] \
        straps [list [expr {$y + $edge + $stack}] [expr {$y - $edge - $stack}]] \
        feed_right [expr {$strap_right + 1.38}]]
}

# Substrate tap raised to metal5
proc vss_tap {x y {top m5}} {
    global vss_taps
    rect psd $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect psc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.8}] [expr {$y + 1.8}]
    rect li [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    rect viali [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.7}] [expr {$y + 1.7}]
    rect m1 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    via12 [expr {$x + 0.2}] [expr {$y + 0.3}] [expr {$x + 1.8}] [expr {$y + 1.7}]
    via23 [expr {$x + 0.2}] [expr {$y + 0.3}] [expr {$x + 1.8}] [expr {$y + 1.7}]
    rect m3 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    if {$top eq "m3"} return
    via34 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.8}] [expr {$y + 1.8}]
    rect m4 $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
    rect via4 [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 1.6}] [expr {$y + 1.6}]
    rect m5 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] [expr {$y + 1.9}]
    lappend vss_taps [list $x $y]
}
set vss_taps {}

# Metal1 to metal3 and metal4 stacks
proc stack13 {x1 y1 x2 y2} {
    via12 $x1 $y1 $x2 $y2
    via23 $x1 $y1 $x2 $y2
}

proc stack14 {x1 y1 x2 y2} {
    via12 $x1 $y1 $x2 $y2
    via23 $x1 $y1 $x2 $y2
    via34 $x1 $y1 $x2 $y2
}

# Bank switch and resistor slot
# A slot holds one unit's switch and DC-return resistor, the half unit's
# slot also its fixed plate. Row A is drawn with its head edge (resistor
# ends, SRC bus) at the top and row B mirrored with it at the bottom, so
# both rows turn their switch gates towards the bit tracks between them.
# The arguments give the slot's left edge, its width, its head edge and
# the direction into the slot (-1 down, 1 up).
proc slot_y {head sign offset} {
    return [expr {$head + $sign * $offset}]
}

proc draw_slot {name kind xs width head sign track_y} {
    global size
    if {$kind eq "half"} {
        set sw $size(HALF_SW)
        set rs $size(HALF_RS)
        set res_x [expr {$xs + 2.0}]
    } else {
        set sw $size(UNIT_SW)
        set rs $size(UNIT_RS)
        set res_x [expr {$xs + 3.6}]
    }
    set sw_w [dict get $sw w]
    set switch_x [expr {$xs + $width - 1.6}]
    set nx [dict get $rs nx]
    set end_x [expr {($nx - 1) * 0.83 / 2.0}]
    set segment [expr {round(([dict get $rs l] + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}]

    # resistor with its ends at the head edge
    set res_half [expr {$segment / 2.0}]
    set res_y [slot_y $head $sign [expr {0.6 + $res_half}]]
    if {$sign < 0} {set orient 180} else {set orient 0}
    poly_res ${name}_RS $rs $res_x $res_y $orient {guard 0}
    set left_end [expr {$res_x - $end_x}]
    set right_end [expr {$res_x + $end_x}]
    foreach end [list $left_end $right_end] {
        set a [slot_y $head $sign 0.8]
        set b [slot_y $head $sign 2.56]
        rect viali [expr {$end - 0.085}] [expr {min($a, $b)}] [expr {$end + 0.085}] [expr {max($a, $b)}]
        set a [slot_y $head $sign 0.74]
        set b [slot_y $head $sign 2.62]
        rect m1 [expr {$end - 0.145}] [expr {min($a, $b)}] [expr {$end + 0.145}] [expr {max($a, $b)}]
    }

    # switch with its gate contact away from the head edge
    set ring [expr {$sw_w / 2.0 + 0.715}]
    set sw_y [slot_y $head $sign [expr {0.3 + $ring}]]
    if {$sign < 0} {
        nfet ${name}_SW $sw $switch_x $sw_y {guard 1 topc 0 botc 1}
    } else {
        nfet ${name}_SW $sw $switch_x $sw_y {guard 1 topc 1 botc 0}
    }

    # SW link from the resistor to the switch drain
    set a [slot_y $head $sign 1.2]
    set b [slot_y $head $sign 1.6]
    if {$sign > 0} {
        set link_left [expr {$xs + 1.4}]
    } elseif {$kind eq "half"} {
        set link_left [expr {$xs + 2.4}]
    } else {
        set link_left [expr {$right_end - 0.145}]
    }
    rect m1 $link_left [expr {min($a, $b)}] [expr {$switch_x - 0.105}] [expr {max($a, $b)}]

    # SRC from the resistor and the switch source up to the bus
    set a [slot_y $head $sign -0.9]
    set b [slot_y $head $sign 2.62]
    rect m1 [expr {$left_end - 0.145}] [expr {min($a, $b)}] [expr {$left_end + 0.145}] [expr {max($a, $b)}]
    set b [slot_y $head $sign 1.0]
    rect m1 [expr {$switch_x + 0.105}] [expr {min($a, $b)}] [expr {$switch_x + 0.335}] [expr {max($a, $b)}]
    set bus [slot_y $head $sign -0.7]
    foreach cx [list $left_end [expr {$switch_x + 0.22}]] {
        via12 [expr {$cx - 0.13}] [expr {$bus - 0.13}] [expr {$cx + 0.13}] [expr {$bus + 0.13}]
        via23 [expr {$cx - 0.14}] [expr {$bus - 0.14}] [expr {$cx + 0.14}] [expr {$bus + 0.14}]
    }

    # switch gate to its bit track
    set pad [slot_y $head $sign [expr {0.3 + $ring + $sw_w / 2.0 + 0.12}]]
    if {$sign < 0} {
        set gx $switch_x
        rect m1 [expr {$gx - 0.145}] [expr {$track_y - 0.19}] [expr {$gx + 0.145}] $pad
    } else {
        set gx [expr {$switch_x + 0.6}]
        set turn [slot_y $head $sign [expr {0.3 + 2.0 * $ring + 0.17}]]
        rect m1 [expr {$switch_x - 0.145}] $pad [expr {$switch_x + 0.145}] [expr {$turn + 0.29}]
        rect m1 [expr {$switch_x - 0.145}] $turn [expr {$gx + 0.145}] [expr {$turn + 0.29}]
        rect m1 [expr {$gx - 0.145}] $turn [expr {$gx + 0.145}] [expr {$track_y + 0.19}]
    }
    via12 [expr {$gx - 0.13}] [expr {$track_y - 0.13}] [expr {$gx + 0.13}] [expr {$track_y + 0.13}]
    via23 [expr {$gx - 0.14}] [expr {$track_y - 0.14}] [expr {$gx + 0.14}] [expr {$track_y + 0.14}]

    # fixed plate of the half unit on the SRC bus, its top plate to SW
    if {$kind eq "half"} {
        if {$sign > 0} {error "the half unit is drawn in row A only"}
        set cp $size(HALF_CP)
        set cp_x [expr {$xs + 6.3}]
        set cp_y [slot_y $head $sign 2.2]
        mim ${name}_CP $cp $cp_x $cp_y
        rect m3 [expr {$cp_x - 1.5}] [slot_y $head $sign 1.0] [expr {$cp_x + 1.2}] [slot_y $head $sign -0.4]
        set sx [expr {$xs + 2.62}]
        set sy [slot_y $head $sign 1.4]
        via12 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
        via23 [expr {$sx - 0.14}] [expr {$sy - 0.14}] [expr {$sx + 0.14}] [expr {$sy + 0.14}]
        via34 [expr {$sx - 0.16}] [expr {$sy - 0.16}] [expr {$sx + 0.16}] [expr {$sy + 0.16}]
        rect m3 [expr {$sx - 0.3}] [expr {$sy - 0.22}] [expr {$sx + 0.3}] [expr {$sy + 0.22}]
        rect m4 [expr {$sx - 0.22}] [expr {$sy - 0.22}] [expr {$cp_x - 1.3}] [expr {$sy + 0.22}]
    }
    return [list [expr {$xs + 1.7}] [expr {$xs + $width - 2.85}]]
}

# Build the top cell
cellname create vibtrim_core
load vibtrim_core

# Bank geometry
# Row 2 of the plan (lower active row) is served by slot row A, row 1 by B.
set rows [llength $bank_plan]
set columns [llength [lindex $bank_plan 0]]
set bank_left 33.0
set unit_width 9.8
set half_width 12.2
set slot_x {}
set x $bank_left
for {set column 1} {$column < $columns - 1} {incr column} {
    lappend slot_x $x
    set width $unit_width
    foreach row $bank_plan {
        if {[lindex $row $column] eq "0"} {set width $half_width}
    }
    lappend slot_width $width
    set x [expr {$x + $width}]
}
set bank_right $x
set core_right [expr {$bank_right + 1.0}]
set array_x [expr {($bank_left + $bank_right) / 2.0}]
set plate_pitch_x 5.1
set plate_pitch_y 3.6
set slot_height 12.0
set head_b 2.6
set track_base [expr {$head_b + $slot_height + 0.3}]
set track_pitch 0.75
set head_a [expr {$track_base + 3 * $track_pitch + 0.4 + 0.3 + $slot_height}]
set jog_base [expr {$head_a + 1.5}]
set jog_pitch 0.7
set row_y [dict create 3 [expr {$head_a + 4.0}]]
for {set row 2} {$row >= 0} {incr row -1} {
    dict set row_y $row [expr {[dict get $row_y [expr {$row + 1}]] + $plate_pitch_y}]
}
set src_x1 31.4
set src_x2 32.4
set gate_x1 24.8
set gate_x2 26.8

puts "vibtrim_core: placing the bank"
# bit tracks
foreach bit {0 1 2 3} {
    set low [expr {$track_base + $bit * $track_pitch}]
    set track($bit) [expr {$low + 0.2}]
    rect m3 $bank_left $low $core_right [expr {$low + 0.4}]
    pin B$bit m3 [expr {$core_right - 1.0}] $low $core_right [expr {$low + 0.4}]
}

# SRC buses of both slot rows
rect m3 $src_x1 [expr {$head_a + 0.3}] [expr {$bank_right - 0.5}] [expr {$head_a + 1.1}]
rect m3 $src_x1 [expr {$head_b - 1.1}] [expr {$bank_right - 0.5}] [expr {$head_b - 0.3}]

# plates, switches and resistors
set lines {}
set unit_count 0
for {set row 0} {$row < $rows} {incr row} {
    set py [dict get $row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set px [expr {$array_x + ($column - ($columns - 1) / 2.0) * $plate_pitch_x}]
        set bit [lindex $bank_plan $row $column]
        mim XC_${row}_${column} $size(UNIT_CT) $px $py
        if {$bit eq "D"} {
            # dummy: top plate to bottom plate
            rect m4 [expr {$px - 0.2}] [expr {$py - 0.3}] [expr {$px + 1.6}] [expr {$py + 0.3}]
            continue
        }
        set slot [expr {$column - 1}]
        set xs [lindex $slot_x $slot]
        set width [lindex $slot_width $slot]
        set kind [expr {$bit eq "0" ? "half" : "unit"}]
        if {$row == 2} {
            set lanes [draw_slot XU_${row}_${column} $kind $xs $width $head_a -1 $track($bit)]
            set target [lindex $lanes 1]
            set source [expr {$px + 0.85}]
            lappend lines [list $source $py $target [expr {$head_a - 1.4}]]
        } else {
            set lanes [draw_slot XU_${row}_${column} $kind $xs $width $head_b 1 $track($bit)]
            set target [lindex $lanes 0]
            set source [expr {$px - 0.6}]
            # step aside between the rows, clear of the lower plate's via
            set step [expr {$py - $plate_pitch_y / 2.0}]
            rect m2 [expr {$px + 0.65}] [expr {$step - 0.2}] [expr {$px + 1.05}] $py
            rect m2 [expr {$source - 0.2}] [expr {$step - 0.2}] [expr {$px + 1.05}] [expr {$step + 0.2}]
            lappend lines [list $source $step $target [expr {$head_b + 1.4}]]
        }
        via23 [expr {$px + 0.65}] [expr {$py - 0.2}] [expr {$px + 1.05}] [expr {$py + 0.2}]

        # top plate to the GATE strap between the active rows
        set strap_y [expr {[dict get $row_y 2] + $plate_pitch_y / 2.0}]
        rect m4 [expr {$px - 1.3}] [expr {min($py, $strap_y)}] [expr {$px - 0.2}] [expr {max($py, $strap_y)}]
        incr unit_count
    }
}
puts "vibtrim_core: bank of $unit_count units in a ring of dummies"

# SW lines from the plates to the slots
# Lines that move left take the higher jogs from the left, lines that move
# right from the right, so that no two of them cross on metal2.
set left_lines [lsort -real -index 0 [lmap line $lines {expr {[lindex $line 2] < [lindex $line 0] ? $line : [continue]}}]]
set right_lines [lsort -real -decreasing -index 0 [lmap line $lines {expr {[lindex $line 2] >= [lindex $line 0] ? $line : [continue]}}]]
set level [expr {[llength $lines] - 1}]
foreach line [concat $left_lines $right_lines] {
    lassign $line source start target end
    set jog [expr {$jog_base + $level * $jog_pitch}]
    rect m2 [expr {$source - 0.2}] $jog [expr {$source + 0.2}] $start
    rect m2 [expr {min($source, $target) - 0.2}] $jog [expr {max($source, $target) + 0.2}] [expr {$jog + 0.4}]
    rect m2 [expr {$target - 0.2}] [expr {min($end, $jog)}] [expr {$target + 0.2}] [expr {max($end, $jog + 0.4)}]
    via12 [expr {$target - 0.13}] [expr {$end - 0.13}] [expr {$target + 0.13}] [expr {$end + 0.13}]
    incr level -1
}

# GATE strap, and its feed up the centre between two columns
set strap_y [expr {[dict get $row_y 2] + $plate_pitch_y / 2.0}]
set first_x [expr {$array_x - ($columns - 3) / 2.0 * $plate_pitch_x}]
set last_x [expr {$array_x + ($columns - 3) / 2.0 * $plate_pitch_x}]
rect m4 [expr {$first_x - 1.3}] [expr {$strap_y - 0.2}] [expr {$last_x - 0.2}] [expr {$strap_y + 0.2}]

# dummy plates joined on metal3 and tapped
for {set column 0} {$column < $columns - 1} {incr column} {
    set px [expr {$array_x + ($column - ($columns - 1) / 2.0) * $plate_pitch_x}]
    foreach row [list 0 [expr {$rows - 1}]] {
        set py [dict get $row_y $row]
        rect m3 [expr {$px + 1.8}] [expr {$py - 0.6}] [expr {$px + $plate_pitch_x - 1.8}] [expr {$py + 0.6}]
    }
}
foreach column [list 0 [expr {$columns - 1}]] {
    set px [expr {$array_x + ($column - ($columns - 1) / 2.0) * $plate_pitch_x}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set py [dict get $row_y $row]
        rect m3 [expr {$px - 0.6}] [expr {$py - $plate_pitch_y + 1.0}] [expr {$px + 0.6}] [expr {$py - 1.0}]
    }
}
set left_plate [expr {$array_x - ($columns - 1) / 2.0 * $plate_pitch_x}]
set tap_y [expr {[dict get $row_y 1] - 1.0}]
vss_tap [expr {$left_plate - 5.2}] $tap_y m3
rect m3 [expr {$left_plate - 3.4}] [expr {$tap_y + 0.5}] [expr {$left_plate - 1.5}] [expr {$tap_y + 1.5}]

puts "vibtrim_core: drawing the input device and cascode"
set m1_x $array_x
# Gap from the guard ring and height of the D1 and SRC buses
set d1_bus_plan {1.45 1.2}
set src_bus_plan {0.9 1.7}
set m1_ring [dict get [railed_geometry $m1_strap_rows] ring]
set m1_y [expr {[dict get $row_y 0] + 1.2 + 0.6 + [tcl::mathop::+ {*}$src_bus_plan] + $m1_ring + 0.085}]
set m1_shape [railed_nfet XM1 $size(M1) $m1_x $m1_y $m1_segments $m1_strap_rows $d1_bus_plan $src_bus_plan]
set d1_bus [dict get $m1_shape top]
set m2_ring [expr {[dict get $size(M2) w] / 2.0 + 1.055}]
set m2_y [expr {[lindex $d1_bus 3] + $m2_ring + 0.45}]
set m2_shape [strapped_nfet XM2 $size(M2) $m1_x $m2_y 1 1.2]
set drn_bus [dict get $m2_shape top]

# M1's gate lines on metal4, both fed from the left end
# Each line covers its row of stacks and widens outward, away from the rails.
lassign [dict get $m1_shape straps] strap_top strap_bottom
set gate_right [dict get $m1_shape feed_right]
set gate_left [expr {[lindex [dict get $m1_shape bottom] 0] - 2.6}]
foreach strap [list $strap_top $strap_bottom] side {1 -1} {
    set a [expr {$strap - $side * 0.42}]
    set b [expr {$strap + $side * 1.0}]
    rect m4 $gate_left [expr {min($a, $b)}] $gate_right [expr {max($a, $b)}]
}
rect m4 $gate_left [expr {$strap_bottom - 1.0}] [expr {$gate_left + 1.6}] [expr {$strap_top + 1.0}]
rect m4 $gate_x1 [expr {[lindex [dict get $m1_shape bottom] 3] + 0.5}] [expr {$gate_left + 1.6}] [expr {$strap_bottom + 0.42}]
rect m4 [expr {$array_x - 0.01}] [expr {$strap_y - 0.2}] [expr {$array_x + 0.39}] $strap_bottom

# SRC: M1's source bus, the bank's buses and the pin
# M1's 3 mA flows along the bus and down the column to the pin, so the bus
# is doubled on metal1 and the column is widened and stacked from metal1 to
# metal3.
lassign [dict get $m1_shape bottom] sx1 sy1 sx2 sy2
set src_left [expr {$src_x1 - 1.4}]
rect m2 $src_left $sy1 $sx2 $sy2
via12 $src_left [expr {$sy1 + 0.06}] $sx2 [expr {$sy2 - 0.06}]
via12 $src_left 0.06 $src_x2 [expr {$sy1 + 0.06}]
via23 [expr {$src_left + 0.05}] 0.05 [expr {$src_x2 - 0.05}] [expr {$sy2 - 0.05}]
rect m1 $src_left 0 $src_x2 $sy2
rect m3 $src_left 0 $src_x2 $sy2
pin SRC m3 $src_left 0 $src_x2 1.0

puts "vibtrim_core: drawing the DC block and the gate node"
set cb_shape [mim_shape [dict get $size(CB) w]]
set cb_x 14.0
lassign [dict get $cb_shape top] t1 t2 th
lassign [dict get $cb_shape m3] m3l m3r m3h
# Both are turned so that the bottom-plate contacts face the RFIN pin.
foreach {name cy} {XCB1 14.0 XCB2 43.0} {
    device $name sky130_fd_pr__cap_mim_m3_1 $size(CB) $cb_x $cy 180
    rect m4 [expr {$cb_x - $t1 - 1.0}] [expr {$cy - 1.0}] $gate_x2 [expr {$cy + 1.0}]
    rect m3 0 [expr {$cy - 2.0}] [expr {$cb_x + $m3l + 0.5}] [expr {$cy + 2.0}]
}
rect m3 0 12.0 2.0 45.0
pin RFIN m3 0 27.0 1.0 30.0

# gate feed resistor above the DC block
set rb_l [dict get $size(RB) l]
set rb_end [expr {$rb_l / 2.0 + 1.0}]
set rb_y [expr {$cy + $m3h + 1.9}]
set rb_x 16.0
poly_res XRB $size(RB) $rb_x $rb_y 90
set gate_end [expr {$rb_x + $rb_end}]
set vbn_end [expr {$rb_x - $rb_end}]
foreach end [list $gate_end $vbn_end] {
    rect m1 [expr {$end - 1.0}] [expr {$rb_y - 0.3}] [expr {$end + 1.0}] [expr {$rb_y + 0.3}]
}
stack14 [expr {$gate_end - 0.8}] [expr {$rb_y - 0.3}] [expr {$gate_end + 0.4}] [expr {$rb_y + 0.3}]
rect m4 $gate_x1 [expr {$rb_y - 0.36}] [expr {$gate_end + 0.46}] [expr {$rb_y + 0.36}]
rect m4 $gate_x1 [expr {14.0 - 1.0}] $gate_x2 $rb_y
stack14 [expr {$vbn_end - 0.4}] [expr {$rb_y - 0.3}] [expr {$vbn_end + 0.8}] [expr {$rb_y + 0.3}]

puts "vibtrim_core: drawing the drain tank"
lassign $drn_bus dx1 dy1 dx2 dy2
set cd_w [dict get $size(CD) w]
set cd_shape [mim_shape $cd_w]
lassign [dict get $cd_shape m3] m3l m3r m3h
set cd_x 47.5
set island [expr {$dy2 + 0.1}]
set cd_y [expr {$island + 1.85 + $m3h}]
mim XCD $size(CD) $cd_x $cd_y
rect m4 [expr {$cd_x - 2.0}] $island [expr {$cd_x}] [expr {$cd_y - 6.0}]
via34 [expr {$cd_x - 1.8}] [expr {$island + 0.06}] [expr {$cd_x - 0.2}] [expr {$island + 0.54}]
via23 [expr {$cd_x - 1.8}] [expr {$island + 0.06}] [expr {$cd_x - 0.2}] [expr {$island + 0.54}]
rect m2 [expr {$cd_x - 1.85}] $dy1 [expr {$cd_x - 0.15}] [expr {$island + 0.59}]
set tap_x [expr {$cd_x + $m3l - 3.3}]
vss_tap $tap_x [expr {$cd_y - 1.0}]
rect m3 $tap_x [expr {$cd_y - 0.5}] [expr {$cd_x + $m3l + 0.1}] [expr {$cd_y + 0.5}]

# de-Q resistors from DRN to VDD
set rq_y $cd_y
set rq_l [dict get $size(RQ) l]
set vdd_y [expr {$rq_y + $rq_l / 2.0 + 1.0}]
set drn_end [expr {$rq_y - $rq_l / 2.0 - 1.0}]
set rq_xs {60.8 65.8}
foreach name {XRQ1 XRQ2} rq_x $rq_xs {
    poly_res $name $size(RQ) $rq_x $rq_y
    via12 [expr {$rq_x - 1.2}] [expr {$drn_end - 0.8}] [expr {$rq_x + 1.2}] [expr {$drn_end + 0.8}]
    rect m2 [expr {$rq_x - 1.2}] $dy1 [expr {$rq_x + 1.2}] [expr {$drn_end + 0.8}]
    via12 [expr {$rq_x - 1.2}] [expr {$vdd_y - 0.8}] [expr {$rq_x + 1.2}] [expr {$vdd_y + 0.8}]
}
rect m2 [expr {[lindex $rq_xs 0] - 1.2}] [expr {$vdd_y - 0.8}] [expr {[lindex $rq_xs end] + 1.2}] [expr {$vdd_y + 0.8}]
rect m2 $dx2 $dy1 $core_right $dy2
pin DRN m2 [expr {$core_right - 1.0}] $dy1 $core_right $dy2

puts "vibtrim_core: drawing the bias"
# VBN filter capacitor above the gate feed, its top plate on RB's VBN end
set cg_shape [mim_shape [dict get $size(CG) w]]
lassign [dict get $cg_shape m3] m3l m3r m3h
set cg_x 12.0
set cg_y [expr {$rb_y + 0.95 + 0.9 + $m3h}]
mim XCG $size(CG) $cg_x $cg_y
rect m4 [expr {$vbn_end - 0.46}] [expr {$rb_y - 0.36}] [expr {$vbn_end + 0.86}] [expr {$cg_y - 9.0}]
set cg_tap [expr {$cg_x + $m3r + 0.6}]
vss_tap $cg_tap [expr {$cg_y - 1.0}]
rect m3 [expr {$cg_x + $m3r - 0.5}] [expr {$cg_y - 0.5}] $cg_tap [expr {$cg_y + 0.5}]

# IREF line above the capacitors, VBN rail above it
set iref_y [expr {$cg_y + $m3h + 1.3}]
set vbn_y [expr {$iref_y + 1.2}]
rect m4 [expr {$vbn_end - 0.46}] [expr {$cg_y + 9.0}] [expr {$vbn_end + 0.86}] [expr {$vbn_y + 0.6}]
via34 [expr {$vbn_end - 0.36}] [expr {$vbn_y + 0.05}] [expr {$vbn_end + 0.76}] [expr {$vbn_y + 0.55}]
via23 [expr {$vbn_end - 0.36}] [expr {$vbn_y + 0.05}] [expr {$vbn_end + 0.76}] [expr {$vbn_y + 0.55}]
pin VBN m2 0 $vbn_y 1.0 [expr {$vbn_y + 0.6}]

# mirror resistor
set rt_l [dict get $size(RT) l]
set rt_end [expr {$rt_l / 2.0 + 1.0}]
set rt_x 8.5
set rt_y [expr {$vbn_y + 2.3}]
poly_res XRT $size(RT) $rt_x $rt_y 90
set rt_vbn [expr {$rt_x - $rt_end}]
set rt_iref [expr {$rt_x + $rt_end}]
foreach end [list $rt_vbn $rt_iref] {
    rect m1 [expr {$end - 0.6}] [expr {$rt_y - 0.3}] [expr {$end + 0.6}] [expr {$rt_y + 0.3}]
}
via12 [expr {$rt_vbn - 0.5}] [expr {$rt_y - 0.3}] [expr {$rt_vbn + 0.5}] [expr {$rt_y + 0.3}]
rect m2 [expr {$rt_vbn - 0.5}] $vbn_y [expr {$rt_vbn + 0.5}] [expr {$rt_y + 0.36}]
stack13 [expr {$rt_iref - 0.3}] [expr {$rt_y - 0.3}] [expr {$rt_iref + 0.3}] [expr {$rt_y + 0.3}]
rect m3 [expr {$rt_iref - 0.35}] $iref_y [expr {$rt_iref + 0.35}] [expr {$rt_y + 0.35}]

# replica stack
set m1r_x 20.0
set m1r_y [expr {$vbn_y + 4.3}]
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
rect m2 $vbn_x $vbn_y [expr {$vbn_x + 0.6}] $vy2
via12 $rgx1 $rgy1 $rgx2 [expr {$rgy1 + 0.5}]
rect m2 $rgx1 $vbn_y $rgx2 [expr {$rgy1 + 0.5}]
rect m2 0 $vbn_y [expr {$vbn_x + 0.6}] [expr {$vbn_y + 0.6}]

# replica source to a tap
lassign [dict get $m1r_shape bottom] bx1 by1 bx2 by2
vss_tap [expr {$bx1 - 3.0}] [expr {$by1 - 0.6}]
rect m2 [expr {$bx1 - 1.5}] $by1 $bx2 $by2

# IREF: mirror resistor, replica cascode gate, cascode gate, hold capacitor
lassign [dict get $m2r_shape gate] igx1 igy1 igx2 igy2
stack13 $igx1 [expr {$igy1 + 0.1}] $igx2 [expr {$igy1 + 0.9}]
rect m3 $igx1 $iref_y $igx2 [expr {$igy1 + 1.0}]
lassign [dict get $m2_shape gate] mgx1 mgy1 mgx2 mgy2
stack13 $mgx1 [expr {$mgy2 - 0.9}] $mgx2 [expr {$mgy2 - 0.1}]
rect m3 $mgx1 [expr {$mgy2 - 0.9}] $mgx2 [expr {$iref_y + 0.6}]
rect m3 [expr {$rt_iref - 0.35}] $iref_y $mgx2 [expr {$iref_y + 0.6}]

set cc_shape [mim_shape [dict get $size(CC) w]]
lassign [dict get $cc_shape m3] m3l m3r m3h
set cc_x [expr {$core_right - 3.0 - $m3r}]
set cc_y [expr {$iref_y + 1.9 + $m3h}]
mim XCC $size(CC) $cc_x $cc_y
set cc_feed [expr {$cc_x + [lindex [dict get $cc_shape top] 0] + 0.5}]
via34 $cc_feed [expr {$iref_y + 0.06}] [expr {$cc_feed + 0.8}] [expr {$iref_y + 0.54}]
rect m4 $cc_feed $iref_y [expr {$cc_feed + 0.8}] [expr {$cc_y - 10.0}]
vss_tap [expr {$cc_x + $m3r + 0.6}] [expr {$cc_y - 1.0}]
rect m3 [expr {$cc_x + $m3r - 0.5}] [expr {$cc_y - 0.5}] [expr {$cc_x + $m3r + 0.6}] [expr {$cc_y + 0.5}]

set core_top [expr {$cc_y + $m3h + 2.4}]
set iref_x 40.0
rect m3 $iref_x $iref_y [expr {$iref_x + 0.6}] $core_top
pin IREF m3 $iref_x [expr {$core_top - 1.0}] [expr {$iref_x + 0.6}] $core_top
set vdd_x [lindex $rq_xs 0]
rect m2 [expr {$vdd_x - 1.2}] $vdd_y [expr {$vdd_x + 1.2}] $core_top
pin VDD m2 [expr {$vdd_x - 1.2}] [expr {$core_top - 1.0}] [expr {$vdd_x + 1.2}] $core_top

# VSS on metal5 along the top edge, down to every raised tap
set vss_low [expr {$core_top - 1.8}]
rect m5 0 $vss_low $core_right $core_top
foreach tap $vss_taps {
    lassign $tap x y
    rect m5 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 1.9}] $core_top
}
pin VSS m5 30.0 $vss_low 32.0 $core_top
puts "vibtrim_core: core of [format %.1f $core_right] um by [format %.1f $core_top] um"

save vibtrim_core
puts "vibtrim_core: writing GDS"
gds write $env(LAYOUT_OUT)
quit -noprompt
