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
    CD     {w 13.9 l 13.9}
    RB     {w 0.35 l 26 nx 1}
    RT     {w 0.35 l 5 nx 1}
    RQ     {w 2.85 l 5.25 nx 1}
    UNIT_CT {w 2.4 l 2.4}
    UNIT_SW {w 5.5 l 0.15 nf 1}
    UNIT_RS {w 0.35 l 24 nx 3}
    HALF_CT {w 2.4 l 2.4}
    HALF_CP {w 2.46 l 2.46}
    HALF_SW {w 11.02 l 0.15 nf 1}
    HALF_RS {w 0.35 l 11.56 nx 2}
    RL     {w 0.35 l 2.4 nx 2}
    PD     {w 0.42 l 8 nf 1}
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

# Bank unit beside its plate
# A unit's switch, DC-return resistor and links lie in the band between its
# plate's row and the bit tracks at the middle of the bank. Row 1 turns its
# band down and row 2 up; sign is the direction into the band (-1 down, 1 up)
# and d a distance from the plate's centre into it. A full unit's switch lies
# on its side with the drain strip under the plate's bottom-plate metal3, so
# the SW node is the plate, one via stack, the drain strip, a short metal2
# drop over the switch and the resistor's near head. The half unit's longer
# switch stands upright beside its resistor, with its fixed plate over them.
proc band {py sign d} {
    return [expr {$py + $sign * $d}]
}

