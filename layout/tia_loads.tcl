cellname rename (UNNAMED) tia_loads
load tia_loads

source [file join [file dirname [info script]] draw.tcl]

# UNITS
# A unit is one kit device with its own guard ring, whose centre line is a box
# nf * (l + 0.38) + 1.02 wide and w + 1.18 high (from the generator). Strips sit 0.51 and
# gate pads 0.37 inside it. Units of equal height share ring sides. Units of unequal
# height keep 0.6 between rings, and 1.8 in the nMOS rows for the thick-oxide space.
proc unit {device name x0 yc w l nf {extra {}}} {
    global unit_geometry
    set width [expr {$nf * ($l + 0.38) + 1.02}]
    set height [expr {$w + 1.18}]
    place $device $name [expr {$x0 + $width / 2.0}] $yc \
        [list w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0 {*}$extra]
    set unit_geometry($name) [dict create x0 $x0 yc $yc width $width height $height l $l nf $nf]
    return [expr {$x0 + $width}]
}

proc unit_get {name key} {
    global unit_geometry
    return [dict get $unit_geometry($name) $key]
}

proc strip_x {name k} {
    return [expr {[unit_get $name x0] + 0.51 + $k * ([unit_get $name l] + 0.38)}]
}

proc pad_y {name side} {
    return [expr {[unit_get $name yc] + $side * ([unit_get $name height] / 2.0 - 0.37)}]
}

proc ring_y {name side} {
    return [expr {[unit_get $name yc] + $side * [unit_get $name height] / 2.0}]
}

proc centre_x {name} {
    return [expr {[unit_get $name x0] + [unit_get $name width] / 2.0}]
}

# A dummy is one finger without gate vias, under one Metal1 sheet that ties it to its ring.
proc dummy {device name x0 yc w l} {
    set x1 [unit $device $name $x0 $yc $w $l 1 {viagate 0}]
    rect metal1 $x0 [ring_y $name -1] $x1 [ring_y $name 1]
    return $x1
}

# end strip to its ring
proc tie_strip {name k} {
    set half [expr {[unit_get $name height] / 2.0 - 0.66}]
    set yc [unit_get $name yc]
    set x [strip_x $name $k]
    if {$k == 0} {
        rect metal1 [unit_get $name x0] [expr {$yc - $half}] [expr {$x + 0.13}] [expr {$yc + $half}]
    } else {
        set xr [expr {[unit_get $name x0] + [unit_get $name width]}]
        rect metal1 [expr {$x - 0.13}] [expr {$yc - $half}] $xr [expr {$yc + $half}]
    }
}

proc strip_via {x y height} {
    via via1 $x $y 0.2 $height 0.03
}

proc ring_via {x y height} {
    rect metal1 [expr {$x - 0.175}] [expr {$y - $height / 2.0 - 0.1}] [expr {$x + 0.175}] [expr {$y + $height / 2.0 + 0.1}]
    via via1 $x $y 0.2 $height 0.0
}

proc via2_pad {x y} {
    via via2 $x $y 0.2 0.2 0.1
}

