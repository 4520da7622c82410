# SIZES
set pair_params [list w 5.0 l 1.0 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]     ;# XMA, XMB in two units each
set tail_params [list w 3.75 l 2.0 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]    ;# XMTA, XMTB in two units each
set mirror_params [list w 3.0 l 3.0 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0]
set sense_l 49.13      ;# eight segments make XRSP, 393.04 um
set degen_l 49.0       ;# four segments make XRD
set res_w 0.5
set res_pitch 1.5
set sense_side 4.4
set comp_side 11.5

# Generator geometry about the unit centre: strip x, ring bar inner and outer x, ring
# bar inner y and top gate pad centre y.
array set pair_geometry {strip 0.69 ring_in 1.12 ring_out 1.28 ring_y 3.01 pad_y 2.72}
array set tail_geometry {strip 1.19 ring_in 1.62 ring_out 1.78 ring_y 2.385 pad_y 2.095}
array set mirror_geometry {strip 1.69 ring_in 2.12 ring_out 2.28 ring_y 2.01 pad_y 1.72}

set track_pitch 1.2
set track_width 0.6
set riser_pitch 1.2

cellname rename (UNNAMED) cmfb
load cmfb

source [file join [file dirname [info script]] draw.tcl]

# CHANNEL
# Metal3 tracks along the south edge, one a net. Every port is the west end of its track.
set channel_nets {vss avdd vbp vocm vcmfb sb sa cm outn outp}
set k 0
foreach net $channel_nets {
    set track_y($net) [expr {0.7 + $k * $track_pitch}]
    incr k
}

proc drop_m4 {x y net {width 0.6}} {
    global track_y track_x
    set half [expr {$width / 2}]
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $track_y($net)
    via via3 $x $track_y($net) 0.4 0.4 [expr {max($half - 0.2, 0.1)}]
    lappend track_x($net) $x
}

# RISERS
# Row straps and gate buses end on Metal4 risers west of the rows, one column a net.
set riser_nets {vss avdd vbp sa sb vcmfb ref cm vocm}
set k 0
foreach net $riser_nets {
    set riser_x($net) [expr {1.0 + $k * $riser_pitch}]
    incr k
}

proc riser_m2 {net y} {
    global riser_x riser_y
    stack_m2_m4 $riser_x($net) $y
    lappend riser_y($net) $y
}

proc riser_m3 {net y} {
    global riser_x riser_y
    via via3 $riser_x($net) $y 0.4 0.4 0.2
    lappend riser_y($net) $y
}

