# SIZES
set pair_w 10.0        ;# per finger, 50u over 5 fingers
set pair_l 0.5
set pair_nf 5
set dummy_nf 2
set stage_w 10.0       ;# per finger, 20u over 2 fingers
set stage_l 0.5
set stage_nf 2
set rf_w 1.0
set rf_l 21.15
set rf_pitch 2.0
set cf1_side 3.6
set cf2_side 3.6
set cap_gap 1.6        ;# between bottom plates

set track_pitch 1.4
set track_width 0.8
set finger_pitch 0.88  ;# sg13_hv at l 0.5, from the generator

cellname rename (UNNAMED) tia_core
load tia_core

source [file join [file dirname [info script]] draw.tcl]

# CHANNEL
# One Metal3 track a net, between the north and south rows of every block. The
# order keeps each half's nets apart, with tail and two vss tracks between them,
# because a track couples about 0.07 fF/um to its neighbour.
set channel_nets {inp fbn vss d1p outp tail outn d1n vss2 fbp inn}
set channel_half [expr {([llength $channel_nets] * $track_pitch + 1.2) / 2.0}]
set k 0
foreach net $channel_nets {
    set track_y($net) [expr {$channel_half - 0.6 - $track_pitch / 2.0 - $k * $track_pitch}]
    incr k
}

# The same on Metal4, with its via3.
proc drop_m4 {x y net {width 0.8}} {
    global track_y track_x
    set half [expr {$width / 2}]
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] $track_y($net)
    via via3 $x $track_y($net) 0.4 0.4 [expr {$half - 0.2}]
    lappend track_x($net) $x
}

# FET UNIT WIRING
# Strips sit at the finger pitch about the unit centre, and the guard ring's inner
# Metal1 edge lies 0.43 um beyond the last strip. Straps are Metal2 across the row.
proc strip_x {cx nf k} {
    global finger_pitch
    return [expr {$cx + ($k - $nf / 2.0) * $finger_pitch}]
}

proc gate_bar {cx cy nf side} {
    global finger_pitch
    set half [expr {($nf - 1) / 2.0 * $finger_pitch + 0.14}]
    set y [expr {$cy + $side * 5.22}]
    rect metal2 [expr {$cx - $half}] [expr {$y - 0.145}] [expr {$cx + $half}] [expr {$y + 0.145}]
    return $y
}

proc strip_via {x y} {
    via via1 $x $y 0.2 1.0 0.03
}

proc ring_via {cx y nf} {
    global finger_pitch
    set last [expr {$nf / 2.0 * $finger_pitch}]
    foreach sign {-1 1} {
        set x1 [expr {$cx + $sign * ($last + 0.40)}]
        set x2 [expr {$cx + $sign * ($last + 0.75)}]
        rect metal1 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
        via via1 [expr {$cx + $sign * ($last + 0.575)}] $y 0.2 1.0 0.0
    }
}

# INPUT PAIR
# Two rows of ABBA and BAAB with a dummy at each end. The rows face the channel
# with their gates, the strap nearest the channel is tail.
set pair_params [list w $pair_w l $pair_l nf $pair_nf guard 1 conn_gates 1 viasrc 0 viadrn 0]
set dummy_params [list w $pair_w l $pair_l nf $dummy_nf guard 1 conn_gates 1 viasrc 0 viadrn 0]
set unit_width [expr {$pair_nf * $finger_pitch + 2.56}]
set dummy_width [expr {$dummy_nf * $finger_pitch + 2.56}]
set unit_half_height 6.36
set pair_x0 4.0
set pair_x1 [expr {$pair_x0 + 2 * $dummy_width + 4 * $unit_width}]
set row_y [expr {$channel_half + 0.8 + $unit_half_height}]

set rows {
    north -1 {A B B A} {d1p d1n}
    south  1 {B A A B} {d1n d1p}
}
array set pair_gate {A inp B inn}
array set pair_drain {A d1p B d1n}
set unit_count(A) 0
set unit_count(B) 0

