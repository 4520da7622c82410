# SIZES
# The mirror rows and XMpn are drawn from these counts.
set wd_fingers 10      ;# XMwd, 0.1 uA a finger
set lo_fingers 3       ;# XMlo
set hi_fingers 13      ;# XMhi
set nref_fingers 4     ;# XMnref
set cn_fingers 2       ;# XMcn
set wn_fingers 2       ;# XMwn
set sn_fingers 1       ;# XMsn
set ncas_fingers 4     ;# XMncas
set cnc_fingers 2      ;# XMcnc
set wnc_fingers 2      ;# XMwnc
set pn_fingers 1       ;# XMpn
set pn_w 1.92          ;# per finger
set unit_w 1.0         ;# every mirror finger
set unit_l 4.0

set res_w 0.5
set res_l 28.0         ;# as the servo's Rs segments
set res_pitch 1.5
# chain, segments, west end, east end
set res_chains {
    XRc 42 cd vbpc
    XRvbp 14 ref vbp
    XRlo 14 vss vlo
    XRhi 14 vhi vss
}
set vbp_cap_side 26.0
set delay_cap_side 17.3

set track_pitch 0.6
set device_gap 1.0

cellname rename (UNNAMED) bias
load bias

source [file join [file dirname [info script]] draw.tcl]

# CHANNELS
# Every row has a channel of Metal4 tracks under it, one a net. A pin drops on Metal3 to its
# track, and Metal5 risers join the tracks of one net across channels.
proc channel {row y_top nets} {
    global track_y track_pitch current_row channel_rows
    set current_row $row
    lappend channel_rows $row
    set k 0
    foreach net $nets {
        set track_y($row,$net) [expr {$y_top - $k * $track_pitch}]
        incr k
    }
    return [expr {$y_top - ($k - 1) * $track_pitch}]
}

proc drop {x y net} {
    global track_y track_x current_row
    set y_track $track_y($current_row,$net)
    rect metal3 [expr {$x - 0.15}] $y_track [expr {$x + 0.15}] $y
    via via3 $x $y_track 0.2 0.2 0.05
    lappend track_x($current_row,$net) $x
}

proc pin {x y net} {
    via via2 $x $y 0.2 0.2 0.05
    drop $x $y $net
}

# DEVICE PINS
proc strip_pin {name k net} {
    set x [fet_strip $name $k]
    set y [fet_value $name cy]
    via via1 $x $y 0.2 0.3 0.03
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    pin $x $y $net
}

# A single-finger strip led out on Metal2 across the ring, so the pin clears the gate pad.
proc strip_out {name k net} {
    set side [expr {$k == 0 ? -1 : 1}]
    set x [fet_strip $name $k]
    set y [fet_value $name cy]
    set x_pin [expr {[fet_value $name cx] + $side * ([fet_value $name ring_x] + 0.75)}]
    via via1 $x $y 0.2 0.3 0.03
    rect metal2 [expr {$x - $side * 0.13}] [expr {$y - 0.15}] [expr {$x_pin + $side * 0.15}] [expr {$y + 0.15}]
    pin $x_pin $y $net
}

proc gate_pin {name net} {
    set nf [fet_value $name nf]
    if {$nf == 1} {
        set x [fet_value $name cx]
    } else {
        set x [fet_finger $name [expr {($nf - 1) / 2}]]
    }
    pin $x [fet_gate_y $name -1] $net
}

# The body pin sits under the ring of a single finger, whose strips leave sideways, and on
# the ring's west side otherwise.
proc ring_pin {name net} {
    set cx [fet_value $name cx]
    set cy [fet_value $name cy]
    if {[fet_value $name nf] == 1} {
        set x [expr {$cx + 0.6}]
        set edge [expr {$cy - [fet_value $name ring_y]}]
        rect metal1 [expr {$x - 0.25}] [expr {$edge - 0.6}] [expr {$x + 0.25}] $edge
        set y [expr {$edge - 0.35}]
    } else {
        set edge [expr {$cx - [fet_value $name ring_x]}]
        rect metal1 [expr {$edge - 0.5}] [expr {$cy - 0.25}] $edge [expr {$cy + 0.25}]
        set x [expr {$edge - 0.3}]
        set y $cy
    }
    via via1 $x $y 0.2 0.2 0.1
    pin $x $y $net
}