# FET UNITS
# Every unit has its own guard ring, tied to its source strip. A dummy ties its strips
# and gate to the ring. Straps are Metal2 across the row.
proc ring_bridge {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc fet_unit {device name cx cy parameters geometry_name drain_y source_y via_height} {
    upvar #0 $geometry_name geometry
    place $device $name $cx $cy $parameters
    via via1 [expr {$cx - $geometry(strip)}] $drain_y 0.2 $via_height 0.03
    via via1 [expr {$cx + $geometry(strip)}] $source_y 0.2 $via_height 0.03
    ring_bridge [expr {$cx + $geometry(strip) - 0.13}] [expr {$cx + $geometry(ring_out)}] $source_y
}

proc fet_dummy {device name cx cy parameters geometry_name tie_y} {
    upvar #0 $geometry_name geometry
    place $device $name $cx $cy $parameters
    ring_bridge [expr {$cx - $geometry(ring_out)}] [expr {$cx - $geometry(strip) + 0.13}] $tie_y
    ring_bridge [expr {$cx + $geometry(strip) - 0.13}] [expr {$cx + $geometry(ring_out)}] $tie_y
    rect metal1 [expr {$cx - 0.2}] [expr {$cy + $geometry(pad_y)}] \
        [expr {$cx + 0.2}] [expr {$cy + $geometry(ring_y) + 0.1}]
}

proc ring_link {geometry_name x1 x2 y} {
    upvar #0 $geometry_name geometry
    ring_bridge [expr {$x1 + $geometry(ring_in)}] [expr {$x2 - $geometry(ring_in)}] $y
}

proc strap {net y x_east height} {
    global riser_x
    set half [expr {$height / 2}]
    rect metal2 [expr {$riser_x($net) - 0.4}] [expr {$y - $half}] [expr {$x_east + 0.3}] [expr {$y + $half}]
    riser_m2 $net $y
}

# A gate pad's Metal2 taken north or south to a Metal3 bus, with its via2.
proc gate_drop {cx pad_y bus_y} {
    rect metal2 [expr {$cx - 0.3}] $pad_y [expr {$cx + 0.3}] $bus_y
    via via2 $cx $bus_y 0.4 0.4
}

proc bus {net y x_east} {
    global riser_x
    rect metal3 [expr {$riser_x($net) - 0.4}] [expr {$y - 0.3}] [expr {$x_east + 0.4}] [expr {$y + 0.3}]
    riser_m3 $net $y
}

# ROW PLACES
set column_x 24.72
set cap_edge 14.6
set mirror_y 30.6
set pair_y 39.2
set tail_y 48.4

# MIRROR
# Dummy, XMDA, XMDB, dummy. Both gates drop onto the ref strap.
set mirror_pitch 5.1
set mirror_x {}
foreach k {-1.5 -0.5 0.5 1.5} { lappend mirror_x [expr {$column_x + $k * $mirror_pitch}] }
set y_ref [expr {$mirror_y + 0.9}]
set y_out [expr {$mirror_y}]
set y_vss [expr {$mirror_y - 0.9}]
fet_dummy sg13_hv_nmos XMDDUML [lindex $mirror_x 0] $mirror_y $mirror_params mirror_geometry $y_vss
fet_unit sg13_hv_nmos XMDA [lindex $mirror_x 1] $mirror_y $mirror_params mirror_geometry $y_ref $y_vss 0.34
fet_unit sg13_hv_nmos XMDB [lindex $mirror_x 2] $mirror_y $mirror_params mirror_geometry $y_out $y_vss 0.34
fet_dummy sg13_hv_nmos XMDDUMR [lindex $mirror_x 3] $mirror_y $mirror_params mirror_geometry $y_vss
foreach cx [lrange $mirror_x 1 2] {
    rect metal2 [expr {$cx - 0.3}] $y_ref [expr {$cx + 0.3}] [expr {$mirror_y + $mirror_geometry(pad_y)}]
}
foreach x1 [lrange $mirror_x 0 end-1] x2 [lrange $mirror_x 1 end] {
    ring_link mirror_geometry $x1 $x2 $mirror_y
}
set east [expr {[lindex $mirror_x 2] + $mirror_geometry(strip)}]
strap ref $y_ref $east 0.4
strap vcmfb $y_out $east 0.4
strap vss $y_vss $east 0.4

# INPUT PAIR
# D A | B B | A D. XMA and XMB keep their wells on their own sources, so the three wells
# are 1.8 um apart (NW.b1) and the dummies share the sa wells.
set pair_pitch 3.1
set pair_gap 5.8
set pair_span [expr {3 * $pair_pitch + 2 * $pair_gap}]
set x [expr {$column_x - $pair_span / 2}]
set pair_x [list $x]
foreach step [list $pair_pitch $pair_gap $pair_pitch $pair_gap $pair_pitch] {
    set x [expr {$x + $step}]
    lappend pair_x $x
}
lassign $pair_x x_dl x_a1 x_b1 x_b2 x_a2 x_dr
set y_ref [expr {$pair_y - 1.8}]
set y_sa [expr {$pair_y - 0.6}]
set y_sb [expr {$pair_y + 0.6}]
set y_out [expr {$pair_y + 1.8}]
set y_vocm [expr {$pair_y - 4.6}]
set y_cm [expr {$pair_y + 4.6}]
fet_dummy sg13_hv_pmos XMDUML $x_dl $pair_y $pair_params pair_geometry $y_sa
fet_unit sg13_hv_pmos XMA1 $x_a1 $pair_y $pair_params pair_geometry $y_ref $y_sa 0.4
fet_unit sg13_hv_pmos XMB1 $x_b1 $pair_y $pair_params pair_geometry $y_out $y_sb 0.4
fet_unit sg13_hv_pmos XMB2 $x_b2 $pair_y $pair_params pair_geometry $y_out $y_sb 0.4
fet_unit sg13_hv_pmos XMA2 $x_a2 $pair_y $pair_params pair_geometry $y_ref $y_sa 0.4
fet_dummy sg13_hv_pmos XMDUMR $x_dr $pair_y $pair_params pair_geometry $y_sa
ring_link pair_geometry $x_dl $x_a1 $pair_y
ring_link pair_geometry $x_b1 $x_b2 $pair_y
ring_link pair_geometry $x_a2 $x_dr $pair_y
set well_half [expr {$pair_geometry(ring_out) + 0.69}]
foreach {x1 x2} [list $x_dl $x_a1 $x_b1 $x_b2 $x_a2 $x_dr] {
    rect nwell [expr {$x1 - $well_half}] [expr {$pair_y - 3.86}] [expr {$x2 + $well_half}] [expr {$pair_y + 3.86}]
}
foreach cx [list $x_a1 $x_a2] {
    gate_drop $cx [expr {$pair_y - $pair_geometry(pad_y)}] $y_vocm
}
foreach cx [list $x_b1 $x_b2] {
    gate_drop $cx [expr {$pair_y + $pair_geometry(pad_y)}] $y_cm
}
set east [expr {$x_a2 + $pair_geometry(strip)}]
strap ref $y_ref $east 0.5
strap sa $y_sa $east 0.5
strap sb $y_sb $east 0.5
strap vcmfb $y_out $east 0.5
bus vocm $y_vocm $x_a2
bus cm $y_cm $x_b2

# TAILS
# D A B B A D in one avdd well, all gates on the vbp bus to the north.
set tail_pitch 4.1
set tail_x {}
foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} { lappend tail_x [expr {$column_x + $k * $tail_pitch}] }
set y_sa [expr {$tail_y - 1.2}]
set y_sb $tail_y
set y_avdd [expr {$tail_y + 1.2}]
set y_vbp [expr {$tail_y + 3.8}]
fet_dummy sg13_hv_pmos XMTDUML [lindex $tail_x 0] $tail_y $tail_params tail_geometry $y_avdd
fet_unit sg13_hv_pmos XMTA1 [lindex $tail_x 1] $tail_y $tail_params tail_geometry $y_sa $y_avdd 0.4
fet_unit sg13_hv_pmos XMTB1 [lindex $tail_x 2] $tail_y $tail_params tail_geometry $y_sb $y_avdd 0.4
fet_unit sg13_hv_pmos XMTB2 [lindex $tail_x 3] $tail_y $tail_params tail_geometry $y_sb $y_avdd 0.4
fet_unit sg13_hv_pmos XMTA2 [lindex $tail_x 4] $tail_y $tail_params tail_geometry $y_sa $y_avdd 0.4
fet_dummy sg13_hv_pmos XMTDUMR [lindex $tail_x 5] $tail_y $tail_params tail_geometry $y_avdd
foreach x1 [lrange $tail_x 0 end-1] x2 [lrange $tail_x 1 end] {
    ring_link tail_geometry $x1 $x2 $tail_y
}
set well_half [expr {$tail_geometry(ring_out) + 0.69}]
rect nwell [expr {[lindex $tail_x 0] - $well_half}] [expr {$tail_y - 3.235}] \
    [expr {[lindex $tail_x end] + $well_half}] [expr {$tail_y + 3.235}]
