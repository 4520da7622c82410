# SIZES
set res_pitch 1.5
set res_w 0.5
set rd_l 29.5          ;# 236u over 8 segments
set rs_l 28.0          ;# 392u over 14 segments
set rd_segments 8
set rs_segments 14
set pair_w 6.0         ;# per finger, 12u a unit over 2 fingers
set pair_l 2.0
set mirror_w 4.0
set mirror_l 8.0
set well_gap 1.8       ;# between wells on different nets (NW.b1)
set sink_w 2.5         ;# per finger, XMS and XMSD 5u over 2 fingers

cellname rename (UNNAMED) servo
load servo

source [file join [file dirname [info script]] draw.tcl]

# Stacks from Metal2 up.
proc up3 {x y} {
    via via2 $x $y 0.4 0.4
}

proc up4 {x y} {
    via via2 $x $y 0.4 0.4
    via via3 $x $y 0.4 0.4
}

# Metal2 to Metal3 on a side pad, kept small beside the gate bars.
proc pad_up3 {x y} {
    via via2 $x $y 0.2 0.2 0.05
}

proc m3_to_m4 {x y} {
    via via3 $x $y 0.4 0.4
}

# RESISTORS
# One row at the top: a dummy, XRD1 and XRD2 interleaved, a dummy, the XRS serpentine
# and a dummy, with the bottom heads on y = 0. Links between interleaved segments run on
# Metal3, one level a chain above and below the row, so the chains cross only on their
# Metal2 stubs.
proc res_x {position} {
    global res_pitch
    return [expr {0.45 + $position * $res_pitch}]
}

proc head_y {length end} {
    return [expr {$end eq "top" ? $length + 0.56 : 0.0}]
}

proc segment {name position length} {
    global res_w
    place rppd $name [res_x $position] [expr {$length / 2.0 + 0.28}] \
        [list w $res_w l $length bar 0 guard 0]
}

# A Metal2 stub from a head to a link level, with its via2.
proc head_stub {position length end level} {
    set x [res_x $position]
    set y [head_y $length $end]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    vwire metal2 $x $y $level 0.3
    up3 $x $level
}

set level(A,bottom) -1.0
set level(B,bottom) -2.0
set level(A,top) [expr {[head_y $rd_l top] + 1.0}]
set level(B,top) [expr {[head_y $rd_l top] + 2.0}]

segment XRDUML 0 $rd_l
for {set k 0} {$k < $rd_segments} {incr k} {
    foreach chain {A B} offset {1 2} name {XRD1 XRD2} {
        set position [expr {2 * $k + $offset}]
        set letter [string index ABCDEFGH $k]
        segment $name$letter $position $rd_l
        set res_position($chain,$k) $position
    }
}
segment XRDUMM 17 $rd_l
for {set k 0} {$k < $rs_segments} {incr k} {
    segment XRS[string index ABCDEFGHIJKLMN $k] [expr {18 + $k}] $rs_l
}
segment XRDUMR 32 $rs_l

# chain links, top after even segments and bottom after odd ones
foreach chain {A B} {
    for {set k 0} {$k < $rd_segments - 1} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        set first $res_position($chain,$k)
        set second $res_position($chain,[expr {$k + 1}])
        head_stub $first $rd_l $end $level($chain,$end)
        head_stub $second $rd_l $end $level($chain,$end)
        hwire metal3 [expr {[res_x $first] - 0.3}] [expr {[res_x $second] + 0.3}] $level($chain,$end)
    }
}

# serpentine links on Metal2 between neighbouring heads
for {set k 0} {$k < $rs_segments - 1} {incr k} {
    set y [head_y $rs_l [expr {$k % 2 ? "bottom" : "top"}]]
    hwire metal2 [expr {[res_x [expr {18 + $k}]] - 0.18}] [expr {[res_x [expr {19 + $k}]] + 0.18}] $y
}

# shorted dummies
foreach position {0 17 32} length [list $rd_l $rd_l $rs_l] {
    vwire metal2 [res_x $position] -0.2 [expr {[head_y $length top] + 0.2}] 0.36
}

# ERROR PAIR
# D A B B A D in one row under the resistors. Each unit's well is its own source, so the
# A units and the dummies beside them share the src1 well, the B units the src2 well.
# Outer strips are sources tied to the ring, the middle strip the drain.
set pair_top -3.0
set pair_cy [expr {$pair_top - $pair_w / 2.0 - 1.36}]
set y_src [expr {$pair_cy + 1.8}]
set y_drn [expr {$pair_cy - 1.8}]
set unit_half [expr {$pair_l + 0.38 + 1.28}]
set dummy_half [expr {($pair_l + 0.38) / 2.0 + 1.28}]