# Strips are the nets from west to east. An outer strip on the body is tied to the ring.
# A finger between two strips of one net is a dummy, whose gate pad is taken to that net
# so that LVS drops it, and the other fingers' pads are joined by a Metal2 bar.
proc dummy_fingers {strips} {
    set dummies {}
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        if {[lindex $strips $k] eq [lindex $strips [expr {$k + 1}]]} {
            lappend dummies $k
        }
    }
    return $dummies
}

proc wire_fet {name strips gate body} {
    set nf [fet_value $name nf]
    set dummies [dummy_fingers $strips]
    if {[llength $dummies]} {
        set y [fet_gate_y $name -1]
        set first [expr {[lindex $dummies 0] == 0 ? 1 : 0}]
        set last [expr {[lindex $dummies end] == $nf - 1 ? $nf - 2 : $nf - 1}]
        rect metal2 [expr {[fet_strip $name $first] + 0.3}] [expr {$y - 0.145}] \
            [expr {[fet_strip $name [expr {$last + 1}]] - 0.3}] [expr {$y + 0.145}]
        foreach k $dummies {
            pin [fet_finger $name $k] $y [lindex $strips $k]
        }
    }
    set k 0
    foreach net $strips {
        if {$net eq $body && ($k == 0 || $k == $nf)} {
            fet_ring_tie $name $k
        } elseif {$nf == 1} {
            strip_out $name $k $net
        } else {
            strip_pin $name $k $net
        }
        incr k
    }
    gate_pin $name $gate
    ring_pin $name $body
}

proc wire_small {name strips gate} {
    foreach k {0 1} net $strips {
        pin [fet_side_pad $name $k] [fet_value $name cy] $net
    }
    gate_pin $name $gate
}

# ROWS
# A row item is {kind name w l nf guard strips gate body}, placed west to east at the
# device gap. Half widths cover the pins led out and the thick oxide.
proc fet_half {w l nf guard} {
    set pitch [expr {$l + 0.38}]
    if {!$guard} {
        return [expr {$pitch / 2.0 + 0.91}]
    }
    set ring_x [expr {$nf * $pitch / 2.0 + 0.43}]
    return [expr {$ring_x + ($nf == 1 ? 0.9 : 0.5)}]
}

proc row_width {items} {
    global device_gap
    set width [expr {-$device_gap}]
    foreach item $items {
        lassign $item kind name w l nf guard
        set width [expr {$width + 2 * [fet_half $w $l $nf $guard] + $device_gap}]
    }
    return $width
}

proc row_depth {items} {
    set depth 0
    foreach item $items {
        set depth [expr {max($depth, [lindex $item 2] / 2.0 + 1.36)}]
    }
    return $depth
}