foreach {row side pattern strap_nets} $rows {
    set cy [expr {-$side * $row_y}]
    set y_tail [expr {$cy + $side * 3.0}]
    set y_mid $cy
    set y_far [expr {$cy - $side * 3.0}]
    set strap_y([lindex $strap_nets 0]) $y_mid
    set strap_y([lindex $strap_nets 1]) $y_far
    set strap_y(tail) $y_tail

    # dummies
    foreach {name cx} [list DUM${row}L [expr {$pair_x0 + $dummy_width / 2}] \
                           DUM${row}R [expr {$pair_x1 - $dummy_width / 2}]] {
        place sg13_hv_pmos $name $cx $cy $dummy_params
        for {set k 0} {$k <= $dummy_nf} {incr k} {
            strip_via [strip_x $cx $dummy_nf $k] $y_tail
        }
        ring_via $cx $y_tail $dummy_nf
        set y_gate [gate_bar $cx $cy $dummy_nf $side]
        gate_bar $cx $cy $dummy_nf [expr {-$side}]
        rect metal2 [expr {$cx - 0.25}] $y_gate [expr {$cx + 0.25}] $y_tail
    }

    # One well over the row closes the hairline notches between the units' own wells (NW.b).
    rect nwell $pair_x0 [expr {$cy - $unit_half_height}] $pair_x1 [expr {$cy + $unit_half_height}]

    # units
    set x [expr {$pair_x0 + $dummy_width}]
    foreach kind $pattern {
        set cx [expr {$x + $unit_width / 2}]
        set letter [string index ABCD $unit_count($kind)]
        incr unit_count($kind)
        set name [expr {$kind eq "A" ? "XM1$letter" : "XM2$letter"}]
        place sg13_hv_pmos $name $cx $cy $pair_params
        set y_drain $strap_y($pair_drain($kind))
        for {set k 0} {$k <= $pair_nf} {incr k} {
            strip_via [strip_x $cx $pair_nf $k] [expr {$k % 2 ? $y_tail : $y_drain}]
        }
        ring_via $cx $y_tail $pair_nf
        set y_gate [gate_bar $cx $cy $pair_nf $side]
        gate_bar $cx $cy $pair_nf [expr {-$side}]
        drop_m2 [expr {$cx + $side * 1.0}] $y_gate $pair_gate($kind)
        set x [expr {$x + $unit_width}]
    }

    # straps, taken to the channel at the north row's left and the south row's right
    if {$side < 0} {
        set riser_x [list 0.8 2.0 3.2]
        set x1 0.3
        set x2 $pair_x1
    } else {
        set riser_x [list [expr {$pair_x1 + 0.8}] [expr {$pair_x1 + 2.0}] [expr {$pair_x1 + 3.2}]]
        set x1 $pair_x0
        set x2 [expr {$pair_x1 + 3.7}]
    }
    foreach net [list tail {*}$strap_nets] xr $riser_x {
        rect metal2 $x1 [expr {$strap_y($net) - 0.6}] $x2 [expr {$strap_y($net) + 0.6}]
        stack_m2_m4 $xr $strap_y($net)
        drop_m4 $xr $strap_y($net) $net
    }
}

# SECOND STAGES
# Sources are the outer strips, the drain the middle one.
set stage_params [list w $stage_w l $stage_l nf $stage_nf guard 1 conn_gates 1 viasrc 0 viadrn 0]
set stage_cx [expr {$pair_x1 + 6.5}]
foreach {name side out gate} {XM5P -1 outp d1p XM5N 1 outn d1n} {
    set cx $stage_cx
    set cy [expr {-$side * $row_y}]
    set y_vss [expr {$cy + $side * 3.0}]
    set y_out $cy
    place sg13_hv_nmos $name $cx $cy $stage_params
    for {set k 0} {$k <= $stage_nf} {incr k} {
        strip_via [strip_x $cx $stage_nf $k] [expr {$k % 2 ? $y_out : $y_vss}]
    }
    ring_via $cx $y_vss $stage_nf
    set y_gate [gate_bar $cx $cy $stage_nf $side]
    gate_bar $cx $cy $stage_nf [expr {-$side}]
    drop_m2 $cx $y_gate $gate
    foreach net [list vss2 $out] y [list $y_vss $y_out] xr [list [expr {$cx + 2.6}] [expr {$cx + 3.8}]] {
        rect metal2 [expr {$cx - 2.0}] [expr {$y - 0.6}] [expr {$cx + 4.3}] [expr {$y + 0.6}]
        stack_m2_m4 $xr $y
        drop_m4 $xr $y $net
    }
}