set tail_cx $dummy_half
set tail_cy [expr {$pair_top - 1.5 - 1.36}]
set x [expr {2 * $tail_cx + $well_gap}]
foreach {name kind} {XMDUML D XM1A A XM2A B XM2B B XM1B A XMDUMR D} {
    set half [expr {$kind eq "D" ? $dummy_half : $unit_half}]
    set cx [expr {$x + $half}]
    fet pmos $name $cx $pair_cy $pair_w $pair_l [expr {$kind eq "D" ? 1 : 2}]
    set last [fet_value $name nf]
    fet_ring_tie $name 0
    fet_ring_tie $name $last
    fet_strip_via $name 0 $y_src
    fet_strip_via $name $last $y_src
    if {$kind eq "D"} {
        vwire metal2 $cx $y_src [fet_gate_y $name 1] 0.3
    } else {
        fet_strip_via $name 1 $y_drn
    }
    set x [expr {$cx + $half}]
    if {$name in {XM1A XM2B}} { set x [expr {$x + $well_gap}] }
}

# sources
hwire metal2 [expr {[fet_strip XMDUML 0] - 0.13}] [expr {[fet_strip XM1A 2] + 0.13}] $y_src 0.6
hwire metal2 [expr {[fet_strip XM2A 0] - 0.13}] [expr {[fet_strip XM2B 2] + 0.13}] $y_src 0.6
hwire metal2 [expr {[fet_strip XM1B 0] - 0.13}] [expr {[fet_strip XMDUMR 1] + 0.13}] $y_src 0.6
foreach name {XM1A XM1B} {
    up4 [expr {[fet_value $name cx] - 1.19}] $y_src
}
hwire metal4 [expr {[fet_value XM1A cx] - 1.49}] [expr {[fet_value XM1B cx] - 0.89}] $y_src

# drains
hwire metal2 [fet_strip XM2A 1] [fet_strip XM2B 1] $y_drn 0.6
foreach name {XM1A XM1B} {
    up4 [fet_strip $name 1] $y_drn
}
hwire metal4 [expr {[fet_strip XM1A 1] - 0.3}] [expr {[fet_strip XM1B 1] + 0.3}] $y_drn

# gates, outp on the top bars and outn on the bottom ones
set y_outp [fet_gate_y XM1A 1]
set y_outn [fet_gate_y XM2A -1]
foreach name {XM1A XM1B} {
    up4 [fet_value $name cx] $y_outp
}
hwire metal4 [expr {[fet_value XM1A cx] - 0.3}] [expr {[fet_value XM1B cx] + 0.3}] $y_outp
hwire metal2 [fet_value XM2A cx] [fet_value XM2B cx] $y_outn 0.29

# resistor ends to the pair
foreach position [list $res_position(A,7) $res_position(B,7)] {
    set x [res_x $position]
    rect metal2 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3
    up3 $x 0.0
    vwire metal3 $x 0.0 $y_src
}
m3_to_m4 [res_x $res_position(A,7)] $y_src
up3 [res_x $res_position(B,7)] $y_src

# TAIL SOURCE
fet pmos XMT $tail_cx $tail_cy 3.0 2.0 1
fet_ring_tie XMT 0
set x [fet_strip XMT 1]
hwire metal2 [expr {[res_x 1] - 0.18}] [expr {$x + 0.3}] 0.0
up3 $x 0.0
vwire metal3 $x $tail_cy 0.0
fet_strip_via XMT 1 $tail_cy
up3 $x $tail_cy

# MIRROR
# D A C B D over D B C A D, A for XM3 and B for XM4 units, with the cascodes as a
# matched pair in the centre column: XM4C over XM3C, sources on the right.
set mirror_top [expr {$pair_cy - $pair_w / 2.0 - 1.36 - 0.6}]
set centre [expr {([fet_value XM2A cx] + [fet_value XM2B cx]) / 2.0}]
set unit_half [expr {($mirror_l + 0.38) / 2.0 + 0.93}]
set casc_half [expr {1.38 / 2.0 + 0.93}]
set row_half [expr {$mirror_w / 2.0 + 1.01}]
set upper_cy [expr {$mirror_top - $row_half}]
set lower_cy [expr {$upper_cy - 2 * $row_half}]
set row_edge [expr {$upper_cy - $row_half}]
set inner_x [expr {$casc_half + $unit_half}]
set outer_x [expr {$casc_half + 3 * $unit_half}]

set mirror_rows [list \
    $upper_cy [list XMDUM1 [expr {-$outer_x}] XM3A [expr {-$inner_x}] XM4C 0 XM4A $inner_x XMDUM2 $outer_x] \
    $lower_cy [list XMDUM3 [expr {-$outer_x}] XM4B [expr {-$inner_x}] XM3C 0 XM3B $inner_x XMDUM4 $outer_x]]
foreach {cy row} $mirror_rows {
    foreach {name offset} $row {
        set cx [expr {$centre + $offset}]
        if {$offset == 0} {
            fet nmos $name $cx $cy $mirror_w 1.0 1
        } else {
            fet nmos $name $cx $cy $mirror_w $mirror_l 1
        }
    }
}

# vss strips face outwards
foreach name {XMDUM1 XMDUM2 XMDUM3 XMDUM4} {
    fet_ring_tie $name 0
    fet_ring_tie $name 1
    rect metal1 [fet_strip $name 0] [expr {[fet_gate_y $name 1] - 0.1}] [fet_strip $name 1] \
        [expr {[fet_value $name cy] + [fet_value $name ring_y] + 0.1}]
}
fet_ring_tie XM3A 0
fet_ring_tie XM4A 1
fet_ring_tie XM4B 0
fet_ring_tie XM3B 1