proc place_row {x0 cy items} {
    global device_gap
    set x $x0
    foreach item $items {
        lassign $item kind name w l nf guard strips gate body
        set half [fet_half $w $l $nf $guard]
        set conn_gates [expr {[llength [dummy_fingers $strips]] == 0}]
        fet $kind $name [expr {$x + $half}] $cy $w $l $nf $guard $conn_gates
        if {$guard} {
            wire_fet $name $strips $gate $body
        } else {
            wire_small $name $strips $gate
        }
        set x [expr {$x + 2 * $half + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

proc well {x1 x2 cy depth} {
    rect nwell [expr {$x1 - 0.4}] [expr {$cy - $depth}] [expr {$x2 + 0.4}] [expr {$cy + $depth}]
}

# A row's centre, clear of the channel above and of the row above it.
proc next_row {y_low depth} {
    global row_bottom
    set cy [expr {min($y_low - 0.8, $row_bottom - 1.0 - $depth)}]
    set row_bottom [expr {$cy - $depth}]
    return $cy
}

# Source and drain nets alternating over nf fingers.
proc alternate {source drain nf} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# Strip nets of one row of equal fingers on a common source and gate. Drains come in pairs
# about a strip, so a device with an odd count puts one finger at an end of the row, beside
# a dummy shorted to its drain, and its pairs lean to the other end to keep its centroid in
# the middle. An end without such a finger gets a dummy on the source.
proc interdigit {source devices} {
    set singles {}
    foreach {drain count} $devices {
        if {$count % 2} {
            lappend singles $drain
        }
    }
    if {[llength $singles] > 2} {
        error "more than two odd finger counts in one row"
    }
    lassign $singles west east

    set pairs {}
    foreach {drain count} $devices {
        set n [expr {$count / 2}]
        set offset [expr {$drain eq $west ? 0.75 : ($drain eq $east ? 0.25 : 0.5)}]
        for {set k 0} {$k < $n} {incr k} {
            lappend pairs [list [expr {($k + $offset) / $n}] $drain]
        }
    }

    if {$west eq ""} {
        set strips [list $source $source]
    } else {
        set strips [list $west $west $source]
    }
    foreach pair [lsort -real -index 0 $pairs] {
        lappend strips [lindex $pair 1] $source
    }
    if {$east eq ""} {
        lappend strips $source
    } else {
        lappend strips $east $east
    }
    return $strips
}

# FLOOR PLAN
# Resistors along the top, the window mirror under them and the analog pMOS row under that,
# all the block's width. The logic and nMOS rows follow between Ct on the west (with ready
# and dvdd) and Cvbp on the east (with vlo and vhi above it).
set res_x0 0.45
set res_count 5
foreach {chain segments first last} $res_chains {
    incr res_count $segments
}
set width [expr {2 * $res_x0 + ($res_count - 1) * $res_pitch}]
set res_y [expr {-$res_l / 2.0 - 0.7}]
set res_bottom [expr {$res_y - $res_l / 2.0 - 0.24}]

# RESISTORS
# One row of equal segments, each chain a serpentine between dummies, linked on Metal2
# north after even segments and south after odd ones, so both ends are south heads.
proc res_x {position} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $position * $res_pitch}]
}

proc head_y {side} {
    global res_y res_l
    return [expr {$res_y + $side * ($res_l / 2.0 + 0.24)}]
}

# Every head gets a 0.4 um Metal2 square, as the generator's pad alone is under M2.d.
proc segment {name position} {
    global res_w res_l res_y
    set x [res_x $position]
    place rppd $name $x $res_y [list w $res_w l $res_l bar 0 guard 0]
    foreach side {-1 1} {
        set y [head_y $side]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc res_dummy {name position} {
    segment $name $position
    set x [res_x $position]
    rect metal2 [expr {$x - 0.18}] [head_y -1] [expr {$x + 0.18}] [head_y 1]
    pin $x [head_y -1] vss
}

set y_low [channel res [expr {$res_bottom - 0.9}] {vss cd vbpc ref vbp vlo vhi}]
set position 0
set dummy 0
res_dummy XRDUM$dummy $position
foreach {chain segments first last} $res_chains {
    for {set k 0} {$k < $segments} {incr k} {
        segment $chain$k [expr {$position + 1 + $k}]
        if {$k > 0} {
            set side [expr {$k % 2 ? 1 : -1}]
            set y [head_y $side]
            rect metal2 [expr {[res_x [expr {$position + $k}]] - 0.2}] [expr {$y - 0.2}] \
                [expr {[res_x [expr {$position + $k + 1}]] + 0.2}] [expr {$y + 0.2}]
        }
    }
    pin [res_x [expr {$position + 1}]] [head_y -1] $first
    pin [res_x [expr {$position + $segments}]] [head_y -1] $last
    incr position [expr {$segments + 1}]
    incr dummy
    res_dummy XRDUM$dummy $position
}

# WINDOW MIRROR
# XMwd, XMlo and XMhi are one kit device of unit fingers on shared source strips, with a dummy
# at each end. The cascodes XMloc and XMhic sit at its east end, under vlo and vhi.
set window_strips [interdigit avdd [list wd $wd_fingers lo1 $lo_fingers hi1 $hi_fingers]]
set window_items [list \
    [list pmos XMWINDOW $unit_w $unit_l [expr {[llength $window_strips] - 1}] 1 $window_strips wd avdd] \
    {pmos XMloc 1.0 0.5 1 1 {vlo lo1} vbpc avdd} \
    {pmos XMhic 1.0 0.5 1 1 {vhi hi1} vbpc avdd}]
set depth [row_depth $window_items]
set cy [expr {min($y_low - 0.8, $res_bottom - 0.9 - $depth)}]
set row_bottom [expr {$cy - $depth}]
set y_low [channel window [expr {$cy - $depth - 0.3}] {avdd wd lo1 hi1 vbpc vlo vhi}]
set x0 [expr {$width - 0.3 - [row_width $window_items]}]
set x1 [place_row $x0 $cy $window_items]
well $x0 $x1 $cy $depth
set window_well [expr {$cy - $depth}]

# ANALOG PMOS
# The reference XMref between its copies XMvp and XMpn, the supply detector's diodes, and the
# weak pull-ups and current sources. XMchg sits over Ct, because the wiring on t adds to Ct
# and lengthens the ready delay. The 10u devices are two 5u fingers.
set replica_w 4.2      ;# per finger, half of replica_current in the schematic
set analog_items [list \
    {pmos XMchg 0.3 8.0 1 0 {t avdd} vbp avdd} \
    {pmos XMep 0.3 40.0 1 0 {ratio avdd} vss avdd} \
    {pmos XMdu 0.3 4.0 1 0 {det avdd} vbp avdd} \
    {pmos XMs1 5.0 1.0 2 1 {avdd s1 avdd} s1 avdd} \
    {pmos XMs2 5.0 1.0 2 1 {s1 s2 s1} s2 avdd} \
    {pmos XMuv 0.3 4.0 1 0 {vbp avdd} awake avdd} \
    {pmos XMuc 0.3 4.0 1 0 {vbpc avdd} awake avdd} \
    {pmos XMcd 1.0 2.0 1 1 {avdd cd} cd avdd} \
    {pmos XMvpc 5.0 0.5 1 1 {vocm vp1} vbpc avdd} \
    [list pmos XMvp $replica_w 2.0 2 1 {avdd vp1 avdd} vbp avdd] \
    {pmos XMref 5.0 2.0 2 1 {avdd ref avdd} ref avdd} \
    [list pmos XMpn $pn_w 2.0 $pn_fingers 1 [alternate avdd ncas $pn_fingers] vbp avdd]]
set depth [row_depth $analog_items]
set cy [next_row $y_low $depth]
set y_analog [channel analog [expr {$cy - $depth - 0.3}] \
    {avdd vss ratio t det vbp s1 s2 awake vbpc cd vocm vp1 ref ncas}]
set x0 [expr {($width - [row_width $analog_items]) / 2.0}]
set x1 [place_row $x0 $cy $analog_items]
well $x0 $x1 $cy $depth

# XMep's 40 um of source lie too far from the ties of its own row (LU.a), so its well is
# drawn up to the window mirror's well, whose ring runs over it.
rect nwell [expr {$x0 - 0.4}] $cy [expr {$x1 + 0.4}] $window_well

# CAPACITORS
# Ct on the west edge and Cvbp on the east edge, each plate's tab north to a Metal5 riser.
# The top plate leaves on a TopMetal1 tab and TopVia1 beside the bottom plate. The generator
# stops at 30 um a side, so its limit is the side drawn.
proc mim {name x_west edge side top_net bottom_net} {
    global mim_risers
    set plate [expr {$side + 1.2}]
    set cx [expr {$x_west + $plate / 2.0}]
    set cy [expr {$edge - $plate / 2.0}]
    place cap_cmim $name $cx $cy [list w $side l $side wmax $side lmax $side]

    # bottom plate
    set xb [expr {$cx + 1.5}]
    rect metal5 [expr {$xb - 0.9}] $edge [expr {$xb + 0.9}] [expr {$edge + 2.3}]
    lappend mim_risers $bottom_net $xb $edge

    # top plate
    set xt [expr {$cx - 0.78}]
    rect metal6 [expr {$xt - 0.82}] $cy [expr {$xt + 0.82}] [expr {$edge + 1.7}]
    rect metal5 [expr {$xt - 0.82}] [expr {$edge + 0.5}] [expr {$xt + 0.82}] [expr {$edge + 2.3}]
    via via5 $xt [expr {$edge + 0.95}] 0.62 0.62 0.0
    lappend mim_risers $top_net $xt [expr {$edge + 0.5}]
    return [expr {$x_west + $plate}]
}

set cap_edge [expr {$y_analog - 3.0}]
set x_middle_west [expr {[mim XCt 0.0 $cap_edge $delay_cap_side t vss] + 1.5}]
set x_middle_east [expr {$width - $vbp_cap_side - 1.2 - 1.5}]
mim XCvbp [expr {$width - $vbp_cap_side - 1.2}] $cap_edge $vbp_cap_side avdd vbp

# READY OUTPUT
# The kit's sg13g2_inv_1 as read from its GDS. Its rails run out on Metal1 to pins clear of
# the A and Y pins.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load bias

proc kit_inverter {x0 y0 input output} {
    box ${x0}um ${y0}um ${x0}um ${y0}um
    getcell sg13g2_inv_1

    set x [expr {$x0 + 0.4675}]
    set y [expr {$y0 + 1.685}]
    via via1 $x $y 0.2 0.2 0.05
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    pin $x $y $input

    set x [expr {$x0 + 0.97}]
    set y [expr {$y0 + 2.6}]
    set x_pin [expr {$x0 + 2.0}]
    via via1 $x $y 0.2 0.2 0.03
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x_pin + 0.15}] [expr {$y + 0.15}]
    pin $x_pin $y $output

    rect metal1 [expr {$x0 + 1.44}] [expr {$y0 + 3.56}] [expr {$x0 + 2.9}] [expr {$y0 + 4.0}]
    set x [expr {$x0 + 2.7}]
    via via1 $x [expr {$y0 + 3.78}] 0.2 0.2 0.1
    pin $x [expr {$y0 + 3.78}] dvdd

    rect metal1 [expr {$x0 - 1.0}] [expr {$y0 - 0.22}] $x0 [expr {$y0 + 0.22}]
    set x [expr {$x0 - 0.7}]
    via via1 $x $y0 0.2 0.2 0.1
    pin $x $y0 vss
    return [expr {$x0 + 2.9}]
}

# LOGIC PMOS
# The dvdd side (the kit inverter and XMl1p) keeps 1.8 um of substrate to the avdd well.
set logic_items {
    {pmos XMfb 0.3 2.0 1 0 {t avdd} u avdd}
    {pmos XMi1p 1.0 1.0 1 1 {avdd u} t avdd}
    {pmos XMi2p 1.0 0.5 1 1 {avdd rav} u avdd}
    {pmos XMg2p 0.5 2.0 1 0 {pd gs} rav avdd}
    {pmos XMg1p 0.5 2.0 1 0 {gs avdd} awake avdd}
    {pmos XMe2p 1.0 0.5 1 1 {avdd sleep} awake avdd}
    {pmos XMe1p 1.0 0.5 1 1 {avdd awake} ratio avdd}
}
set depth 2.3
set cy [expr {min($y_analog - 2.5, $row_bottom - 1.0 - $depth)}]
set row_bottom [expr {$cy - $depth}]
set y_low [channel logic [expr {$cy - $depth - 0.3}] \
    {ready nr dvdd vss rav t u avdd awake ratio sleep gs pd}]
set x [kit_inverter [expr {$x_middle_west + 1.0}] [expr {$cy - 1.89}] nr ready]
set x [place_row [expr {$x + $device_gap}] $cy {{pmos XMl1p 1.0 0.45 1 1 {dvdd nr} rav dvdd}}]
set x0 [expr {$x + 2.3}]
set x1 [place_row $x0 $cy $logic_items]
well $x0 $x1 $cy [row_depth $logic_items]

# NMOS MIRROR
# XMnref, XMcn, XMwn and XMsn are one kit device of unit fingers on vss, like the window mirror.
set mirror_strips [interdigit vss [list nref $nref_fingers cn1 $cn_fingers wn1 $wn_fingers s2 $sn_fingers]]
set mirror_items [list \
    [list nmos XMMIRROR $unit_w $unit_l [expr {[llength $mirror_strips] - 1}] 1 $mirror_strips nref vss] \
    {nmos XMdn 0.3 2.0 1 0 {nref vss} sleep vss}]
set depth [row_depth $mirror_items]
set cy [next_row $y_low $depth]
set y_low [channel mirror [expr {$cy - $depth - 0.3}] {vss s2 nref cn1 wn1 sleep}]
place_row [expr {($x_middle_west + $x_middle_east - [row_width $mirror_items]) / 2.0}] $cy $mirror_items

# CASCODES
set cascode_items [list \
    [list nmos XMncas $unit_w $unit_l $ncas_fingers 1 [alternate nref ncas $ncas_fingers] ncas vss] \
    [list nmos XMcnc $unit_w $unit_l $cnc_fingers 1 [alternate cn1 vbpc $cnc_fingers] ncas vss] \
    [list nmos XMwnc $unit_w $unit_l $wnc_fingers 1 [alternate wn1 wd $wnc_fingers] ncas vss]]
set depth [row_depth $cascode_items]
set cy [next_row $y_low $depth]
set y_low [channel cascode [expr {$cy - $depth - 0.3}] {vss nref ncas cn1 vbpc wn1 wd}]
place_row [expr {($x_middle_west + $x_middle_east - [row_width $cascode_items]) / 2.0}] $cy $cascode_items

# LOGIC NMOS
# The ready delay and level converter on the west, the reference switch and the vocm diode
# on the east.
set switch_items {
    {nmos XMl1n 1.0 0.45 1 1 {vss nr} rav vss}
    {nmos XMi1n 0.5 1.0 1 0 {vss u} t vss}
    {nmos XMi2n 0.5 0.5 1 0 {vss rav} u vss}
    {nmos XMtd 1.0 0.5 1 1 {vss t} sleep vss}
    {nmos XMrst 1.0 0.5 1 1 {vss t} det vss}
    {nmos XMdet 1.0 1.0 1 1 {vss det} s2 vss}
    {nmos XMg2n 1.0 0.5 1 1 {vss pd} rav vss}
    {nmos XMg1n 1.0 0.5 1 1 {vss pd} awake vss}
    {nmos XMe2n 0.5 0.5 1 0 {vss sleep} awake vss}
    {nmos XMe1n 0.5 0.5 1 0 {vss awake} ratio vss}
    {nmos XMen 1.0 0.5 1 1 {vss ratio} en vss}
    {nmos XMsw 4.0 0.5 1 1 {ibias ref} awake vss}
    {nmos XMvn 4.0 0.5 1 1 {vss vocm} vocm vss}
}
set depth [row_depth $switch_items]
set cy [next_row $y_low $depth]
set y_low [channel switch [expr {$cy - $depth - 0.3}] \
    {vss nr rav u t sleep det s2 pd awake ratio en ibias ref vocm}]
place_row [expr {$x_middle_west + 0.5}] $cy $switch_items

# RISERS
# A net with tracks in more than one channel gets a Metal5 riser near its pins, 0.8 um from
# any other riser. The capacitors' risers come first, from their tabs to the analog channel.
# Risers that reach a channel between the capacitors stay between them.
set riser_spans {}

proc riser {net x y_top y_bottom rows} {
    global riser_spans track_y track_x
    rect metal5 [expr {$x - 0.15}] [expr {$y_bottom - 0.15}] [expr {$x + 0.15}] [expr {$y_top + 0.15}]
    foreach row $rows {
        via via4 $x $track_y($row,$net) 0.2 0.2 0.05
        lappend track_x($row,$net) $x
    }
    lappend riser_spans [list $x $y_top $y_bottom]
}

proc riser_free {x y_top y_bottom} {
    global riser_spans
    foreach span $riser_spans {
        lassign $span x_other top bottom
        if {abs($x - $x_other) < 0.8 && $y_top > $bottom - 0.5 && $y_bottom < $top + 0.5} {
            return 0
        }
    }
    return 1
}

foreach {net x y_tab} $mim_risers {
    riser $net $x $track_y(analog,$net) $y_tab analog
}

set middle_rows {logic mirror cascode switch}
foreach net [lsort -unique [lmap key [array names track_x] {lindex [split $key ,] 1}]] {
    set rows {}
    set xs {}
    set ys {}
    foreach row $channel_rows {
        if {[info exists track_x($row,$net)]} {
            lappend rows $row
            lappend xs {*}$track_x($row,$net)
            lappend ys $track_y($row,$net)
        }
    }
    if {[llength $rows] < 2} {
        continue
    }
    set x_west 0.5
    set x_east [expr {$width - 0.5}]
    foreach row $rows {
        if {$row in $middle_rows} {
            set x_west [expr {$x_middle_west + 0.5}]
            set x_east [expr {$x_middle_east - 0.5}]
        }
    }
    set y_top [tcl::mathfunc::max {*}$ys]
    set y_bottom [tcl::mathfunc::min {*}$ys]
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$centre + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
        set x [snap [expr {min(max($x, $x_west), $x_east)}]]
        if {[riser_free $x $y_top $y_bottom]} {
            break
        }
    }
    riser $net $x $y_top $y_bottom $rows
}