foreach cx [lrange $tail_x 1 4] {
    gate_drop $cx [expr {$tail_y + $tail_geometry(pad_y)}] $y_vbp
}
set east [expr {[lindex $tail_x 4] + $tail_geometry(strip)}]
strap sa $y_sa $east 0.5
strap sb $y_sb $east 0.5
strap avdd $y_avdd $east 0.5
bus vbp $y_vbp [lindex $tail_x 4]

# RISER COLUMNS
foreach net $riser_nets {
    set x $riser_x($net)
    set top [tcl::mathfunc::max {*}$riser_y($net)]
    if {$net eq "ref"} {
        set bottom [tcl::mathfunc::min {*}$riser_y($net)]
        rect metal4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
    } else {
        drop_m4 $x $top $net
    }
}

# CAPACITORS
# XCSP and XCSN side by side, XCC to their east, all with their plates' tabs to the south.
# The top plate leaves on a TopMetal1 tab and TopVia1 beside the bottom plate.
proc mim {name cx side top_net bottom_net} {
    global cap_edge
    set cy [expr {$cap_edge + $side / 2 + 0.6}]
    place cap_cmim $name $cx $cy [list w $side l $side wmax $side lmax $side]

    # bottom plate
    set xb [expr {$cx + 1.5}]
    rect metal5 [expr {$xb - 0.9}] $cap_edge [expr {$xb + 0.9}] [expr {$cap_edge - 2.3}]
    via via4 $xb [expr {$cap_edge - 1.85}] 0.4 0.4
    drop_m4 $xb [expr {$cap_edge - 1.85}] $bottom_net 0.5

    # top plate
    set xt [expr {$cx - 0.78}]
    rect metal6 [expr {$xt - 0.82}] $cy [expr {$xt + 0.82}] [expr {$cap_edge - 1.7}]
    rect metal5 [expr {$xt - 0.82}] [expr {$cap_edge - 0.5}] [expr {$xt + 0.82}] [expr {$cap_edge - 2.3}]
    via via5 $xt [expr {$cap_edge - 0.95}] 0.62 0.62 0.0
    via via4 $xt [expr {$cap_edge - 1.85}] 0.4 0.4
    drop_m4 $xt [expr {$cap_edge - 1.85}] $top_net 0.5
}