# rings joined across the band
foreach {left right} {XMDUM1 XM3A XM3A XM4C XM4C XM4A XM4A XMDUM2 XMDUM3 XM4B XM4B XM3C XM3C XM3B XM3B XMDUM4} {
    set x1 [expr {[fet_value $left cx] + [fet_value $left ring_x]}]
    set x2 [expr {[fet_value $right cx] - [fet_value $right ring_x]}]
    set cy [fet_value $left cy]
    rect metal1 $x1 [expr {$cy - 1.0}] $x2 [expr {$cy + 1.0}]
}
foreach name {XMDUM1 XM3A XM4C XM4A XMDUM2} {
    foreach side {-1 1} {
        set x [expr {[fet_value $name cx] + $side * [fet_value $name ring_x]}]
        rect metal1 $x [expr {$row_edge - 0.4}] [expr {$x + $side * 0.16}] [expr {$row_edge + 0.4}]
    }
}

# mird and outd, each crossing between the rows on Metal3
set y_mird_u [expr {$upper_cy + 1.0}]
set y_mird_l [expr {$lower_cy + 1.0}]
set y_outd_u [expr {$upper_cy - 1.0}]
set y_outd_l [expr {$lower_cy - 1.0}]
set x_mird [expr {[fet_strip XM3A 1] + 0.75}]
set x_outd [expr {[fet_strip XM4C 1] + 0.95}]
fet_strip_via XM3A 1 $y_mird_u
hwire metal2 [expr {[fet_strip XM3A 1] - 0.13}] [expr {$x_mird + 0.3}] $y_mird_u 0.6
fet_strip_via XM3C 1 $y_mird_l
fet_strip_via XM3B 0 $y_mird_l
hwire metal2 [expr {$x_mird - 0.3}] [expr {[fet_strip XM3B 0] + 0.13}] $y_mird_l 0.6
up3 $x_mird $y_mird_u
up3 $x_mird $y_mird_l
vwire metal3 $x_mird $y_mird_l $y_mird_u

fet_strip_via XM4C 1 $y_outd_u
fet_strip_via XM4A 0 $y_outd_u
hwire metal2 [expr {[fet_strip XM4C 1] - 0.13}] [expr {[fet_strip XM4A 0] + 0.13}] $y_outd_u 0.6
fet_strip_via XM4B 1 $y_outd_l
hwire metal2 [expr {[fet_strip XM4B 1] - 0.13}] [expr {$x_outd + 0.3}] $y_outd_l 0.6
up3 $x_outd $y_outd_u
up3 $x_outd $y_outd_l
vwire metal3 $x_outd $y_outd_l $y_outd_u

# mirror gates meet on Metal2 at the row edge, between the cascodes' gate bars
foreach name {XM3A XM4A} {
    vwire metal2 [fet_value $name cx] $row_edge [fet_gate_y $name -1] 0.3
}
foreach name {XM4B XM3B} {
    vwire metal2 [fet_value $name cx] $row_edge [fet_gate_y $name 1] 0.3
}
hwire metal2 [fet_value XM3A cx] [fet_value XM4A cx] $row_edge 0.3

# mir: XM3C's drain and the gate line up to the pair's drain line on Metal4
set x_vctl [fet_strip XM4C 0]
set x_mir [expr {$x_vctl + 0.77}]
fet_strip_via XM3C 0 $lower_cy
hwire metal2 [expr {[fet_strip XM3C 0] - 0.13}] [expr {$x_mir + 0.3}] $lower_cy 0.6
up4 $x_mir $lower_cy
up4 $x_mir $row_edge
vwire metal4 $x_mir $lower_cy $y_drn

# vctl from the pair's drains through XM4C's drain and on down
fet_strip_via XM4C 0 $upper_cy
up3 $x_vctl $upper_cy
up3 $x_vctl $y_drn
vwire metal3 $x_vctl $upper_cy $y_drn

# casc on Metal4 beside mir
set x_casc [expr {$x_mir + 1.0}]
foreach {name side} {XM4C 1 XM3C -1} {
    set y [fet_gate_y $name $side]
    hwire metal2 [expr {[fet_value $name cx] - 0.5}] [expr {$x_casc + 0.3}] $y 0.29
    up4 $x_casc $y
}
vwire metal4 $x_casc [fet_gate_y XM3C -1] [fet_gate_y XM4C 1]

# RIGHT COLUMN
# From the top: the clamp replicas, the flag and level-shift logic, the dvdd inverters'
# well, the avdd mirrors and sources, and the sink with its copy.
set column_x [expr {[fet_value XMDUMR cx] + $dummy_half + 2.0}]