# The north stage's vss drop runs on to the second vss track, which ties the two.
via via3 [expr {$stage_cx + 2.6}] $track_y(vss) 0.4 0.4 0.2
lappend track_x(vss) [expr {$stage_cx + 2.6}]

# FEEDBACK RESISTORS
# Sixteen segments in one row, ABCDDCBA twice, between two dummies. Each chain starts
# and ends at a bottom head, so its outer nets drop straight to the channel and its
# inner nets meet on local tracks above and below the row.
set chains {
    A {outp rf1p1 rf1p2 rf1p3 d1p}
    B {outn rf1n1 rf1n2 rf1n3 d1n}
    C {inp rf2p1 rf2p2 rf2p3 fbn}
    D {inn rf2n1 rf2n2 rf2n3 fbp}
}
array set chain_name {A XRF1P B XRF1N C XRF2P D XRF2N}
set interleave {A B C D D C B A A B C D D C B A}
set rf_x0 [expr {$stage_cx + 6.5}]
set head_y [expr {$rf_l / 2 + 0.24}]     ;# head contact centre from the segment centre

set lower_nets {rf1p2 rf1n2 rf2p2 rf2n2}
set upper_nets {rf1p1 rf1p3 rf1n1 rf1n3 rf2p1 rf2p3 rf2n1 rf2n3}
set k 0
foreach net $lower_nets {
    set track_y($net) [expr {$channel_half + 1.0 + $k * $track_pitch}]
    incr k
}
set rf_cy [expr {$track_y([lindex $lower_nets end]) + 1.2 + $head_y}]
set k 0
foreach net $upper_nets {
    set track_y($net) [expr {$rf_cy + $head_y + 1.2 + $k * $track_pitch}]
    incr k
}

proc head_via {x y} {
    via via1 $x $y 0.7 0.2 0.0
    rect metal2 [expr {$x - 0.45}] [expr {$y - 0.2}] [expr {$x + 0.45}] [expr {$y + 0.2}]
}

foreach kind {A B C D} { set segment_count($kind) 0 }
set position 0
foreach kind [list dummy {*}$interleave dummy] {
    set cx [expr {$rf_x0 + $position * $rf_pitch}]
    if {$kind eq "dummy"} {
        set name XRDUM$position
    } else {
        set index $segment_count($kind)
        incr segment_count($kind)
        set name $chain_name($kind)[string index ABCD $index]
        set nets [dict get $chains $kind]
        switch $index {
            0 { set low [lindex $nets 0]; set high [lindex $nets 1] }
            1 { set low [lindex $nets 2]; set high [lindex $nets 1] }
            2 { set low [lindex $nets 2]; set high [lindex $nets 3] }
            3 { set low [lindex $nets 4]; set high [lindex $nets 3] }
        }
    }
    set length $rf_l
    set y_top [expr {$rf_cy + $length / 2 + 0.24}]
    set y_bottom [expr {$rf_cy - $length / 2 - 0.24}]
    place rppd $name $cx $rf_cy [list w $rf_w l $length bar 0 guard 0]
    head_via $cx $y_top
    head_via $cx $y_bottom
    if {$kind eq "dummy"} {
        rect metal2 [expr {$cx - 0.3}] $y_bottom [expr {$cx + 0.3}] $y_top
        drop_m2 $cx $y_bottom vss
    } else {
        drop_m2 $cx $y_top $high
        drop_m2 $cx $y_bottom $low
    }
    incr position
}
set rf_x1 [expr {$rf_x0 + ($position - 1) * $rf_pitch}]