# TRACKS AND PORTS
# Ports on the east edge leave on their tracks of the resistor channel, avdd and vss on the
# west edge. The other ports are labelled at the west end of their tracks.
set port_rows {ibias switch en switch vbp res vbpc res vocm switch vlo res vhi res ready logic \
    pd switch avdd window dvdd logic vss res}
foreach net {vbp vbpc vlo vhi} {
    lappend track_x(res,$net) [expr {$width - 0.15}]
}
lappend track_x(window,avdd) 0.15
lappend track_x(res,vss) 0.15

foreach key [array names track_x] {
    lassign [split $key ,] row net
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($key)] - 0.15}]
    set x2 [expr {max([tcl::mathfunc::max {*}$track_x($key)] + 0.15, $x1 + 0.6)}]
    set y $track_y($key)
    rect metal4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set track_west($key) $x1
}

set index 1
foreach {net row} $port_rows {
    set y $track_y($row,$net)
    if {$net in {vbp vbpc vlo vhi}} {
        port_label $net metal4 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] $index
    } else {
        set x $track_west($row,$net)
        port_label $net metal4 $x [expr {$y - 0.15}] [expr {$x + 0.6}] [expr {$y + 0.15}] $index
    }
    incr index
}

select top cell
gds write bias.gds
quit -noprompt