# clamp replicas, rep strap above the stack strap in XMR2 and above vss in XMR1
set replica_cy [expr {$level(B,top) + 0.25 - 6.01}]
fet nmos XMR2 [expr {$column_x + 3.69}] $replica_cy 10.0 1.0 4
fet nmos XMR1 [expr {$column_x + 3.69}] [expr {$replica_cy - 12.02}] 10.0 1.0 4
foreach name {XMR2 XMR1} {
    set cy [fet_value $name cy]
    set y_high [expr {$cy + 3.0}]
    set y_low [expr {$cy - 3.0}]
    if {$name eq "XMR2"} {
        set high {0 2 4}
        set low {1 3}
        set gate_side -1
        set y_gate_strap $y_low
    } else {
        set high {1 3}
        set low {0 2 4}
        set gate_side 1
        set y_gate_strap $y_high
    }
    foreach k $high { fet_strip_via $name $k $y_high }
    foreach k $low { fet_strip_via $name $k $y_low }
    hwire metal2 [expr {[fet_strip $name [lindex $high 0]] - 0.13}] [expr {[fet_strip $name [lindex $high end]] + 0.13}] $y_high 0.6
    hwire metal2 [expr {[fet_strip $name [lindex $low 0]] - 0.13}] [expr {[fet_strip $name [lindex $low end]] + 0.13}] $y_low 0.6
    vwire metal2 [fet_strip $name 1] $y_gate_strap [fet_gate_y $name $gate_side] 0.6
}
fet_ring_tie XMR1 0
fet_ring_tie XMR1 4

# flag and level shift
set row_a [expr {[fet_value XMR1 cy] - 6.01 - 0.2 - 2.01}]
set row_b [expr {$row_a - 3.76}]
fet nmos XMN5 [expr {$column_x + 1.62}] $row_a 2.0 1.0 1
fet nmos XMZF 56.9 $row_a 0.3 0.45 1 0
# XMI1N's oxide meets XMN5's, as a gap under 0.86 um is refused (TGO.e).
fet nmos XMI1N 53.0 [expr {$row_a - 2.01 - 0.52}] 0.5 0.5 1 0
fet nmos XMI2N 56.5 $row_b 1.0 0.5 1

# rep down to XMN5's gate
set x_rep [fet_strip XMR2 3]
set y_rep_gate [fet_gate_y XMN5 1]
hwire metal2 [fet_value XMN5 cx] [expr {$x_rep + 0.3}] $y_rep_gate 0.29
foreach y [list [expr {[fet_value XMR2 cy] + 3.0}] [expr {[fet_value XMR1 cy] + 3.0}] $y_rep_gate] {
    up3 $x_rep $y
}
vwire metal3 $x_rep $y_rep_gate [expr {[fet_value XMR2 cy] + 3.0}]

fet_ring_tie XMN5 0
fet_strip_via XMN5 1 $row_a
set x_caught_pad [fet_side_pad XMZF 0]
set x_zf_vss [fet_side_pad XMZF 1]
hwire metal2 [fet_strip XMN5 1] [expr {$x_caught_pad + 0.2}] $row_a 0.3

set x_i1n_vss [fet_side_pad XMI1N 0 0]
set x_caughtb_pad [fet_side_pad XMI1N 1]
fet_ring_tie XMI2N 0

# dvdd inverters' pMOS, sources on the ring
set dvdd_top [expr {$row_b - 1.51 + 0.27 - 0.62 - 0.05}]
set row_d [expr {$dvdd_top - 2.36}]
fet pmos XMI1P [expr {$column_x + 1.72}] $row_d 2.0 0.5 1
fet pmos XMI2P [expr {$column_x + 1.72 + 3.44}] $row_d 2.0 0.5 1
fet_ring_tie XMI1P 0
fet_ring_tie XMI2P 0
rect nwell $column_x [expr {$row_d - 2.36}] [expr {$column_x + 6.88}] $dvdd_top

# caught to the first inverter's gates
set x_caught_gate 53.1
vwire metal2 $x_caught_gate [fet_gate_y XMI1P 1] [fet_gate_y XMI1N -1] 0.3

# caughtb from the first inverter's drains to the second one's gates
set x_caughtb 54.9
fet_strip_via XMI1P 1 $row_d
hwire metal2 [fet_strip XMI1P 1] [expr {$x_caughtb + 0.15}] $row_d 0.3
hwire metal2 [expr {$x_caughtb_pad - 0.2}] [expr {$x_caughtb + 0.15}] [fet_value XMI1N cy] 0.3
vwire metal2 $x_caughtb $row_d [fet_value XMI1N cy] 0.3
hwire metal2 [expr {$x_caughtb - 0.15}] [fet_value XMI2N cx] [fet_gate_y XMI2N -1] 0.29
hwire metal2 [expr {$x_caughtb - 0.15}] [fet_value XMI2P cx] [fet_gate_y XMI2P 1] 0.29

