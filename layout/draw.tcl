# Drawing helpers that every block script under layout/ sources. Coordinates are in um,
# snapped to the 5 nm grid; devices come from the kit's generators.

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

array set via_metals {
    via1 {metal1 metal2}
    via2 {metal2 metal3}
    via3 {metal3 metal4}
    via4 {metal4 metal5}
    via5 {metal5 metal6}
}

# Metal is painted around the cut first, because Magic's contact box only just covers the cut.
proc via {cut x y w h {margin 0.1}} {
    global via_metals
    foreach metal $via_metals($cut) {
        rect $metal [expr {$x - $w / 2 - $margin}] [expr {$y - $h / 2 - $margin}] \
            [expr {$x + $w / 2 + $margin}] [expr {$y + $h / 2 + $margin}]
    }
    rect $cut [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# A kit device from its generator, centred on (cx, cy).
proc place {device name cx cy parameters} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [snap [expr {$cx - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$cy - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# Metal2 to Metal4 at a strap end.
proc stack_m2_m4 {x y} {
    via via2 $x $y 0.4 0.4 0.2
    via via3 $x $y 0.4 0.4 0.2
}

# A port label on a metal rectangle, numbered in the order of the schematic's ports.
proc port_label {net layer x1 y1 x2 y2 index} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    label $net center $layer
    port make $index
}

# A vertical Metal2 stub from y down or up to the net's Metal3 track, with its via2. The block
# keeps each track's height in track_y and collects the stubs' x in track_x.
proc drop_m2 {x y net} {
    global track_y track_x
    rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $track_y($net)
    via via2 $x $track_y($net) 0.4 0.4
    lappend track_x($net) $x
}

# As place, with the device turned a quarter clockwise, so that its gate runs north to south.
proc place_turned {device name cx cy parameters} {
    place $device $name 0 0 $parameters
    select cell $name
    clockwise 90
    lassign [select bbox] x1 y1 x2 y2
    set dx [snap [expr {$cx - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$cy - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# FET GEOMETRY
# The same geometry as the servo's own mos helpers, kept here under their own names. In the
# kit's sg13_hv generator the strips lie at the finger pitch (l + 0.38) about the centre, the
# gate bars 0.22 um beyond the channel, and the guard ring's inner Metal1 edge 0.43 um beyond
# the last strip and 0.51 um beyond the channel end.
# Magic names a generated cell by a 30-bit hash of its parameters and reuses a cell of that
# name, so two sizes that share a hash (w 5 l 1 nf 2 and w 1 l 1 nf 1) would get one cell.
# Another spelling of w gives the second its own.
proc fet {kind name cx cy w l nf {guard 1} {conn_gates 1}} {
    global fet_data
    set device sg13_hv_$kind
    foreach spelling [list $w ${w}0 ${w}00 ${w}000] {
        set parameters [list w $spelling l $l nf $nf guard $guard conn_gates $conn_gates \
            viasrc 0 viadrn 0]
        set full [magic::gencell_defaults $device sg13g2 [dict create {*}$parameters]]
        set cell ${device}_[magic::get_gencell_hash $full]
        if {[cellname list exists $cell] == 0} {
            break
        }
        set old [cellname list property $cell parameters]
        if {[dict get $old w] == $w && [dict get $old l] == $l && [dict get $old nf] == $nf \
                && [dict get $old guard] == $guard} {
            break
        }
    }
    place $device $name $cx $cy $parameters
    set pitch [expr {$l + 0.38}]
    set fet_data($name) [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch guard $guard \
        ring_x [expr {$nf * $pitch / 2.0 + 0.43}] ring_y [expr {$w / 2.0 + 0.51}]]
}

proc fet_value {name key} {
    global fet_data
    return [dict get $fet_data($name) $key]
}

proc fet_strip {name k} {
    set nf [fet_value $name nf]
    return [expr {[fet_value $name cx] + ($k - $nf / 2.0) * [fet_value $name pitch]}]
}

proc fet_finger {name k} {
    return [expr {[fet_strip $name $k] + [fet_value $name pitch] / 2.0}]
}

proc fet_gate_y {name side} {
    return [expr {[fet_value $name cy] + $side * ([fet_value $name w] / 2.0 + 0.22)}]
}

# A ringless device's strip led out sideways to a Metal1 pad, with its via unless the pad
# is joined on Metal1. Returns the pad's centre.
proc fet_side_pad {name k {with_via 1}} {
    set side [expr {$k == 0 ? -1 : 1}]
    set x [fet_strip $name $k]
    set cy [fet_value $name cy]
    set half [expr {[fet_value $name w] / 2.0 - 0.07}]
    rect metal1 [expr {$x + $side * 0.08}] [expr {$cy - $half}] [expr {$x + $side * 0.36}] [expr {$cy + $half}]
    rect metal1 [expr {$x + $side * 0.31}] [expr {$cy - 0.2}] [expr {$x + $side * 0.91}] [expr {$cy + 0.2}]
    set via_x [expr {$x + $side * 0.61}]
    if {$with_via} {
        via via1 $via_x $cy 0.2 0.2 0.1
    }
    return $via_x
}

proc fet_strip_via {name k y {height 0.6}} {
    via via1 [fet_strip $name $k] $y 0.2 $height 0.03
}

# Metal1 from an outer strip to the ring beside it, for a source on the body.
proc fet_ring_tie {name k} {
    set x [fet_strip $name $k]
    set side [expr {$k == 0 ? -1 : 1}]
    set half [expr {[fet_value $name w] / 2.0 - 0.07}]
    set cy [fet_value $name cy]
    set ring [expr {[fet_value $name cx] + $side * ([fet_value $name ring_x] + 0.16)}]
    rect metal1 [expr {$x - $side * 0.13}] [expr {$cy - $half}] $ring [expr {$cy + $half}]
}

# Via1 on the ring's left or right side at y, with Metal1 grown outwards to hold it.
# Returns the via's x.
proc fet_ring_via {name side y} {
    set inner [expr {[fet_value $name cx] + $side * [fet_value $name ring_x]}]
    set outer [expr {$inner + $side * 0.5}]
    rect metal1 $inner [expr {$y - 0.25}] $outer [expr {$y + 0.25}]
    set x [expr {$inner + $side * 0.3}]
    via via1 $x $y 0.2 0.3 0.05
    return $x
}

proc hwire {layer x1 x2 y {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}