proc brect {layer x1 x2 py sign d1 d2} {
    set a [band $py $sign $d1]
    set b [band $py $sign $d2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# Rows of the band, as distances from the plate's centre
array set unit_d {
    drain 1.15
    gate 1.37
    res 2.75
    half_res 1.7
    half_src 3.425
}
# The resistor's implant reaches 0.46 um past its poly at the head end and
# 0.2 um at the far end; its head contacts start 0.08 um in from the poly.
set res_head_rpm 0.46
set res_far_rpm 0.2

# Resistor body length from the netlist's l, as poly_res draws it
proc res_segment {rs} {
    set nx [dict get $rs nx]
    return [expr {round(([dict get $rs l] + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}]
}

# Far edge of a unit's band from its plate's centre
proc band_depth {kind} {
    global size unit_d res_head_rpm res_far_rpm
    if {$kind eq "half"} {
        set start $unit_d(half_res)
        set rs $size(HALF_RS)
    } else {
        set start $unit_d(res)
        set rs $size(UNIT_RS)
    }
    return [expr {$start + $res_head_rpm + [res_segment $rs] + $res_far_rpm}]
}

# Resistor with its first head towards the plate and on the right; returns
# the head x values (left, right) and the d of the poly's near and far ends.
# A snake of even nx has both heads at the near end, one of odd nx its left
# head at the far end.
proc unit_res {name rs rc py sign start} {
    global res_head_rpm
    set segment [res_segment $rs]
    set near [expr {$start + $res_head_rpm}]
    if {$sign < 0} {set orient 180} else {set orient h}
    poly_res $name $rs $rc [band $py $sign [expr {$near + $segment / 2.0}]] $orient {guard 0}
    set end_x [expr {([dict get $rs nx] - 1) * 0.83 / 2.0}]
    return [list [expr {$rc - $end_x}] [expr {$rc + $end_x}] $near [expr {$near + $segment}]]
}

# li to metal1 contact on a resistor head, 0.1 um in from the poly's end
proc head_contact {hx py sign near} {
    set a [band $py $sign [expr {$near + 0.1}]]
    set b [band $py $sign [expr {$near + 0.27}]]
    mcon [expr {$hx - 0.085}] [expr {min($a, $b)}] [expr {$hx + 0.085}] [expr {max($a, $b)}]
    return [expr {$near + 0.185}]
}

# Via stack from metal1 up to top (m2, m3 or m4) centred at x, d. Metal1
# and metal2 reach further across (or, with along, along) d for via1's end rule.
proc unit_stack {x py sign d {top m3} {reach across}} {
    if {$reach eq "across"} {
        set rx 0.19
        set rd 0.13
    } else {
        set rx 0.13
        set rd 0.19
    }
    brect via1 [expr {$x - 0.13}] [expr {$x + 0.13}] $py $sign [expr {$d - 0.13}] [expr {$d + 0.13}]
    brect m1 [expr {$x - $rx}] [expr {$x + $rx}] $py $sign [expr {$d - $rd}] [expr {$d + $rd}]
    brect m2 [expr {$x - $rx}] [expr {$x + $rx}] $py $sign [expr {$d - $rd}] [expr {$d + $rd}]
    if {$top eq "m2"} return
    brect via2 [expr {$x - 0.14}] [expr {$x + 0.14}] $py $sign [expr {$d - 0.14}] [expr {$d + 0.14}]
    brect m2 [expr {$x - 0.19}] [expr {$x + 0.19}] $py $sign [expr {$d - 0.19}] [expr {$d + 0.19}]
    brect m3 [expr {$x - 0.19}] [expr {$x + 0.19}] $py $sign [expr {$d - 0.19}] [expr {$d + 0.19}]
    if {$top eq "m3"} return
    brect via3 [expr {$x - 0.16}] [expr {$x + 0.16}] $py $sign [expr {$d - 0.16}] [expr {$d + 0.16}]
    brect m3 [expr {$x - 0.25}] [expr {$x + 0.25}] $py $sign [expr {$d - 0.25}] [expr {$d + 0.25}]
    brect m4 [expr {$x - 0.22}] [expr {$x + 0.22}] $py $sign [expr {$d - 0.22}] [expr {$d + 0.22}]
}

# Draw one unit beside the plate at px, py. Returns the x and d of the
# switch gate's metal2 line, which the caller runs to the bit track, and the
# x and d of the metal2 end that the caller joins to the SRC bus.
proc draw_unit {name kind px py sign} {
    global size unit_d
    if {$kind eq "half"} {
        return [draw_half $name $px $py $sign]
    }
    set sw $size(UNIT_SW)
    set d_drain $unit_d(drain)
    set d_gate $unit_d(gate)
    set d_source [expr {2 * $d_gate - $d_drain}]

    # switch on its side, gate contact at its right end
    set xs [expr {$px - 0.55}]
    device ${name}_SW sky130_fd_pr__nfet_01v8 [concat $sw {guard 1 topc 1 botc 0}] \
        $xs [band $py $sign $d_gate] 90
    set strip_left [expr {$xs - [dict get $sw w] / 2.0 - 0.155}]

    # drain to the plate's bottom metal3, between its top plate and its via3
    set dx [expr {$px + 1.75}]
    unit_stack $dx $py $sign $d_drain

    # resistor beyond the switch, its near head under the drain stack
    set end_x [expr {([dict get $size(UNIT_RS) nx] - 1) * 0.83 / 2.0}]
    lassign [unit_res ${name}_RS $size(UNIT_RS) [expr {$dx - $end_x}] $py $sign $unit_d(res)] \
        src_head sw_head near far
    set head_d [head_contact $sw_head $py $sign $near]
    unit_stack $sw_head $py $sign $head_d m2
    brect m2 [expr {$dx - 0.13}] [expr {$dx + 0.13}] $py $sign $d_drain $head_d

    # far head to the SRC bus by the bit tracks, and the source strip round
    # the switch's left end and down over the resistor to the same stack, so
    # that no SRC metal crosses the SW drop
    set far_d [expr {$far - 0.25}]
    head_contact $src_head $py $sign [expr {$far_d - 0.185}]
    unit_stack $src_head $py $sign $far_d
    brect m1 [expr {$src_head - 0.19}] [expr {$strip_left + 0.05}] $py $sign \
        [expr {$d_source - 0.115}] [expr {$d_source + 0.115}]
    unit_stack $src_head $py $sign $d_source m2
    brect m2 [expr {$src_head - 0.13}] [expr {$src_head + 0.13}] $py $sign $d_source $far_d

    # gate contact out to a via clear of the drain stack
    set gx [expr {$px + 3.0}]
    set pad [expr {$xs + [dict get $sw w] / 2.0 + 0.005}]
    brect m1 $pad [expr {$gx + 0.19}] $py $sign [expr {$d_gate - 0.145}] [expr {$d_gate + 0.145}]
    unit_stack $gx $py $sign $d_gate m2
    return [list $gx $d_gate [list $src_head $far_d]]
}

# The half unit: upright switch, resistor to its left, fixed plate over them
# high in the band, clear of the plates' bottom metal3 and of every via2.
proc draw_half {name px py sign} {
    global size unit_d
    if {$sign < 0} {error "the half unit is drawn in row 2 only"}
    set sw $size(HALF_SW)
    set w [dict get $sw w]
    set xs [expr {$px + 1.3}]
    set d_diff 0.8
    set d_sw [expr {$d_diff + $w / 2.0 + 0.155}]
    nfet ${name}_SW $sw $xs [band $py $sign $d_sw] {guard 1 topc 1 botc 0}
    set drain [expr {$xs - 0.22}]
    set source [expr {$xs + 0.22}]

    # drain to the plate's bottom metal3
    unit_stack $drain $py $sign 0.8 m3 along

    # resistor left of the switch, its right head joined to the drain on metal1
    set rs $size(HALF_RS)
    set end_x [expr {([dict get $rs nx] - 1) * 0.83 / 2.0}]
    set rpm_half [expr {$end_x + 0.175 + 0.46}]
    set rc [expr {$xs - 1.055 - 0.4 - $rpm_half}]
    lassign [unit_res ${name}_RS $rs $rc $py $sign $unit_d(half_res)] src_head sw_head near far
    set head_d [head_contact $sw_head $py $sign $near]
    brect m1 [expr {$sw_head - 0.115}] [expr {$drain + 0.115}] $py $sign [expr {$head_d - 0.13}] [expr {$head_d + 0.13}]

    # source strip and the other head joined on metal2 over the drain strip;
    # the caller runs a metal2 line from the head to the SRC bus
    set src_d $unit_d(half_src)
    head_contact $src_head $py $sign [expr {$src_d - 0.185}]
    unit_stack $src_head $py $sign $src_d m2
    unit_stack $source $py $sign $src_d m2 along
    brect m2 [expr {$src_head - 0.13}] [expr {$source + 0.13}] $py $sign [expr {$src_d - 0.13}] [expr {$src_d + 0.13}]

    # fixed plate over the switch and resistor, its bottom metal3 1.2 um
    # clear of the unit plate's (capm.2b): its top plate joins the unit
    # plate's bottom-plate metal4 on a short metal4 bar, and a via2 outside
    # its capm takes its bottom plate down to the SRC line on metal2
    set cp $size(HALF_CP)
    set cp_w [dict get $cp w]
    set cp_x [expr {$px + 0.5}]
    set ct_w [dict get $size(HALF_CT) w]
    set d_cp [expr {$ct_w / 2.0 + 0.2 + 1.2 + $cp_w / 2.0 + 0.2 + 0.05}]
    device ${name}_CP sky130_fd_pr__cap_mim_m3_1 $cp $cp_x [band $py $sign $d_cp] 180
    brect m4 [expr {$px + 1.63}] [expr {$px + 2.11}] $py $sign 1.2 [expr {$d_cp - 0.8}]
    set cp_bottom [expr {$cp_x - $cp_w / 2.0 - 0.67}]
    set a [band $py $sign [expr {$src_d - 0.14}]]
    set b [band $py $sign [expr {$src_d + 0.14}]]
    via23 [expr {$cp_bottom - 0.14}] [expr {min($a, $b)}] [expr {$cp_bottom + 0.14}] [expr {max($a, $b)}]

    # gate contact at the far end
    set d_gate [expr {$d_diff + $w + 0.275}]
    set d_via [expr {$d_gate + 0.16}]
    brect m1 [expr {$xs - 0.145}] [expr {$xs + 0.145}] $py $sign [expr {$d_gate - 0.1}] [expr {$d_via + 0.13}]
    unit_stack $xs $py $sign $d_via m2
    return [list $xs $d_via [list $src_head $src_d]]
}

# Build the top cell
cellname create vibtrim_core
load vibtrim_core

# Bank geometry
# The plates keep a grid of equal pitch, with rows 1 and 2 (the active rows)
# pulled apart to hold both bands and the bit tracks between them, so that
# every active plate has a dummy on its outer side and its own switch on its
# inner side. The top dummy row keeps its place, from which M1 is placed.
set rows [llength $bank_plan]
set columns [llength [lindex $bank_plan 0]]
set bank_left 33.0
set bank_right 74.6
set core_right [expr {$bank_right + 1.0}]
set array_x 53.8
set plate_pitch_x 7.5
set plate_pitch_y 4.0
set track_pitch 0.75
set track_margin 0.45
set track_order {1 3 2 0}
set row_y [dict create 0 44.65]
dict set row_y 1 [expr {[dict get $row_y 0] - $plate_pitch_y}]
set track_top [expr {[dict get $row_y 1] - [band_depth unit] - $track_margin}]
set track_bottom [expr {$track_top - ([llength $track_order] - 1) * $track_pitch - 0.4}]
dict set row_y 2 [expr {$track_bottom - $track_margin - [band_depth unit]}]
dict set row_y 3 [expr {[dict get $row_y 2] - $plate_pitch_y}]
# GATE straps on the outer side of each active row; strap_y is the upper one
set strap_y [expr {[dict get $row_y 1] + $plate_pitch_y / 2.0}]
set strap_low [expr {[dict get $row_y 2] - $plate_pitch_y / 2.0}]
# SRC line 1.2 um clear of the dummies' bottom plates (capm.2b) and 1.34 um
# of their capm (capm.11)
set src_x1 30.4
set src_x2 31.4
set gate_x1 24.8
set gate_x2 26.8

# Bit-line resistors in the right dummy column and pulldowns in the left one,
# as bit, x and side (1 above the tracks, -1 below)
set left_column [expr {$array_x - ($columns - 1) / 2.0 * $plate_pitch_x}]
set right_column [expr {$array_x + ($columns - 1) / 2.0 * $plate_pitch_x}]
set line_plan [list \
    1 [expr {$right_column - 3.0}] 1  3 $right_column 1 \
    2 [expr {$right_column - 3.0}] -1  0 $right_column -1]
set pulldown_plan [list \
    1 [expr {$left_column - 1.15}] 1  3 [expr {$left_column + 1.75}] 1 \
    2 [expr {$left_column - 1.15}] -1  0 [expr {$left_column + 1.75}] -1]
set line_head [expr {([dict get $size(RL) nx] - 1) * 0.83 / 2.0}]
foreach {bit x side} $line_plan {
    set line_x($bit) $x
}

puts "vibtrim_core: placing the bank"
# bit tracks, split at their resistors
set index 0
foreach bit $track_order {
    set high [expr {$track_top - $index * $track_pitch}]
    set track($bit) [expr {$high - 0.2}]
    set cut_left [expr {$line_x($bit) - $line_head + 0.19}]
    set cut_right [expr {$line_x($bit) + $line_head - 0.19}]
    rect m3 $bank_left [expr {$high - 0.4}] $cut_left $high
    rect m3 $cut_right [expr {$high - 0.4}] $core_right $high
    pin B$bit m3 [expr {$core_right - 1.0}] [expr {$high - 0.4}] $core_right $high
    incr index
}

puts "vibtrim_core: drawing the bit lines"
# bit-line resistors, both heads towards the tracks
foreach {bit x side} $line_plan {
    if {$side > 0} {
        set base [expr {$track_top + $track_margin}]
    } else {
        set base [expr {$track_bottom - $track_margin}]
    }
    lassign [unit_res XRL$bit $size(RL) $x $base $side 0] track_head pin_head near far
    foreach head [list $track_head $pin_head] {
        set head_d [head_contact $head $base $side $near]
        unit_stack $head $base $side $head_d m2
        set a [band $base $side $head_d]
        set b $track($bit)
        rect m2 [expr {$head - 0.13}] [expr {min($a, $b)}] [expr {$head + 0.13}] [expr {max($a, $b)}]
        via23 [expr {$head - 0.14}] [expr {$b - 0.14}] [expr {$head + 0.14}] [expr {$b + 0.14}]
    }
}

# Pulldowns upright, drain and gate joined at the end facing the tracks.
# The sources run on metal1 to the SRC line, because the bank has no VSS
# metal and a source fed only through the substrate is open to LVS.
set pulldown_d 4.9
foreach {bit x side} $pulldown_plan {
    if {$side > 0} {
        set base [expr {$track_top + $track_margin}]
    } else {
        set base [expr {$track_bottom - $track_margin}]
    }
    device XPD$bit sky130_fd_pr__nfet_01v8 [concat $size(PD) {guard 1}] $x [band $base $side $pulldown_d] 90

    # join gate and drain, then drop to the track
    brect m1 [expr {$x - 0.6}] [expr {$x + 0.6}] $base $side [expr {$pulldown_d - 4.26}] [expr {$pulldown_d - 3.9}]
    set drain_d [expr {$pulldown_d - 4.08}]
    unit_stack $x $base $side $drain_d m2
    set a [band $base $side $drain_d]
    set b $track($bit)
    rect m2 [expr {$x - 0.13}] [expr {min($a, $b)}] [expr {$x + 0.13}] [expr {max($a, $b)}]
    via23 [expr {$x - 0.14}] [expr {$b - 0.14}] [expr {$x + 0.14}] [expr {$b + 0.14}]

    # run the source to the SRC line
    brect m1 [expr {$src_x2 - 0.5}] [expr {$x + 0.21}] $base $side [expr {$pulldown_d + 4.12}] [expr {$pulldown_d + 4.42}]
}

# plates and units
set unit_count 0
set src_ends {}
for {set row 0} {$row < $rows} {incr row} {
    set py [dict get $row_y $row]
    set sign [expr {$row == 1 ? -1 : 1}]
    for {set column 0} {$column < $columns} {incr column} {
        set px [expr {$array_x + ($column - ($columns - 1) / 2.0) * $plate_pitch_x}]
        set bit [lindex $bank_plan $row $column]
        mim XC_${row}_${column} $size(UNIT_CT) $px $py
        if {$bit eq "D"} {
            # dummy: top plate to bottom plate
            rect m4 [expr {$px - 0.2}] [expr {$py - 0.3}] [expr {$px + 1.8}] [expr {$py + 0.3}]
            continue
        }
        set kind [expr {$bit eq "0" ? "half" : "unit"}]
        lassign [draw_unit XU_${row}_${column} $kind $px $py $sign] gx gd src_end
        # switch gate to its bit track
        set a [band $py $sign $gd]
        set b $track($bit)
        rect m2 [expr {$gx - 0.1}] [expr {min($a, $b)}] [expr {$gx + 0.1}] [expr {max($a, $b)}]
        via23 [expr {$gx - 0.14}] [expr {$b - 0.14}] [expr {$gx + 0.14}] [expr {$b + 0.14}]
        # top plate to the GATE strap on the row's outer side
        set strap [band $py $sign [expr {-$plate_pitch_y / 2.0}]]
        rect m4 [expr {$px - 1.3}] [expr {min($py, $strap)}] [expr {$px - 0.2}] [expr {max($py, $strap)}]
        dict lappend src_ends $row $src_end
        incr unit_count
    }
}
puts "vibtrim_core: bank of $unit_count units in a ring of dummies"

# SRC buses by the bit tracks, from the SRC line at the left, over the
# resistors' far heads; a unit whose metal2 ends elsewhere (the half unit)
# runs it to the bus
set bus_d [expr {[band_depth unit] - $res_far_rpm - 0.25}]
foreach row {1 2} {
    set sign [expr {$row == 1 ? -1 : 1}]
    set py [dict get $row_y $row]
    set right [tcl::mathfunc::max {*}[lmap end [dict get $src_ends $row] {lindex $end 0}]]
    brect m3 $src_x1 [expr {$right + 0.19}] $py $sign [expr {$bus_d - 0.3}] [expr {$bus_d + 0.25}]
    foreach end [dict get $src_ends $row] {
        lassign $end x d
        if {abs($d - $bus_d) < 0.01} continue
        brect m2 [expr {$x - 0.13}] [expr {$x + 0.13}] $py $sign $d $bus_d
        unit_stack $x $py $sign $bus_d
    }
}

# GATE straps: the upper one meets the riser to M1's gate lines, the lower
# one runs left onto the metal4 top plate of the lower DC-block capacitor
# (GATE from y 1.7 um up, under the gate line's x), which costs 1.5 fF less
# than a riser up the middle of the bank past both bands.
set first_x [expr {$array_x - ($columns - 3) / 2.0 * $plate_pitch_x}]
set last_x [expr {$array_x + ($columns - 3) / 2.0 * $plate_pitch_x}]
rect m4 [expr {$first_x - 1.3}] [expr {$strap_y - 0.2}] [expr {$last_x - 0.2}] [expr {$strap_y + 0.2}]
rect m4 $gate_x1 [expr {$strap_low - 0.2}] [expr {$last_x - 0.2}] [expr {$strap_low + 0.2}]

# dummy plates joined on metal3 and tapped, the upper ring's part (row 0
# and the end columns' row 1) and the lower one's apart. Each tap sits
# midway between the first two plates' capm, at least 1.34 um from each
# (capm.11).
set left_plate [expr {$array_x - ($columns - 1) / 2.0 * $plate_pitch_x}]
foreach {outer inner} {0 1 3 2} {
    set py [dict get $row_y $outer]
    set py_inner [dict get $row_y $inner]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set px [expr {$left_plate + $column * $plate_pitch_x}]
        rect m3 [expr {$px + 1.8}] [expr {$py - 0.6}] [expr {$px + $plate_pitch_x - 1.8}] [expr {$py + 0.6}]
    }
    foreach column [list 0 [expr {$columns - 1}]] {
        set px [expr {$left_plate + $column * $plate_pitch_x}]
        rect m3 [expr {$px - 0.6}] [expr {min($py, $py_inner) + 1.0}] \
            [expr {$px + 0.6}] [expr {max($py, $py_inner) - 1.0}]
    }
    vss_tap [expr {$left_plate + $plate_pitch_x / 2.0 - 1.73}] [expr {$py - 1.0}] m3
}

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