# FEEDBACK CAPACITORS
# Cf2P Cf1P Cf2N over Cf2N Cf1N Cf2P. Both plates of every unit drop to the channel
# on Metal4, the top plate through a TopMetal1 tab and TopVia1 beside the bottom plate.
set cap_rows {
    north -1 {XCF2PA XCF1P XCF2NA}
    south  1 {XCF2NB XCF1N XCF2PB}
}
array set cap_side [list XCF2PA $cf2_side XCF2PB $cf2_side XCF2NA $cf2_side XCF2NB $cf2_side \
                        XCF1P $cf1_side XCF1N $cf1_side]
array set cap_top {XCF2PA inp XCF2PB inp XCF2NA inn XCF2NB inn XCF1P outp XCF1N outn}
array set cap_bottom {XCF2PA fbn XCF2PB fbn XCF2NA fbp XCF2NB fbp XCF1P d1p XCF1N d1n}
set column_side [list $cf2_side $cf1_side $cf2_side]

set x [expr {$rf_x1 + 3.0}]
set column_x {}
foreach side $column_side {
    lappend column_x [expr {$x + $side / 2 + 0.6}]
    set x [expr {$x + $side + 1.2 + $cap_gap}]
}
set cap_x1 $x
set plate_edge [expr {$channel_half + 0.8 + 2.3}]

foreach {row side names} $cap_rows {
    foreach name $names cx $column_x {
        set s $cap_side($name)
        set yb [expr {-$side * $plate_edge}]
        set cy [expr {$yb - $side * ($s / 2 + 0.6)}]
        # The generator stops at 30 um a side, so its limit is set to the side drawn
        # and the kit's own MIM area rule is left to DRC.
        place cap_cmim $name $cx $cy [list w $s l $s wmax $s lmax $s]

        # bottom plate
        set xb [expr {$cx - $side * 1.5}]
        rect metal5 [expr {$xb - 0.9}] $yb [expr {$xb + 0.9}] [expr {$yb + $side * 2.3}]
        via via4 $xb [expr {$yb + $side * 1.85}] 0.4 0.4
        drop_m4 $xb [expr {$yb + $side * 1.85}] $cap_bottom($name) 0.5

        # top plate
        # Its drop sits 0.74 um from the other row's bottom-plate drop, because two 0.5 um
        # Metal4 lines side by side over several um need 0.24 um between them.
        set xt [expr {$cx + $side * 0.76}]
        rect metal6 [expr {$xt - 0.82}] $cy [expr {$xt + 0.82}] [expr {$yb + $side * 1.7}]
        rect metal5 [expr {$xt - 0.82}] [expr {$yb + $side * 0.5}] [expr {$xt + 0.82}] [expr {$yb + $side * 2.3}]
        via via5 $xt [expr {$yb + $side * 0.95}] 0.62 0.62 0.0
        via via4 $xt [expr {$yb + $side * 1.85}] 0.4 0.4
        drop_m4 $xt [expr {$yb + $side * 1.85}] $cap_top($name) 0.5
    }
}

# TRACKS
foreach net [array names track_x] {
    set track_x1($net) [expr {[tcl::mathfunc::min {*}$track_x($net)] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($net)] + 0.5}]
    rect metal3 $track_x1($net) [expr {$track_y($net) - $track_width / 2}] $x2 [expr {$track_y($net) + $track_width / 2}]
}

# PORTS
set port_index 1
foreach net {inp inn outp outn fbp fbn d1p d1n tail vss} {
    set x [snap $track_x1($net)]
    set y $track_y($net)
    box ${x}um [snap [expr {$y - 0.3}]]um [snap [expr {$x + 0.6}]]um [snap [expr {$y + 0.3}]]um
    label $net center metal3
    port make $port_index
    incr port_index
}

select top cell
gds write tia_core.gds
quit -noprompt
