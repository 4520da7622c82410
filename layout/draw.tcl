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