proc m2_h {x1 x2 y width} {
    rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc m2_v {x y1 y2 width} {
    rect metal2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc m3_v {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# drain strip to a Metal3 line
proc drain_to_line {name k x_line} {
    set y [unit_get $name yc]
    set x [strip_x $name $k]
    strip_via $x $y 1.0
    m2_h [expr {min($x, $x_line) - 0.13}] [expr {max($x, $x_line) + 0.13}] $y 0.3
    via2_pad $x_line $y
}

# The gate stub sits on one finger's pad, because a stub between two pads leaves a notch
# narrower than the Metal2 space.
proc gate_x {name} {
    set finger [expr {[unit_get $name nf] / 2}]
    if {[unit_get $name nf] == 1} {
        return [centre_x $name]
    }
    return [expr {[unit_get $name x0] + 0.51 + ($finger + 0.5) * ([unit_get $name l] + 0.38)}]
}

proc gate_stub {name side y_line} {
    set x [gate_x $name]
    set width [expr {min(0.4, [unit_get $name l] - 0.22)}]
    set y [pad_y $name $side]
    m2_v $x [expr {min($y, $y_line)}] [expr {max($y, $y_line)}] $width
}

# FLOOR PLAN
# Row centres and lines from the bottom, with every port on Metal4 at the east edge
set line_width 0.6
set east_edge 49.4
set y_pd 0.6
set y_n4 4.89
set y_d1n 8.98
set y_d1p 10.18
set grid_bottom 11.18
set y_gfixd 20.5
set y_vbpc_low 21.7
set y_p2 27.565
set y_vbp 33.43
set y_p1 42.42
set y_vbpc_top 51.41
set x_vbpc_spine -1.2

# TAIL ARRAY
# XMT XMTC XMTC XMT between dummies, each unit five fingers of 15 um, so that the two
# devices split into equal halves and share one ring height.
set x [dummy sg13_hv_pmos XMTDL 0 $y_p1 15 2]
set x [unit sg13_hv_pmos XMT1 $x $y_p1 15 2 5]
set x [unit sg13_hv_pmos XMTC1 $x $y_p1 15 0.5 5]
set x [unit sg13_hv_pmos XMTC2 $x $y_p1 15 0.5 5]
set x [unit sg13_hv_pmos XMT2 $x $y_p1 15 2 5]
set tail_x1 [dummy sg13_hv_pmos XMTDR $x $y_p1 15 2]

set tail_strap(tail) [expr {$y_p1 + 4.0}]
set tail_strap(tailc) $y_p1
set tail_strap(avdd) [expr {$y_p1 - 4.0}]
set tail_strips {
    XMT1 {avdd tailc avdd tailc avdd tailc}
    XMTC1 {tailc tail tailc tail tailc tail}
    XMTC2 {tail tailc tail tailc tail tailc}
    XMT2 {tailc avdd tailc avdd tailc avdd}
}
foreach {name nets} $tail_strips {
    set k 0
    foreach net $nets {
        if {$net eq "avdd" && ($k == 0 || $k == 5)} {
            tie_strip $name $k
        } else {
            strip_via [strip_x $name $k] $tail_strap($net) 1.0
        }
        incr k
    }
}
gate_stub XMT1 -1 $y_vbp
gate_stub XMT2 -1 $y_vbp
gate_stub XMTC1 1 $y_vbpc_top
gate_stub XMTC2 1 $y_vbpc_top

m2_h [strip_x XMTC1 1] $east_edge $tail_strap(tail) 1.2
m2_h [strip_x XMT1 1] [strip_x XMT2 4] $tail_strap(tailc) 1.2
m2_h -0.2 $east_edge $tail_strap(avdd) 1.2
ring_via 0 $tail_strap(avdd) 1.0
ring_via $tail_x1 $tail_strap(avdd) 1.0

# SECOND-STAGE LOADS AND REFERENCE
# XMR and XMRC share a ring at the west end. XM6P and XM6N are one eight-finger device
# whose drain strips run c6p c6n c6n c6p, and the cascodes are units of two fingers
# placed XM6PC XM6NC XM6NC XM6PC.
set x [unit sg13_hv_pmos XMR 0 $y_p2 5 2 1]
set x [unit sg13_hv_pmos XMRC $x $y_p2 5 0.5 1]
set x [dummy sg13_hv_pmos XM6DL [expr {$x + 0.6}] $y_p2 8.75 2]
set x [unit sg13_hv_pmos XM6 $x $y_p2 8.75 2 8]
set x [dummy sg13_hv_pmos XM6DR $x $y_p2 8.75 2]
set x [dummy sg13_hv_pmos XM6CDL $x $y_p2 8.75 0.5]
set x [unit sg13_hv_pmos XM6PCA $x $y_p2 8.75 0.5 2]
set x [unit sg13_hv_pmos XM6NCA $x $y_p2 8.75 0.5 2]
set x [unit sg13_hv_pmos XM6NCB $x $y_p2 8.75 0.5 2]
set x [unit sg13_hv_pmos XM6PCB $x $y_p2 8.75 0.5 2]
set p2_x1 [dummy sg13_hv_pmos XM6CDR $x $y_p2 8.75 0.5]

set stage_strap(outp) [expr {$y_p2 + 3.2}]
set stage_strap(c6p) [expr {$y_p2 + 1.6}]
set stage_strap(avdd) $y_p2
set stage_strap(c6n) [expr {$y_p2 - 1.6}]
set stage_strap(outn) [expr {$y_p2 - 3.2}]

# reference
set y_gfix [expr {$y_p2 + 1.6}]
set y_gfixd_jog [expr {$y_p2 - 1.6}]
tie_strip XMR 0
strip_via [strip_x XMR 1] $y_gfix 0.6
strip_via [strip_x XMRC 0] $y_gfix 0.6
m2_h [expr {[strip_x XMR 1] - 0.13}] [expr {[strip_x XMRC 0] + 0.13}] $y_gfix 0.4
set x_gfixd_drop [strip_x XMRC 1]
strip_via $x_gfixd_drop $y_gfixd_jog 0.6
via2_pad $x_gfixd_drop $y_gfixd_jog
m3_v $x_gfixd_drop [expr {$y_gfixd - 0.2}] [expr {$y_gfixd_jog + 0.2}]
gate_stub XMR 1 $y_vbp
gate_stub XMRC -1 $y_vbpc_low

# XM6P and XM6N
set k 0
foreach net {avdd c6p avdd c6n avdd c6n avdd c6p avdd} {
    if {$k == 0 || $k == 8} {
        tie_strip XM6 $k
    } else {
        strip_via [strip_x XM6 $k] $stage_strap($net) 0.6
    }
    incr k
}
gate_stub XM6 1 $y_vbp

# cascodes
foreach {name source drain} {XM6PCA c6p outp XM6NCA c6n outn XM6NCB c6n outn XM6PCB c6p outp} {
    strip_via [strip_x $name 0] $stage_strap($source) 0.6
    strip_via [strip_x $name 2] $stage_strap($source) 0.6
    strip_via [strip_x $name 1] $stage_strap($drain) 0.6
    gate_stub $name -1 $y_vbpc_low
}

m2_h [strip_x XM6PCA 1] $east_edge $stage_strap(outp) 0.8
m2_h [strip_x XM6 1] [strip_x XM6PCB 2] $stage_strap(c6p) 0.8
m2_h -0.2 [strip_x XM6 6] $stage_strap(avdd) 0.8
m2_h [strip_x XM6 3] [strip_x XM6NCB 2] $stage_strap(c6n) 0.8
m2_h [strip_x XM6NCA 1] $east_edge $stage_strap(outn) 0.8
ring_via 0 $stage_strap(avdd) 0.6
ring_via [unit_get XM6 x0] $stage_strap(avdd) 0.6

# One well over both pMOS rows closes the notches between the units' own wells (NW.b).
set well_x1 [expr {max($tail_x1, $p2_x1) + 0.77}]
rect nwell -0.77 [expr {[ring_y XM6 -1] - 0.77}] $well_x1 [expr {[ring_y XMT1 1] + 0.77}]

# ring bridges across the vbp line
foreach x {12.0 24.0 36.0} {
    rect metal1 [expr {$x - 0.25}] [ring_y XM6 1] [expr {$x + 0.25}] [ring_y XMT1 -1]
}

# XM3 ARRAY
# Every finger is its own unit, so that XM3P and XM3N alternate finger by finger about
# XM3R. Each column drops one Metal3 line for its outer rows and one for its middle row.
# The east half is mirrored, with its drains on the right-hand strips.
set columns 9
set grid_x0 [expr {$p2_x1 - $columns * 4.4}]
set grid_pattern {
    {D P N P N P N P D}
    {D N P N R N P N D}
    {D P N P N P N P D}
}
array set grid_net {P d1p N d1n}
array set grid_name {P XM3P N XM3N R XM3R}
foreach kind {P N} { set unit_count($kind) 0 }
set centre_column [expr {$columns / 2}]
set lines {}

for {set row 0} {$row < 3} {incr row} {
    set yc [expr {$grid_bottom + 1.39 + $row * 2.78}]
    set grid_y($row) $yc
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $grid_pattern $row $column]
        set x0 [expr {$grid_x0 + $column * 4.4}]
        if {$kind eq "D"} {
            dummy sg13_hv_nmos XM3D${row}_$column $x0 $yc 1.6 3
            continue
        }
        if {$kind eq "R"} {
            set name XM3R
        } else {
            set name $grid_name($kind)[format %02d $unit_count($kind)]
            incr unit_count($kind)
        }
        unit sg13_hv_nmos $name $x0 $yc 1.6 3 1
        set mirrored [expr {$column > $centre_column}]
        set drain [expr {$mirrored ? 1 : 0}]
        tie_strip $name [expr {1 - $drain}]
        if {$kind eq "R"} {
            # diode: drain straight up to its own gate line
            set x [strip_x $name $drain]
            strip_via $x $yc 1.0
            m2_v $x $yc [pad_y $name 1] 0.26
            continue
        }
        set outer [expr {$row != 1}]
        set offset [expr {$outer == !$mirrored ? 1.6 : 2.8}]
        set x_line [expr {$x0 + $offset}]
        drain_to_line $name $drain $x_line
        lappend lines $x_line $yc $grid_net($kind)
    }

    # gate line of the row, run west over the dummy to the gfixd drop
    set y_gate [expr {$yc + 1.02}]
    set x_gfixd_grid [expr {$grid_x0 - 0.7}]
    m2_h [expr {$x_gfixd_grid - 0.2}] [expr {$grid_x0 + ($columns - 1) * 4.4 - 0.81}] $y_gate 0.29
    via2_pad $x_gfixd_grid $y_gate
}
m3_v $x_gfixd_grid [expr {$grid_y(0) + 1.02 - 0.2}] [expr {$y_gfixd + 0.2}]
via2_pad $x_gfixd_grid $y_gfixd
via2_pad $x_gfixd_drop $y_gfixd
m2_h [expr {$x_gfixd_drop - 0.2}] [expr {$x_gfixd_grid + 0.2}] $y_gfixd $line_width

set vss_ring_x [expr {$grid_x0 + $columns * 4.4}]
ring_via $vss_ring_x $grid_y(1) 1.0
m2_h $vss_ring_x $east_edge $grid_y(1) $line_width

# XM4 AND POWER-DOWN SWITCHES
# XM4P and XM4N are two 5 um fingers each, placed P N N P half a column off the XM3
# array, so that their lines rise between the array's lines.
set x [expr {$grid_x0 + 6.6}]
set x [dummy sg13_hv_nmos XM4DL $x $y_n4 5 3]
set x [unit sg13_hv_nmos XM4PA $x $y_n4 5 3 1]
set x [unit sg13_hv_nmos XM4NA $x $y_n4 5 3 1]
set x [unit sg13_hv_nmos XM4NB $x $y_n4 5 3 1]
set x [unit sg13_hv_nmos XM4PB $x $y_n4 5 3 1]
set xm4_x1 [dummy sg13_hv_nmos XM4DR $x $y_n4 5 3]

foreach {name net drain} {XM4PA d1p 0 XM4NA d1n 0 XM4NB d1n 1 XM4PB d1p 1} {
    tie_strip $name [expr {1 - $drain}]
    set x_line [centre_x $name]
    drain_to_line $name $drain $x_line
    lappend lines $x_line $y_n4 $net
}
m2_h [expr {[unit_get XM4PA x0] + 0.81}] $east_edge [pad_y XM4PA 1] 0.29

set xmz_gap 1.8
unit sg13_hv_nmos XMZP [expr {[unit_get XM4DL x0] - $xmz_gap - 1.9}] $y_n4 0.5 0.5 1
unit sg13_hv_nmos XMZN [expr {$xm4_x1 + $xmz_gap}] $y_n4 0.5 0.5 1
foreach {name net drain} {XMZP d1p 1 XMZN d1n 0} {
    tie_strip $name [expr {1 - $drain}]
    set x [strip_x $name $drain]
    via via1 $x $y_n4 0.2 0.2 0.03
    via via2 $x $y_n4 0.2 0.2 0.03
    # Metal2 runs out over the ring for its minimum area.
    set outward [expr {$drain ? 0.55 : -0.55}]
    rect metal2 [expr {$x - 0.13 * ($drain ? 1 : -1)}] [expr {$y_n4 - 0.15}] [expr {$x + $outward}] [expr {$y_n4 + 0.15}]
    lappend lines $x $y_n4 $net
    gate_stub $name -1 $y_pd
}
rect metal1 [expr {[unit_get XMZP x0] + 1.9}] [expr {$y_n4 - 0.15}] [unit_get XM4DL x0] [expr {$y_n4 + 0.15}]
rect metal1 $xm4_x1 [expr {$y_n4 - 0.15}] [unit_get XMZN x0] [expr {$y_n4 + 0.15}]
m2_h [expr {[gate_x XMZP] - 0.2}] $east_edge $y_pd $line_width

# ring bridges across the tracks
foreach name {XM4DL XM4DR} {
    set x [centre_x $name]
    rect metal1 [expr {$x - 0.25}] [ring_y $name 1] [expr {$x + 0.25}] $grid_bottom
}

# D1 TRACKS
array set track_y [list d1p $y_d1p d1n $y_d1n]
foreach net {d1p d1n} { set track_x($net) {} }
foreach {x y net} $lines {
    set y_track $track_y($net)
    m3_v $x [expr {min($y, $y_track) - 0.2}] [expr {max($y, $y_track) + 0.2}]
    via2_pad $x $y_track
    lappend track_x($net) $x
}
# The tracks are kept narrow, because their coupling loads d1p and d1n.
foreach net {d1p d1n} {
    m2_h [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.2}] $east_edge $track_y($net) 0.4
}