# avdd mirrors and the two sources in one well
set avdd_top [expr {$row_d - 2.36 - $well_gap}]
set row_c [expr {$avdd_top - 1.86}]
set row_e [expr {$row_c - 1.86 - 1.2}]
fet pmos XMP1 [expr {$column_x + 1.97}] $row_c 1.0 1.0 1
fet pmos XMP2 [expr {$column_x + 5.91}] $row_c 1.0 1.0 1
fet pmos XMB1 54.5 $row_e 0.5 2.0 1 0
fet pmos XMB2 59.0 $row_e 0.5 2.0 1 0
set avdd_right [expr {[fet_side_pad XMB2 1] + 0.6}]
rect nwell $column_x [expr {$row_e - 1.0}] $avdd_right $avdd_top
fet_ring_tie XMP1 0
fet_ring_tie XMP2 1

# sense: XMP1's drain on both gates
set y_sense [fet_gate_y XMP1 1]
fet_strip_via XMP1 1 $row_c 0.3
vwire metal2 [fet_strip XMP1 1] $row_c $y_sense 0.3
hwire metal2 [fet_value XMP1 cx] [fet_value XMP2 cx] $y_sense 0.29

# caught up from XMP2's drain to the flag row
set x_caught 55.4
fet_strip_via XMP2 0 $row_c 0.3
hwire metal2 [expr {$x_caught - 0.3}] [fet_strip XMP2 0] $row_c 0.3
up3 $x_caught $row_c
up3 $x_caught $row_a
vwire metal3 $x_caught $row_c $row_a
set y_caught_hop [fet_gate_y XMI1N 1]
up4 $x_caught_gate $y_caught_hop
hwire metal2 [expr {$x_caught_gate - 0.15}] [fet_value XMI1N cx] $y_caught_hop 0.29
vwire metal2 $x_caught_gate [fet_gate_y XMI1N -1] $y_caught_hop 0.3
m3_to_m4 $x_caught $y_caught_hop
hwire metal4 [expr {$x_caught_gate - 0.3}] [expr {$x_caught + 0.3}] $y_caught_hop

# sources to the mirrors' ring, over the well
foreach {name ring} {XMB1 XMP1 XMB2 XMP2} {
    set x [fet_side_pad $name 0 0]
    rect metal1 [expr {$x - 0.3}] $row_e [expr {$x + 0.3}] \
        [expr {$row_c - [fet_value $ring ring_y] - 0.08}]
}
set x_casc_pad [fet_side_pad XMB1 1]
set x_stack_pad [fet_side_pad XMB2 1]

# vbp on the bottom gate bars
set y_vbp [expr {$row_e - 1.3}]
foreach name {XMB1 XMB2} {
    vwire metal2 [fet_value $name cx] $y_vbp [fet_gate_y $name -1] 0.3
}
hwire metal2 [expr {[fet_value XMB1 cx] - 0.15}] [expr {[fet_value XMB2 cx] + 0.15}] $y_vbp 0.3

# sink and its held-off copy
# XMSD is drawn as XMS mirrored about the row edge between them, so the inp and inn drain
# straps face each other and both lines run alike to the pins. The pair stands right of
# XMF's end.
set row_s [expr {$row_e - 1.0 - 0.35 - 3.51 - 0.1}]
set row_sd [expr {$row_s - $sink_w - 2.02}]
set sink_x [expr {$column_x + 6.0}]
fet nmos XMS $sink_x $row_s $sink_w 1.0 2
fet nmos XMSD $sink_x $row_sd $sink_w 1.0 2
set y_vres [expr {$row_s + 0.6}]
set y_inp [expr {$row_s - 0.6}]
set y_inn [expr {$row_sd + 0.6}]
set y_sink_vss [expr {$row_sd - 0.6}]
foreach {name y_source y_drain} [list XMS $y_vres $y_inp XMSD $y_sink_vss $y_inn] {
    fet_strip_via $name 0 $y_source
    fet_strip_via $name 2 $y_source
    fet_strip_via $name 1 $y_drain
    hwire metal2 [expr {[fet_strip $name 0] - 0.13}] [expr {[fet_strip $name 2] + 0.13}] $y_source 0.6
}

# XMSD's sources and gate on its ring
fet_ring_tie XMSD 0
fet_ring_tie XMSD 2
fet_ring_via XMSD 1 [fet_gate_y XMSD -1]
hwire metal2 [fet_strip XMSD 2] [expr {$sink_x + [fet_value XMSD ring_x] + 0.45}] [fet_gate_y XMSD -1] 0.29

# rings joined across the row edge
foreach side {-1 1} {
    set x [expr {$sink_x + $side * [fet_value XMS ring_x]}]
    set ring_y [expr {[fet_value XMS ring_y] - 0.01}]
    rect metal1 $x [expr {$row_sd + $ring_y}] [expr {$x + $side * 0.16}] [expr {$row_s - $ring_y}]
}

# BOTTOM ROW
# The integrator capacitor sits under the cascodes, with its top plate's tab up to
# vctl. XMF's source end and XMZC are beside it, XMCB on the other side.
set mirror_bottom [expr {$lower_cy - $row_half}]
set cap_side 9.4
set cap_edge [expr {$mirror_bottom - 0.64}]
set cap_cx [expr {$x_vctl - 0.78}]
set cap_cy [expr {$cap_edge - $cap_side / 2.0 - 0.6}]
set y_cap_via [expr {$cap_edge + 1.85}]
set y_vss [expr {$cap_edge - $cap_side - 1.2 - 1.4}]
set bottom [expr {$y_vss - 0.3}]

