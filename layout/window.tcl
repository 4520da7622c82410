# SIZES
set centre 22.5
set west 0.5
set east 45.2
set top 75.0
set res_w 0.5
set res_l 31.6          ;# nine segments make XRF, 284.4 um
set res_segments 9
set res_pitch 1.5
set cap_side 25.8

# ROW PLACES
set y_vss 0.7
set res_south 2.4
set cap_bottom 2.4
set y_vbp 36.4
set pair_low 41.0
set pair_high 48.0
set mirror_low 56.0
set mirror_high 62.0
set y_pull 60.5
set y_pd 61.8
set inv_n 67.5
set y_two 69.0
set y_upper 69.5
set inv_p 72.3

# Column offsets from the centre line
set quad_in 3.78
set quad_out 9.88
set riser_tail 13.6
set riser_mir 14.8
set riser_one 16.0
set riser_two 17.0
set column 19.08
set inv_first 9.88
set inv_second 5.88

cellname rename (UNNAMED) window
load window

source [file join [file dirname [info script]] draw.tcl]

proc up3 {x y} {
    via via2 $x $y 0.4 0.4
}

# RESISTOR
# A dummy, the nine XRF segments and a dummy, beside the capacitor. The chain starts at a
# south head (vres) and ends at a north head (filt), linked on Metal2 at the heads.
proc res_x {position} {
    global res_pitch
    return [expr {1.5 + $position * $res_pitch}]
}

set res_north [expr {$res_south + $res_l + 0.48}]