# VBP AND VBPC LINES
m2_h [expr {[gate_x XMR] - 0.2}] $east_edge $y_vbp $line_width
m2_h [expr {$x_vbpc_spine - 0.2}] $east_edge $y_vbpc_top $line_width
m2_h [expr {$x_vbpc_spine - 0.2}] [expr {[gate_x XM6PCB] + 0.2}] $y_vbpc_low $line_width
foreach y [list $y_vbpc_top $y_vbpc_low] {
    via2_pad $x_vbpc_spine $y
}
m3_v $x_vbpc_spine [expr {$y_vbpc_low - 0.2}] [expr {$y_vbpc_top + 0.2}]

# PORTS
set port_y [dict create outp $stage_strap(outp) outn $stage_strap(outn) d1p $y_d1p d1n $y_d1n \
    tail $tail_strap(tail) vcmfb [pad_y XM4PA 1] vbp $y_vbp vbpc $y_vbpc_top pd $y_pd \
    avdd $tail_strap(avdd) vss $grid_y(1)]
set port_index 1
foreach net {outp outn d1p d1n tail vcmfb vbp vbpc pd avdd vss} {
    set y [dict get $port_y $net]
    set x [expr {$east_edge - 0.4}]
    stack_m2_m4 $x $y
    port_label $net metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] $east_edge [expr {$y + 0.4}] $port_index
    incr port_index
}

select top cell
gds write tia_loads.gds
quit -noprompt