# The generator stops at 30 um a side, so its limit is the side drawn.
place cap_cmim XCI $cap_cx $cap_cy [list w $cap_side l $cap_side wmax $cap_side lmax $cap_side]
rect metal6 [expr {$x_vctl - 0.82}] $cap_cy [expr {$x_vctl + 0.82}] [expr {$cap_edge + 1.7}]
rect metal5 [expr {$x_vctl - 0.82}] [expr {$cap_edge + 0.5}] [expr {$x_vctl + 0.82}] [expr {$cap_edge + 2.3}]
via via5 $x_vctl [expr {$cap_edge + 0.95}] 0.62 0.62 0.0
via via4 $x_vctl $y_cap_via 0.4 0.4
m3_to_m4 $x_vctl $y_cap_via
vwire metal3 $x_vctl $y_cap_via $upper_cy

set x_plate [expr {$cap_cx - 1.5}]
rect metal5 [expr {$x_plate - 0.9}] [expr {$y_vss - 0.3}] [expr {$x_plate + 0.9}] [expr {$cap_edge - $cap_side - 1.0}]
via via4 $x_plate $y_vss 0.4 0.4

# starved follower and vctl's power-down switch
set follower_cy [expr {$mirror_bottom - 0.52}]
fet nmos XMF [expr {$cap_cx + $cap_side / 2.0 + 0.6 + 0.35 + 0.91 + 10.19}] $follower_cy 0.5 20.0 1 0
set x_vctl_pad [fet_side_pad XMF 0]
set x_sense_pad [fet_side_pad XMF 1]
fet nmos XMZC [expr {$x_vctl_pad + 1.3}] [expr {$follower_cy - 0.52 - 0.86 - 0.43}] 0.3 1.0 1 0
fet_side_pad XMZC 0
set x_zc_vss [fet_side_pad XMZC 1]

# vctl turns under the casc via beside it
set y_vctl_turn [expr {$mirror_bottom - 0.05}]
vwire metal3 $x_vctl $y_vctl_turn $y_cap_via
hwire metal3 [expr {$x_vctl - 0.2}] [expr {$x_vctl_pad + 0.2}] $y_vctl_turn
vwire metal3 $x_vctl_pad $bottom $y_vctl_turn
pad_up3 $x_vctl_pad $follower_cy
pad_up3 $x_vctl_pad [fet_value XMZC cy]

# casc diode
set diode_cy [expr {$mirror_bottom - 1.51}]
fet nmos XMCB [expr {$cap_cx - $cap_side / 2.0 - 0.6 - 0.35 - 5.12}] $diode_cy 1.0 $mirror_l 1
fet_ring_tie XMCB 0
fet_strip_via XMCB 1 $diode_cy 0.3
vwire metal2 [fet_strip XMCB 1] $diode_cy [fet_gate_y XMCB 1] 0.6
set x [expr {[fet_value XMCB cx] - [fet_value XMCB ring_x] - 0.08}]
rect metal1 [expr {$x - 0.08}] [expr {$diode_cy + 1.0}] [expr {$x + 0.08}] [expr {$mirror_bottom + 0.5}]

# casc from XMB1 round the bottom row to XMCB and the cascode gates
set y_casc_line [expr {$follower_cy - 3.3}]
pad_up3 $x_casc_pad $row_e
vwire metal3 $x_casc_pad $y_casc_line $row_e 0.3
m3_to_m4 $x_casc_pad $y_casc_line
hwire metal4 [expr {[fet_strip XMCB 1] - 0.3}] [expr {$x_casc_pad + 0.3}] $y_casc_line
up4 [fet_strip XMCB 1] $diode_cy
vwire metal4 [fet_strip XMCB 1] $y_casc_line $diode_cy
vwire metal4 $x_casc $y_casc_line [fet_gate_y XM3C -1]

# sense down from XMP1's drain to XMF's drain
up3 [fet_strip XMP1 1] $row_c
hwire metal3 [fet_strip XMP1 1] $x_sense_pad $row_c
vwire metal3 $x_sense_pad $follower_cy $row_c
pad_up3 $x_sense_pad $follower_cy

# stack from XMR2 past XMB2 to XMF's gate
set x_stack $x_stack_pad
set y_stack_top [expr {[fet_value XMR2 cy] - 3.0}]
hwire metal2 [fet_strip XMR2 3] $x_stack $y_stack_top 0.6
up3 $x_stack $y_stack_top
pad_up3 $x_stack $row_e
set y_follower_gate [fet_gate_y XMF 1]
vwire metal3 $x_stack $y_follower_gate $y_stack_top
m3_to_m4 $x_stack $y_follower_gate
set x_follower_gate [expr {[fet_strip XMF 1] - 0.4}]
up4 $x_follower_gate $y_follower_gate
hwire metal4 [expr {$x_follower_gate - 0.3}] [expr {$x_stack + 0.3}] $y_follower_gate