# Every head gets a 0.4 um Metal2 square, as the generator's pad alone is under M2.d.
proc segment {name position} {
    global res_w res_l res_south res_north
    set x [res_x $position]
    place rhigh $name $x [expr {$res_south + $res_l / 2 + 0.24}] [list w $res_w l $res_l bar 0 guard 0]
    foreach y [list $res_south $res_north] {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

segment XRFDUML 0
for {set k 0} {$k < $res_segments} {incr k} {
    segment XRF[string index ABCDEFGHI $k] [expr {$k + 1}]
}
segment XRFDUMR [expr {$res_segments + 1}]

for {set k 0} {$k < $res_segments - 1} {incr k} {
    set y [expr {$k % 2 ? $res_south : $res_north}]
    hwire metal2 [expr {[res_x [expr {$k + 1}]] - 0.18}] [expr {[res_x [expr {$k + 2}]] + 0.18}] $y
}

# shorted dummies on vss
foreach position [list 0 [expr {$res_segments + 1}]] {
    set x [res_x $position]
    vwire metal2 $x $y_vss [expr {$res_north + 0.2}] 0.36
    stack_m2_m4 $x $y_vss
}

# vres leaves south from the first segment
set x_vres [res_x 1]
vwire metal2 $x_vres 0.0 $res_south

# CAPACITOR
# The top plate leaves north on a TopMetal1 tab and TopVia1 beside the bottom plate, the
# bottom plate south onto the vss line.
set plate [expr {$cap_side + 1.2}]
set cap_cx [expr {18.0 + $plate / 2}]
set cap_cy [expr {$cap_bottom + $plate / 2}]
set cap_top [expr {$cap_bottom + $plate}]
place cap_cmim XCF $cap_cx $cap_cy [list w $cap_side l $cap_side wmax $cap_side lmax $cap_side]

set x_tab $centre
rect metal6 [expr {$x_tab - 0.82}] $cap_cy [expr {$x_tab + 0.82}] [expr {$cap_top + 1.7}]
rect metal5 [expr {$x_tab - 0.82}] [expr {$cap_top + 0.5}] [expr {$x_tab + 0.82}] [expr {$cap_top + 2.3}]
via via5 $x_tab [expr {$cap_top + 0.95}] 0.62 0.62 0.0
via via4 $x_tab [expr {$cap_top + 1.85}] 0.4 0.4

set x_plate [expr {$cap_cx + 1.5}]
rect metal5 [expr {$x_plate - 0.9}] [expr {$y_vss - 0.45}] [expr {$x_plate + 0.9}] $cap_bottom
via via4 $x_plate $y_vss 0.4 0.4

# FILT
# From the last segment's head and the top plate's tab up the centre line to the pairs.
stack_m2_m4 [res_x $res_segments] $res_north
hwire metal4 [expr {[res_x $res_segments] - 0.3}] [expr {$x_tab + 0.3}] $res_north 0.6
vwire metal4 $x_tab [expr {$cap_top + 1.55}] $res_north 0.6
via via3 $x_tab $res_north 0.4 0.4

# COMPARATORS
# Mirror images about the centre line, side -1 for up and +1 for dn. Each input pair and
# each mirror is a quad of two 4 um units a device, with the threshold's and the diode's
# units at the outer top and the inner bottom. Sources sit on the outer strips. The drain
# nets are mir (the diode's) and one.
set pair_gap [expr {($pair_low + $pair_high) / 2}]
set y_threshold [expr {$pair_gap + 0.45}]
set y_filt [expr {$pair_gap - 0.45}]
set mirror_gap [expr {($mirror_low + $mirror_high) / 2}]

proc comparator {side prefix threshold_unit filt_unit threshold_drain filt_drain} {
    global centre west east top y_vbp pair_low pair_high pair_gap y_threshold y_filt \
        mirror_low mirror_high mirror_gap y_pull y_pd inv_n y_two y_upper inv_p \
        quad_in quad_out riser_tail riser_mir riser_one riser_two column inv_first inv_second
    set in [expr {-$side}]
    set k_out [expr {$side < 0 ? 0 : 1}]
    set k_in [expr {1 - $k_out}]
    foreach name {quad_in quad_out riser_tail riser_mir riser_one riser_two column inv_first inv_second} {
        set x($name) [expr {$centre + $side * [set $name]}]
    }
    set edge [expr {$side < 0 ? $west : $east}]

    # input pair
    set units [list \
        $prefix${threshold_unit}1 $x(quad_out) $pair_high threshold \
        $prefix${filt_unit}1 $x(quad_in) $pair_high filt \
        $prefix${filt_unit}2 $x(quad_out) $pair_low filt \
        $prefix${threshold_unit}2 $x(quad_in) $pair_low threshold]
    foreach {name cx cy role} $units {
        fet pmos $name $cx $cy 4.0 4.0 1
        fet_strip_via $name $k_out $cy 0.4
        set drain [expr {$role eq "threshold" ? $threshold_drain : $filt_drain}]
        set y_drain [expr {$drain eq "mir" ? $cy + 1.2 : $cy - 1.2}]
        fet_strip_via $name $k_in $y_drain 0.4
        if {$role eq "threshold"} {
            set x_stub [expr {$cx - $in * 1.0}]
            set y_line $y_threshold
        } else {
            set x_stub [expr {$cx + $in * 1.0}]
            set y_line $y_filt
        }
        set y_pad [fet_gate_y $name [expr {$cy > $pair_gap ? -1 : 1}]]
        vwire metal2 $x_stub $y_pad $y_line 0.3
        up3 $x_stub $y_line
    }
    set x_far [expr {$x(quad_in) + $in * 2.32}]
    foreach cy [list $pair_low $pair_high] {
        hwire metal2 [expr {$x(riser_tail) + $side * 0.3}] $x_far $cy 0.5
        hwire metal2 [expr {$x(riser_mir) + $side * 0.3}] $x_far [expr {$cy + 1.2}] 0.5
        hwire metal2 [expr {$x(riser_one) + $side * 0.3}] $x_far [expr {$cy - 1.2}] 0.5
        up3 $x(riser_tail) $cy
        up3 $x(riser_mir) [expr {$cy + 1.2}]
        up3 $x(riser_one) [expr {$cy - 1.2}]
    }
    vwire metal3 $x(riser_tail) $pair_low $pair_high 0.6

    # gate lines in the gap, the threshold out to the edge on Metal4
    set x_threshold [expr {$x(quad_out) - $in * 1.0}]
    hwire metal3 $x_threshold [expr {$x(quad_in) - $in * 1.0}] $y_threshold 0.6
    via via3 $x_threshold $y_threshold 0.4 0.4
    hwire metal4 $edge $x_threshold $y_threshold 0.6
    hwire metal3 [expr {$x(quad_out) + $in * 1.0}] $centre $y_filt 0.6

    # pair rings
    foreach cy [list $pair_low $pair_high] {
        hwire metal1 [expr {$x(quad_out) + $in * 2.62}] [expr {$x(quad_in) - $in * 2.62}] $cy
        hwire metal1 [expr {$x(quad_in) + $in * 2.62}] $centre $cy
    }
    set x_side [expr {$x(quad_out) - $in * 2.7}]
    vwire metal1 $x_side [expr {$pair_low + 2.55}] [expr {$pair_high - 2.55}] 0.16

    # tail and load
    fet pmos ${prefix}T $x(column) $pair_low 2.0 2.0 1
    fet pmos ${prefix}L $x(column) $pair_high 1.0 2.0 1
    foreach name [list ${prefix}T ${prefix}L] {
        fet_ring_tie $name $k_out
    }
    fet_strip_via ${prefix}T $k_in $pair_low
    hwire metal2 [fet_strip ${prefix}T $k_in] [expr {$x(quad_out) - $in * 2.0}] $pair_low 0.5
    fet_strip_via ${prefix}L $k_in $pair_high 0.3
    hwire metal2 [fet_strip ${prefix}L $k_in] [expr {$x(riser_two) + $in * 0.3}] $pair_high 0.4
    up3 $x(riser_two) $pair_high
    vwire metal2 $x(column) [fet_gate_y ${prefix}T 1] [fet_gate_y ${prefix}L -1] 0.3
    vwire metal2 $x(column) $y_vbp [fet_gate_y ${prefix}T -1] 0.3
    stack_m2_m4 $x(column) $y_vbp
    set x_side [expr {$x(column) - $in * 1.7}]
    vwire metal1 $x_side [expr {$pair_low + 1.55}] [expr {$pair_high - 1.05}] 0.16
    hwire metal1 [expr {$x(column) + $in * 1.62}] [expr {$x(quad_out) - $in * 2.62}] $pair_low

    # mirror
    set units [list \
        ${prefix}M1 $x(quad_out) $mirror_high mir \
        ${prefix}N1 $x(quad_in) $mirror_high one \
        ${prefix}N2 $x(quad_out) $mirror_low one \
        ${prefix}M2 $x(quad_in) $mirror_low mir]
    foreach {name cx cy drain} $units {
        fet nmos $name $cx $cy 4.0 4.0 1
        fet_ring_tie $name $k_out
        set y_drain [expr {$drain eq "mir" ? $cy + 0.8 : $cy - 0.8}]
        fet_strip_via $name $k_in $y_drain 0.4
    }
    foreach cy [list $mirror_low $mirror_high] {
        hwire metal2 [expr {$x(riser_mir) + $side * 0.3}] $x_far [expr {$cy + 0.8}] 0.5
        hwire metal2 [expr {$x(riser_one) + $side * 0.3}] $x_far [expr {$cy - 0.8}] 0.5
        up3 $x(riser_mir) [expr {$cy + 0.8}]
        up3 $x(riser_one) [expr {$cy - 0.8}]
        hwire metal1 [expr {$x(quad_out) + $in * 2.62}] [expr {$x(quad_in) - $in * 2.62}] $cy
        hwire metal1 [expr {$x(quad_in) + $in * 2.62}] $centre $cy
    }
    vwire metal3 $x(riser_mir) [expr {$pair_low + 1.2}] [expr {$mirror_high + 0.8}] 0.6
    vwire metal3 $x(riser_one) [expr {$pair_low - 1.2}] [expr {$mirror_high - 0.8}] 0.6
    set x_side [expr {$x(quad_out) - $in * 2.7}]
    vwire metal1 $x_side [expr {$mirror_low + 2.55}] [expr {$mirror_high - 2.55}] 0.16

    # all four gates on one Metal2 plate in the gap, tied to the diode's drains
    rect metal2 [expr {$x(quad_out) - $in * 2.19}] [expr {$mirror_low + 2.075}] \
        [expr {$x(quad_in) + $in * 2.19}] [expr {$mirror_high - 2.075}]
    hwire metal2 [expr {$x(riser_mir) + $side * 0.3}] [expr {$x(quad_out) - $in * 2.0}] $mirror_gap 0.6
    up3 $x(riser_mir) $mirror_gap

    # second stage and its power-down pull
    fet nmos ${prefix}S $x(column) $mirror_low 4.0 1.0 1
    fet_ring_tie ${prefix}S $k_out
    fet_strip_via ${prefix}S $k_in $mirror_low
    hwire metal2 [fet_strip ${prefix}S $k_in] [expr {$x(riser_two) + $in * 0.3}] $mirror_low 0.5
    up3 $x(riser_two) $mirror_low
    set y_gate [fet_gate_y ${prefix}S -1]
    hwire metal2 $x(column) [expr {$x(riser_one) + $in * 0.3}] $y_gate 0.29
    up3 $x(riser_one) $y_gate
    hwire metal1 [expr {$x(column) + $in * 1.12}] [expr {$x(quad_out) - $in * 2.62}] $mirror_low

    fet nmos ${prefix}Z $x(column) $y_pull 0.5 0.5 1 0
    set x_pad [fet_side_pad ${prefix}Z $k_in]
    hwire metal2 $x_pad [expr {$x(riser_two) + $in * 0.3}] $y_pull 0.4
    up3 $x(riser_two) $y_pull
    set x_pad [fet_side_pad ${prefix}Z $k_out 0]
    vwire metal1 $x_pad [expr {$mirror_low + 2.6}] $y_pull 0.3
    vwire metal2 $x(column) [fet_gate_y ${prefix}Z 1] $y_pd 0.3
    stack_m2_m4 $x(column) $y_pd

    # LEVEL TO DVDD
    set x1 $x(inv_first)
    set x2 $x(inv_second)
    fet nmos ${prefix}1N $x1 $inv_n 0.5 0.5 1 0
    fet pmos ${prefix}1P $x1 $inv_p 2.0 0.5 1
    fet nmos ${prefix}2N $x2 $inv_n 1.0 0.5 1
    fet pmos ${prefix}2P $x2 $inv_p 2.0 0.5 1
    foreach name [list ${prefix}1P ${prefix}2N ${prefix}2P] {
        fet_ring_tie $name $k_out
    }

    # two from the riser to the first gates
    vwire metal3 $x(riser_two) $pair_high $y_two 0.6
    up3 $x(riser_two) $y_two
    hwire metal2 [expr {$x(riser_two) - $in * 0.3}] $x1 $y_two 0.4
    vwire metal2 $x1 [fet_gate_y ${prefix}1N 1] [fet_gate_y ${prefix}1P -1] 0.3

    # the inverted output to the second gates
    set x_mid [expr {$x1 + $in * 1.5}]
    set x_pad [fet_side_pad ${prefix}1N $k_in]
    hwire metal2 $x_pad $x_mid $inv_n 0.4
    fet_strip_via ${prefix}1P $k_in $inv_p
    hwire metal2 [expr {[fet_strip ${prefix}1P $k_in] - $in * 0.13}] $x_mid $inv_p 0.3
    vwire metal2 $x_mid [expr {$inv_n - 0.2}] [expr {$inv_p + 0.15}] 0.3
    hwire metal2 $x_mid $x2 $y_upper 0.3
    vwire metal2 $x2 [fet_gate_y ${prefix}2N 1] [fet_gate_y ${prefix}2P -1] 0.3

    # output north to the edge
    set x_out [expr {$x2 + $in * 1.5}]
    fet_strip_via ${prefix}2N $k_in $inv_n 0.3
    hwire metal2 [expr {[fet_strip ${prefix}2N $k_in] - $in * 0.13}] $x_out $inv_n 0.3
    fet_strip_via ${prefix}2P $k_in $inv_p
    hwire metal2 [expr {[fet_strip ${prefix}2P $k_in] - $in * 0.13}] $x_out $inv_p 0.3
    vwire metal2 $x_out [expr {$inv_n - 0.15}] $top 0.4

    # vss from the mirror's rings, dvdd rings joined across the well
    set x_pad [fet_side_pad ${prefix}1N $k_out 0]
    vwire metal1 $x_pad [expr {$mirror_high + 2.6}] $inv_n 0.3
    set x_side [expr {$x2 + $in * 0.95}]
    vwire metal1 $x_side [expr {$mirror_high + 2.55}] [expr {$inv_n - 1.09}] 0.16
    hwire metal1 [expr {$x1 + $in * 0.87}] [expr {$x2 - $in * 0.87}] $inv_p
    hwire metal1 [expr {$x2 + $in * 0.87}] $centre $inv_p
    rect nwell [expr {$x1 - $in * 1.72}] [expr {$inv_p - 2.36}] $centre [expr {$inv_p + 2.36}]

    return $x_out
}

set x_up [comparator -1 XMU A B mir one]
set x_dn [comparator 1 XMD B A one mir]

# AVDD WELL
rect nwell [expr {$centre - 21.55}] 37.5 [expr {$centre + 21.55}] [expr {$pair_high + 3.36}]

# SHARED LINES
hwire metal4 $west [expr {$centre + $column + 0.3}] $y_vbp 0.6
hwire metal4 $west [expr {$centre + $column + 0.3}] $y_pd 0.6
vwire metal3 $centre $res_north $y_filt 0.6

# filt keeps its name in the extraction, so that the receiver's benches can probe it
box [snap [expr {$centre - 0.3}]]um [snap [expr {$res_north + 0.5}]]um [snap [expr {$centre + 0.3}]]um [snap [expr {$res_north + 1.1}]]um
label filt center metal3

# avdd out west from the tail's ring
set x_avdd [fet_ring_via XMUT -1 $pair_low]
hwire metal2 $west $x_avdd $pair_low 0.4

# dvdd north from the centre of the ring joins
via via1 $centre $inv_p 0.2 0.2 0.1
vwire metal2 $centre $inv_p $top 0.4

# vss down the east side to the line under the filter
set x_vss 44.8
set y_tie [expr {$mirror_low - 1.0}]
set x_tie [fet_ring_via XMDS 1 $y_tie]
hwire metal2 $x_tie [expr {$x_vss + 0.3}] $y_tie 0.4
up3 $x_vss $y_tie
vwire metal3 $x_vss $y_vss $y_tie 0.6
via via3 $x_vss $y_vss 0.4 0.4
hwire metal4 [expr {[res_x 0] - 0.3}] $east $y_vss 0.6

# PORTS
set index 1
foreach {net layer x1 y1 x2 y2} [list \
    vres metal2 [expr {$x_vres - 0.2}] 0.0 [expr {$x_vres + 0.2}] 0.6 \
    vlo metal4 [expr {$east - 0.6}] [expr {$y_threshold - 0.3}] $east [expr {$y_threshold + 0.3}] \
    vhi metal4 $west [expr {$y_threshold - 0.3}] [expr {$west + 0.6}] [expr {$y_threshold + 0.3}] \
    up metal2 [expr {$x_up - 0.2}] [expr {$top - 0.6}] [expr {$x_up + 0.2}] $top \
    dn metal2 [expr {$x_dn - 0.2}] [expr {$top - 0.6}] [expr {$x_dn + 0.2}] $top \
    vbp metal4 $west [expr {$y_vbp - 0.3}] [expr {$west + 0.6}] [expr {$y_vbp + 0.3}] \
    pd metal4 $west [expr {$y_pd - 0.3}] [expr {$west + 0.6}] [expr {$y_pd + 0.3}] \
    avdd metal2 $west [expr {$pair_low - 0.2}] [expr {$west + 0.6}] [expr {$pair_low + 0.2}] \
    dvdd metal2 [expr {$centre - 0.2}] [expr {$top - 0.6}] [expr {$centre + 0.2}] $top \
    vss metal4 [expr {$east - 0.6}] [expr {$y_vss - 0.3}] $east [expr {$y_vss + 0.3}]] {
    port_label $net $layer $x1 $y1 $x2 $y2 $index
    incr index
}

select top cell
gds write window.gds
quit -noprompt