set sense_plate [expr {$sense_side + 1.2}]
set comp_plate [expr {$comp_side + 1.2}]
set x [expr {$column_x - 12.0}]
mim XCSP [expr {$x + $sense_plate / 2}] $sense_side outp cm
set x [expr {$x + $sense_plate + 0.9}]
mim XCSN [expr {$x + $sense_plate / 2}] $sense_side outn cm
set x [expr {$x + $sense_plate + 0.9}]
mim XCC [expr {$x + $comp_plate / 2}] $comp_side vcmfb vss

# RESISTORS
# One row of equal segments: a dummy, XRSP and XRSN alternating, a dummy, XRD, a dummy.
# Each chain runs as a serpentine from a south head and ends at a south head. XRSP
# links its heads on Metal1 and XRSN on Metal2, so the links that skip a segment cross
# freely. XRD links neighbours on Metal2.
set res_x0 40.0
set res_south 14.5
set sense_cy [expr {$res_south + $sense_l / 2 + 0.24}]
set degen_cy [expr {$res_south + $degen_l / 2 + 0.24}]

# The generator's Metal2 pad on a head is under the minimum area (M2.d) where nothing else
# lands on it, as on the Metal1 links of XRSP. Every head gets a 0.4 um square.
proc segment {name cx cy length} {
    global res_w
    place rppd $name $cx $cy [list w $res_w l $length bar 0 guard 0]
    set heads [list [expr {$cy - $length / 2 - 0.24}] [expr {$cy + $length / 2 + 0.24}]]
    foreach y $heads {
        rect metal2 [expr {$cx - 0.2}] [expr {$y - 0.2}] [expr {$cx + 0.2}] [expr {$y + 0.2}]
    }
    return $heads
}

# A link between two heads on one side, offset from the heads by reach.
proc head_link {layer x1 x2 y reach} {
    set half [expr {$layer eq "metal1" ? 0.23 : 0.2}]
    set y_link [expr {$y + $reach}]
    foreach x [list $x1 $x2] {
        rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $y_link
    }
    rect $layer [expr {$x1 - $half}] [expr {$y_link - 0.2}] [expr {$x2 + $half}] [expr {$y_link + 0.2}]
}

# Links a chain's segments north, south, north and so on, from a list of x and heads.
proc serpentine {layer heads reach} {
    set count [expr {[llength $heads] / 2}]
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lrange $heads [expr {2 * $k}] [expr {2 * $k + 2}]] x1 ends x2
        if {$k % 2 == 0} {
            head_link $layer $x1 $x2 [lindex $ends 1] $reach
        } else {
            head_link $layer $x1 $x2 [lindex $ends 0] [expr {-$reach}]
        }
    }
}

proc res_dummy {name cx cy length} {
    lassign [segment $name $cx $cy $length] south north
    rect metal2 [expr {$cx - 0.25}] $south [expr {$cx + 0.25}] $north
    drop_m2 $cx $south vss
}

res_dummy XRDUM0 $res_x0 $sense_cy $sense_l
foreach chain {P N} layer {metal1 metal2} reach {0.9 1.8} first {1 2} end_net {outp outn} {
    set heads {}
    for {set k 0} {$k < 8} {incr k} {
        set cx [expr {$res_x0 + ($first + 2 * $k) * $res_pitch}]
        lappend heads $cx [segment XRS$chain[string index ABCDEFGH $k] $cx $sense_cy $sense_l]
    }
    serpentine $layer $heads $reach
    drop_m2 [lindex $heads 0] [lindex $heads 1 0] $end_net
    drop_m2 [lindex $heads end-1] [lindex $heads end 0] cm
}
res_dummy XRDUM1 [expr {$res_x0 + 17 * $res_pitch}] $sense_cy $sense_l

set heads {}
for {set k 0} {$k < 4} {incr k} {
    set cx [expr {$res_x0 + (18 + $k) * $res_pitch}]
    lappend heads $cx [segment XRD[string index ABCD $k] $cx $degen_cy $degen_l]
}
serpentine metal2 $heads 0.9
drop_m2 [lindex $heads 0] [lindex $heads 1 0] sa
drop_m2 [lindex $heads end-1] [lindex $heads end 0] sb
res_dummy XRDUM2 [expr {$res_x0 + 22 * $res_pitch}] $sense_cy $sense_l

# TRACKS
set port_nets {outp outn vocm vcmfb vbp avdd vss}
foreach net [array names track_x] {
    if {$net in $port_nets} {
        set x1 0.0
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.5}]
    }
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.5}]
    rect metal3 $x1 [expr {$track_y($net) - $track_width / 2}] $x2 [expr {$track_y($net) + $track_width / 2}]
}

# PORTS
set index 1
foreach net $port_nets {
    set y $track_y($net)
    port_label $net metal3 0.0 [expr {$y - 0.3}] 0.6 [expr {$y + 0.3}] $index
    incr index
}

select top cell
gds write cmfb.gds
quit -noprompt