# VSS
# Resistor dummies along the top, the right column's rings and the mirror through the
# sink's ring to the line under the capacitor.
set y_vss_top [expr {[head_y $rd_l top] + 3.2}]
set x_vss [expr {$column_x - 1.6}]
foreach position {0 17 32} length [list $rd_l $rd_l $rs_l] {
    set x [res_x $position]
    vwire metal2 $x [head_y $length top] $y_vss_top 0.36
    up4 $x $y_vss_top
}
hwire metal2 [res_x 17] [res_x 18] 0.0
hwire metal4 [res_x 0] $x_vss $y_vss_top
m3_to_m4 $x_vss $y_vss_top
vwire metal3 $x_vss $y_vss $y_vss_top
m3_to_m4 $x_vss $y_vss
hwire metal4 [expr {$x_plate - 0.3}] [expr {$x_vss + 0.3}] $y_vss 0.6

fet_ring_via XMN5 -1 $row_a
hwire metal2 [res_x 32] [expr {[fet_value XMN5 cx] - [fet_value XMN5 ring_x] - 0.3}] $row_a 0.3
up3 $x_vss $row_a

set y_bridge [expr {$row_s - 0.5}]
rect metal1 [expr {$x_vss - 0.2}] [expr {$y_bridge - 0.3}] [expr {[fet_value XMS cx] - [fet_value XMS ring_x]}] [expr {$y_bridge + 0.3}]
via via1 $x_vss $y_bridge 0.2 0.3 0.05
up3 $x_vss $y_bridge

vwire metal3 $x_zc_vss $y_vss [fet_value XMZC cy] 0.3
pad_up3 $x_zc_vss [fet_value XMZC cy]
m3_to_m4 $x_zc_vss $y_vss

# right column rings joined on Metal1
foreach {upper lower} {XMR2 XMR1 XMR1 XMN5} {
    set x [expr {[fet_value $lower cx] - [fet_value $lower ring_x] - 0.08}]
    rect metal1 [expr {$x - 0.08}] [expr {[fet_value $lower cy] + [fet_value $lower ring_y]}] \
        [expr {$x + 0.08}] [expr {[fet_value $upper cy] - [fet_value $upper ring_y]}]
}
rect metal1 [expr {$x_i1n_vss - 0.2}] [fet_value XMI1N cy] [expr {$x_i1n_vss + 0.2}] \
    [expr {$row_a - [fet_value XMN5 ring_y]}]
set x [expr {[fet_value XMI2N cx] - [fet_value XMI2N ring_x] - 0.16}]
set y [expr {$row_a - [fet_value XMN5 ring_y] - 0.16}]
rect metal1 $x [expr {$row_b + [fet_value XMI2N ring_y]}] [expr {$x + 0.16}] [expr {$y + 0.16}]
rect metal1 [expr {[fet_value XMN5 cx] + [fet_value XMN5 ring_x]}] $y [expr {$x + 0.16}] [expr {$y + 0.16}]
set y [expr {$row_b + 0.7}]
fet_ring_via XMI2N 1 $y
vwire metal2 $x_zf_vss $y $row_a 0.3

# the mirrors' and the inverters' rings joined across their wells
foreach {left right y} [list XMP1 XMP2 [expr {$row_c - 0.6}] XMI1P XMI2P [expr {$row_d + 1.2}]] {
    rect metal1 [expr {[fet_value $left cx] + [fet_value $left ring_x]}] [expr {$y - 0.25}] \
        [expr {[fet_value $right cx] - [fet_value $right ring_x]}] [expr {$y + 0.25}]
}

# AVDD AND VBP
# Two Metal4 lines between the resistors and the pair take both from XMT to the column.
set y_avdd -2.0
set y_vbp_line -2.75
set x_avdd [expr {[fet_value XMP2 cx] + [fet_value XMP2 ring_x] + 0.3}]
set x_vbp [expr {$x_avdd + 0.8}]

fet_ring_via XMT -1 [expr {$tail_cy + 1.4}]
set x [expr {[fet_value XMT cx] - [fet_value XMT ring_x] - 0.3}]
vwire metal2 $x [expr {$tail_cy + 1.4}] $y_avdd 0.3
up4 $x $y_avdd
hwire metal4 [expr {$x - 0.3}] [expr {$x_avdd + 0.3}] $y_avdd
m3_to_m4 $x_avdd $y_avdd
vwire metal3 $x_avdd $row_c $y_avdd
fet_ring_via XMP2 1 $row_c
up3 $x_avdd $row_c

set x [fet_value XMT cx]
up3 $x [fet_gate_y XMT 1]
vwire metal3 $x [fet_gate_y XMT 1] $y_vbp_line
m3_to_m4 $x $y_vbp_line
hwire metal4 [expr {$x - 0.3}] [expr {$x_vbp + 0.3}] $y_vbp_line
m3_to_m4 $x_vbp $y_vbp_line
vwire metal3 $x_vbp $y_vbp $y_vbp_line
hwire metal2 [fet_value XMB2 cx] [expr {$x_vbp + 0.15}] $y_vbp 0.3
pad_up3 $x_vbp $y_vbp

