# SIZES
set unit_params [list w 1.0 l 10.0 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set switch_params [list w 4.0 l 0.45 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 grc 0]
set end_switch_params [list w 4.0 l 0.45 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set zero_params [list w 1.0 l 0.5 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set feed_params [list w 1.92 l 2.0 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set res_w 0.5
set res_l 15.4          ;# five segments make XRf, 77 um
set res_pitch 1.5
set cap_side 52.0

cellname rename (UNNAMED) offload
load offload

source [file join [file dirname [info script]] draw.tcl]

# FLOOR PLAN
# One row of columns, each a turned unit over its switch. Unit rings share their sides.
set pitch 2.18
set x0 1.6
set y_switch 4.5
set y_unit 13.5
set y_avdd 0.9
set y_g0 [expr {$y_unit - 2.5}]
set y_g [expr {$y_unit + 2.5}]
set y_a [expr {$y_unit + 6.6}]
set y_b [expr {$y_unit + 7.8}]
set y_top [expr {$y_b + 1.5}]

# Dummy, inp and inn units alternating, the four reference copies, the same again with
# inp and inn exchanged, dummy. Mirrored about its centre the row swaps inp and inn.
set columns {E}
for {set i 1} {$i <= 15} {incr i} { lappend columns [expr {$i % 2 ? "u" : "d"}] }
lappend columns r r r r
for {set i 20} {$i <= 34} {incr i} { lappend columns [expr {$i % 2 ? "u" : "d"}] }
lappend columns E
set centre [expr {$x0 + 17.5 * $pitch}]

proc column_x {i} {
    global x0 pitch
    return [expr {$x0 + $i * $pitch}]
}

# COLUMN PARTS
# A turned unit has its drain strip 5.19 above its centre and its source strip as far
# below, Metal2 gate bars 0.72 either side and its ring 1.09 either side. A switch has
# its strips 0.415 either side and its gate pads 2.22 above and below.
proc drain_up {x y_line} {
    global y_unit
    set y [expr {$y_unit + 5.19}]
    via via1 $x $y 0.6 0.2 0.03
    vwire metal2 $x $y $y_line 0.3
    via via2 $x $y_line 0.2 0.2 0.1
}

proc gate_taps {x y} {
    foreach side {-1 1} {
        via via2 [expr {$x + $side * 0.72}] $y 0.2 0.2 0.05
    }
}

# The unit's source drops to the switch's west strip round the switch's upper gate pad.
proc source_link {x} {
    global y_switch y_unit
    set y_strip [expr {$y_unit - 5.19}]
    set y_jog [snap [expr {($y_switch + 2.365 + $y_strip) / 2.0}]]
    set x_drop [expr {$x - 0.85}]
    via via1 $x $y_strip 0.6 0.2 0.03
    vwire metal2 $x [expr {$y_jog - 0.15}] $y_strip 0.3
    hwire metal2 [expr {$x_drop - 0.15}] [expr {$x + 0.15}] $y_jog 0.3
    vwire metal2 $x_drop [expr {$y_switch - 0.15}] [expr {$y_jog + 0.15}] 0.3
    hwire metal2 [expr {$x_drop - 0.15}] [expr {$x - 0.285}] $y_switch 0.66
    via via1 [expr {$x - 0.415}] $y_switch 0.2 0.6 0.03
}

proc switch_tie {x side} {
    global y_switch
    rect metal1 [expr {$x + $side * 0.285}] [expr {$y_switch - 1.86}] \
        [expr {$x + $side * 0.93}] [expr {$y_switch + 1.86}]
}

proc switch_gate_tie {x} {
    global y_switch
    rect metal1 [expr {$x - 0.2}] [expr {$y_switch - 2.6}] [expr {$x + 0.2}] [expr {$y_switch - 2.2}]
}

proc switch_gate_stub {x y} {
    global y_switch
    vwire metal2 $x $y [expr {$y_switch - 2.22}] 0.3
}

# COLUMNS
set count(u) 0
set count(d) 0
set count(r) 0
set y_drain [expr {$y_unit + 5.19}]
set i 0
foreach kind $columns {
    set x [column_x $i]
    set half [expr {$i < 18 ? "left" : "right"}]
    switch $kind {
        u {
            set k [incr count(u)]
            place_turned sg13_hv_nmos XMu$k $x $y_unit $unit_params
            place sg13_hv_nmos XMs$k $x $y_switch $switch_params
            set track [expr {$half eq "left" ? $y_a : $y_b}]
            drain_up $x $track
            lappend track_x(inp,$half) $x
            gate_taps $x $y_g
            switch_gate_stub $x 0.0
            set t_x($k) $x
        }
        d {
            set k [incr count(d)]
            place_turned sg13_hv_nmos XMd$k $x $y_unit $unit_params
            place sg13_hv_nmos XMds$k $x $y_switch $switch_params
            set track [expr {$half eq "left" ? $y_b : $y_a}]
            drain_up $x $track
            lappend track_x(inn,$half) $x
            gate_taps $x $y_g
            switch_gate_tie $x
        }
        r {
            set k [incr count(r)]
            place_turned sg13_hv_nmos XMr$k $x $y_unit $unit_params
            place sg13_hv_nmos XMrs$k $x $y_switch $switch_params
            via via1 $x $y_drain 0.6 0.2 0.03
            rect metal2 [expr {$x - 0.865}] [expr {$y_drain - 0.4}] [expr {$x + 0.865}] [expr {$y_drain + 0.15}]
            gate_taps $x $y_g0
            switch_gate_stub $x $y_avdd
            via via2 $x $y_avdd 0.2 0.2 0.1
        }
        E {
            set side [expr {$half eq "left" ? "L" : "R"}]
            place_turned sg13_hv_nmos XMDUM$side $x $y_unit $unit_params
            place sg13_hv_nmos XMSDUM$side $x $y_switch [expr {$side eq "L" ? $switch_params : $end_switch_params}]
            foreach s {-1 1} {
                rect metal1 [expr {$x - 0.3}] [expr {$y_unit + $s * 5.1}] [expr {$x + 0.3}] [expr {$y_unit + $s * 5.7}]
            }
            rect metal1 [expr {$x + 0.62}] [expr {$y_unit + 5.0}] [expr {$x + 0.82}] [expr {$y_unit + 5.7}]
            switch_tie $x -1
            switch_gate_tie $x
        }
    }
    if {$kind ne "E"} {
        source_link $x
    }
    switch_tie $x 1

    # Switch rings at the unit pitch leave a 0.03 um slit, which is filled, and their
    # contacts would be 0.17 um apart (Cnt.b), so only the west sides have them. The switch
    # rings meet the unit rings across each column boundary.
    if {$i < [llength $columns] - 1} {
        rect hvpsubdiff [expr {$x + 1.075}] [expr {$y_switch - 2.74}] [expr {$x + $pitch - 1.075}] [expr {$y_switch + 2.74}]
        rect metal1 [expr {$x + 1.005}] [expr {$y_switch - 2.67}] [expr {$x + $pitch - 1.005}] [expr {$y_switch + 2.67}]
        rect metal1 [expr {$x + 0.89}] [expr {$y_switch + 2.5}] [expr {$x + 1.29}] [expr {$y_unit - 5.7}]
    }
    incr i
}

# DRAIN LINES
# inp runs on the lower line west of the centre and on the upper one east of it, inn the
# other way round, so each sees what the other sees. They cross over the reference copies,
# inp on Metal4.
set inp_west [tcl::mathfunc::min {*}$track_x(inp,left)]
set inp_east [tcl::mathfunc::max {*}$track_x(inp,right)]
set inn_west [tcl::mathfunc::min {*}$track_x(inn,left)]
set inn_east [tcl::mathfunc::max {*}$track_x(inn,right)]
hwire metal3 [expr {$inp_west - 0.2}] [expr {$centre - 1.0}] $y_a
hwire metal3 [expr {$centre + 1.0}] [expr {$inp_east + 0.2}] $y_b
hwire metal3 [expr {$inn_west - 0.2}] [expr {$centre + 0.4}] $y_b
hwire metal3 $centre [expr {$inn_east + 0.2}] $y_a

via via3 [expr {$centre - 1.0}] $y_a 0.4 0.4
vwire metal4 [expr {$centre - 1.0}] $y_a $y_b 0.6
hwire metal4 [expr {$centre - 1.3}] [expr {$centre + 1.3}] $y_b 0.6
via via3 [expr {$centre + 1.0}] $y_b 0.4 0.4
vwire metal3 [expr {$centre + 0.2}] [expr {$y_a - 0.2}] [expr {$y_b + 0.2}]

# both leave north on Metal4, 3 um either side of the centre
foreach net {inn inp} side {-1 1} {
    set x [expr {$centre + $side * 3.0}]
    via via3 $x $y_b 0.4 0.4
    vwire metal4 $x $y_b $y_top
    set port_x($net) $x
}

# EAST DEVICES
# XMZ 1.8 um from the row's ring for the thick-oxide space, then XMfeed in its own well.
set x_east [expr {[column_x 35] + 1.24}]
set x_zero [expr {$x_east + 2.9}]
set x_feed [expr {$x_zero + 5.1}]

place sg13_hv_nmos XMZ $x_zero $y_switch $zero_params
via via1 [expr {$x_zero - 0.44}] $y_switch 0.2 0.3 0.03
hwire metal2 [expr {$x_zero - 1.45}] [expr {$x_zero - 0.44}] $y_switch 0.3
vwire metal2 [expr {$x_zero - 1.3}] [expr {$y_switch - 0.15}] $y_g0 0.3
via via2 [expr {$x_zero - 1.3}] $y_g0 0.2 0.2 0.1
rect metal1 [expr {$x_zero + 0.31}] [expr {$y_switch - 0.36}] [expr {$x_zero + 0.95}] [expr {$y_switch + 0.36}]
vwire metal2 $x_zero 0.0 [expr {$y_switch - 0.72}] 0.3

place sg13_hv_pmos XMfeed $x_feed $y_switch $feed_params
rect nwell [expr {$x_feed - 2.47}] [expr {$y_switch - 2.32}] [expr {$x_feed + 2.47}] [expr {$y_switch + 2.32}]
via via1 [expr {$x_feed - 1.19}] $y_switch 0.2 0.6 0.03
hwire metal2 [expr {$x_feed - 2.35}] [expr {$x_feed - 1.19}] $y_switch 0.3
vwire metal2 [expr {$x_feed - 2.2}] [expr {$y_switch - 0.15}] $y_g0 0.3
via via2 [expr {$x_feed - 2.2}] $y_g0 0.2 0.2 0.1
rect metal1 [expr {$x_feed + 1.06}] [expr {$y_switch - 0.85}] [expr {$x_feed + 1.7}] [expr {$y_switch + 0.85}]
vwire metal2 $x_feed 0.0 [expr {$y_switch - 1.18}] 0.3

# avdd from the ring's east side down to the reference switches' gate line
set x_avdd [expr {$x_feed + 2.08}]
rect metal1 [expr {$x_feed + 1.78}] [expr {$y_switch - 0.25}] [expr {$x_feed + 2.28}] [expr {$y_switch + 0.25}]
via via1 $x_avdd $y_switch 0.2 0.3 0.05
vwire metal2 $x_avdd 0.0 $y_switch 0.3
via via2 $x_avdd $y_avdd 0.2 0.2 0.1
hwire metal3 [expr {[column_x 16] - 0.3}] [expr {$x_avdd + 0.3}] $y_avdd 0.5

# GATE LINE FILTER
# XRf as a serpentine of five segments from g0 at the south-west head to g at the
# north-east one. Every head gets a 0.4 um Metal2 square for the Metal2 area.
set x_res [expr {$x_feed + 4.9}]
set res_south 2.0
set res_north [expr {$res_south + $res_l + 0.48}]
set res_cy [expr {$res_south + $res_l / 2 + 0.24}]
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$x_res + $k * $res_pitch}]
    place rhigh XRf[string index ABCDE $k] $x $res_cy [list w $res_w l $res_l bar 0 guard 0]
    foreach y [list $res_south $res_north] {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    if {$k < 4} {
        set y [expr {$k % 2 ? $res_south : $res_north}]
        hwire metal2 [expr {$x - 0.2}] [expr {$x + $res_pitch + 0.2}] $y
    }
}
set x_res_end [expr {$x_res + 4 * $res_pitch}]

hwire metal3 [expr {[column_x 16] - 1.0}] [expr {$x_res + 0.2}] $y_g0
via via2 $x_res $res_south 0.2 0.2 0.1
vwire metal3 $x_res [expr {$res_south - 0.2}] [expr {$y_g0 + 0.2}]
via via2 $x_res_end $res_north 0.2 0.2 0.1
vwire metal3 $x_res_end [expr {$y_g - 0.2}] [expr {$res_north + 0.2}]

# XCf with both plates' tabs to the west, the top plate's on TopMetal1 at the g line.
# The generator stops at 30 um a side, so its limit is the side drawn.
set cap_west [expr {$x_res_end + 3.5}]
set cap_half [expr {$cap_side / 2 + 0.6}]
place cap_cmim XCf [expr {$cap_west + $cap_half}] $cap_half \
    [list w $cap_side l $cap_side wmax $cap_side lmax $cap_side]

rect metal6 [expr {$cap_west - 1.7}] [expr {$y_g - 0.82}] [expr {$cap_west + 3.0}] [expr {$y_g + 0.82}]
rect metal5 [expr {$cap_west - 2.3}] [expr {$y_g - 0.82}] [expr {$cap_west - 0.5}] [expr {$y_g + 0.82}]
via via5 [expr {$cap_west - 0.95}] $y_g 0.62 0.62 0.0
via via4 [expr {$cap_west - 1.85}] $y_g 0.4 0.4
via via3 [expr {$cap_west - 1.85}] $y_g 0.4 0.4
hwire metal3 [expr {[column_x 1] - 1.0}] [expr {$cap_west - 1.55}] $y_g

set y_plate [expr {$y_switch - 0.9}]
rect metal5 [expr {$cap_west - 2.3}] [expr {$y_plate - 0.9}] $cap_west [expr {$y_plate + 0.9}]
via via4 [expr {$cap_west - 1.85}] $y_plate 0.4 0.4

# VSS
# The row's ring, XMZ's ring and the bottom plate meet beside XMZ.
rect metal1 [expr {[column_x 35] + 0.9}] [expr {$y_plate - 0.25}] [expr {$x_zero - 0.9}] [expr {$y_plate + 0.25}]
set x_vss [expr {$x_east + 0.6}]
via via1 $x_vss $y_plate 0.2 0.2 0.1
via via2 $x_vss $y_plate 0.2 0.2 0.1
via via3 $x_vss $y_plate 0.4 0.4 0.1
vwire metal2 $x_vss 0.0 $y_plate 0.3
hwire metal4 [expr {$x_vss - 0.3}] [expr {$cap_west - 1.55}] $y_plate 0.6

# PORTS
set index 1
foreach net {inp inn} {
    set x $port_x($net)
    port_label $net metal4 [expr {$x - 0.2}] [expr {$y_top - 0.6}] [expr {$x + 0.2}] $y_top $index
    incr index
}
for {set k 1} {$k <= 15} {incr k} {
    set x $t_x($k)
    port_label t$k metal2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6 $index
    incr index
}
foreach net {vbp pd avdd vss} x [list $x_feed $x_zero $x_avdd $x_vss] {
    port_label $net metal2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6 $index
    incr index
}

select top cell
gds write offload.gds
quit -noprompt