# VRES
set x_vres [expr {$x_vss + 0.9}]
rect metal2 [expr {[res_x 31] - 0.3}] -0.3 [expr {[res_x 31] + 0.3}] 0.3
up4 [res_x 31] 0.0
hwire metal4 [expr {[res_x 31] - 0.3}] [expr {$x_vres + 0.3}] 0.0
m3_to_m4 $x_vres 0.0
vwire metal3 $x_vres $y_vres 0.0
hwire metal2 [expr {$x_vres - 0.3}] [fet_strip XMS 0] $y_vres 0.6
up3 $x_vres $y_vres

# CLAMP AND DVDD
set x_clamp 58.5
set x_dvdd [expr {[fet_value XMI2P cx] + [fet_value XMI2P ring_x] + 0.3}]
fet_strip_via XMI2N 1 $row_b 0.3
fet_strip_via XMI2P 1 $row_d
hwire metal2 [fet_strip XMI2N 1] [expr {$x_clamp + 0.15}] $row_b 0.3
hwire metal2 [fet_strip XMI2P 1] [expr {$x_clamp + 0.15}] $row_d 0.3
vwire metal2 $x_clamp $row_d $row_b 0.3
fet_ring_via XMI2P 1 [expr {$row_d + 1.0}]

# sink terminals
set x_sink_pins [expr {$x_stack - 0.8}]
foreach y [list $y_inp $y_inn] {
    hwire metal2 [fet_strip XMS 1] [expr {$x_sink_pins + 0.15}] $y 0.3
}
hwire metal2 [fet_strip XMS 2] [expr {$x_sink_pins + 0.15}] [fet_gate_y XMS 1] 0.29

# pd from XMZF's gate down the right edge to XMZC's gate
set x_pd [expr {$x_stack + 0.9}]
set y_pd_top [fet_gate_y XMZF 1]
set y_pd_bottom [fet_gate_y XMZC 1]
up4 [fet_value XMZF cx] $y_pd_top
m3_to_m4 $x_pd $y_pd_top
vwire metal3 $x_pd $y_pd_bottom $y_pd_top
m3_to_m4 $x_pd $y_pd_bottom
up4 [fet_value XMZC cx] $y_pd_bottom
hwire metal4 [expr {[fet_value XMZC cx] - 0.3}] [expr {$x_pd + 0.3}] $y_pd_bottom

# PORTS
# The receiver side (outp, outn, vctl, vss) leaves at the bottom edge, the bias, sink and
# logic nets at the right edge, each on its own Metal3 or Metal4 stub.
set right [expr {$x_pd + 0.5}]
set x_outp 1.0
set x_outn 1.8
m3_to_m4 $x_outp $y_outp
hwire metal4 [expr {$x_outp - 0.3}] [fet_value XM1A cx] $y_outp
vwire metal3 $x_outp $bottom $y_outp
up4 [fet_value XM2A cx] $y_outn
hwire metal4 [expr {$x_outn - 0.3}] [fet_value XM2A cx] $y_outn
m3_to_m4 $x_outn $y_outn
vwire metal3 $x_outn $bottom $y_outn

foreach y [list [fet_gate_y XMS 1] $y_inp $y_inn] {
    up4 $x_sink_pins $y
}
m3_to_m4 $x_vres $y_vres
up4 $x_clamp 0.6
m3_to_m4 $x_vbp $y_vbp
m3_to_m4 $x_avdd $row_c
up4 $x_dvdd [expr {$row_d + 1.0}]
foreach {net y x} [list \
    vsink [fet_gate_y XMS 1] $x_sink_pins \
    inp $y_inp $x_sink_pins \
    inn $y_inn $x_sink_pins \
    vres $y_vres $x_vres \
    clamp 0.6 $x_clamp \
    vbp $y_vbp $x_vbp \
    pd $y_pd_top [fet_value XMZF cx] \
    avdd $row_c $x_avdd \
    dvdd [expr {$row_d + 1.0}] $x_dvdd] {
    hwire metal4 [expr {$x - 0.3}] $right $y
    set port_y($net) $y
}

set index 1
foreach net {outp outn vctl vsink inp inn vres clamp vbp pd avdd dvdd vss} {
    switch $net {
        outp { port_label $net metal3 [expr {$x_outp - 0.2}] $bottom [expr {$x_outp + 0.2}] [expr {$bottom + 0.6}] $index }
        outn { port_label $net metal3 [expr {$x_outn - 0.2}] $bottom [expr {$x_outn + 0.2}] [expr {$bottom + 0.6}] $index }
        vctl { port_label $net metal3 [expr {$x_vctl_pad - 0.2}] $bottom [expr {$x_vctl_pad + 0.2}] [expr {$bottom + 0.6}] $index }
        vss { port_label $net metal4 [expr {$x_vss - 0.6}] $bottom $x_vss [expr {$bottom + 0.6}] $index }
        default {
            port_label $net metal4 [expr {$right - 0.6}] [expr {$port_y($net) - 0.2}] $right [expr {$port_y($net) + 0.2}] $index
        }
    }
    incr index
}

select top cell
gds write servo.gds
quit -noprompt
