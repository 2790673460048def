# Drawing helpers, the floorplans of the bitcells and the tap strap drawn
# beside them. Coordinates are in um; Magic's internal grid is 5 nm.

set cells_dir [file dirname [file normalize [info script]]]
set repo_dir [file dirname $cells_dir]

proc um {value} {
    set units [expr {$value / 0.005}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "coordinate $value um is off the 5 nm grid"
    }
    return $rounded
}

# Every box is kept for the .boxes view, from which the tiler reads the
# wells, rails and lines that meet a cell's edges.
set drawn_boxes {}

proc rect {layer x1 y1 x2 y2} {
    global drawn_boxes
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    lappend drawn_boxes [list $layer $x1 $y1 $x2 $y2]
}

set port_boxes {}

proc port_label {name layer x1 y1 x2 y2 {index 0}} {
    global port_boxes
    lappend port_boxes [list $name $layer $x1 $y1 $x2 $y2]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    if {$index > 0} {
        port make $index
    }
    select clear
}

proc snap5 {value} {
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

proc floor5 {value} {
    return [expr {floor($value / 0.005 + 1e-6) * 0.005}]
}

proc fmt {value} {
    return [format %.3f $value]
}

# SIZES FILE
set sram11t_devices {PM1 PM2 NM1 NM2 NM3 NM4 NM5 NM6 NM7 NA1 NA2}
set sram6t_devices {PU1 PU2 PD1 PD2 PG1 PG2}

proc read_sizes {path devices} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3} {
            error "$path:$number: expected 'device w l', got '$line'"
        }
        lassign $line device w l
        if {$device ni $devices} {
            error "$path:$number: unknown device $device"
        }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "$path:$number: size is not a number in '$line'"
        }
        dict set sizes $device [list $w $l]
    }
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            error "$path: no size for $device"
        }
    }
    return $sizes
}

# Rules of sky130 used below, in um
array set rule {
    diff_space 0.27
    poly_space 0.21
    poly_endcap 0.13
    poly_diff 0.075
    sd_overhang 0.25
    licon 0.17
    licon_gate 0.055
    licon_diff_end 0.06
    licon_poly_diff 0.19
    licon_poly_pdiff 0.235
    pad_h 0.05
    pad_v 0.08
    li_space 0.17
    li_ext 0.08
    mcon 0.17
    m1_mcon_h 0.06
    m1_mcon_v 0.03
    via 0.26
    m1_via_h 0.0
    m1_via_v 0.03
    m2_width 0.26
    m1_space 0.14
    nwell_pdiff 0.18
    nwell_ndiff 0.34
    nwell_ntap 0.18
    edge_diff 0.135
    edge_poly 0.105
    edge_li 0.085
    tap_licon 0.12
    mcon_space 0.19
    ptap_nwell 0.13
    m2_via_v 0.03
    rail 0.30
    rail_mcon 0.10
    line 0.26
}

# SHAPES
# diffusion contact with its li1 pad, centred in y on a strip of height w
proc diff_contact {type x y0 w} {
    global rule
    set y [floor5 [expr {$y0 + ($w - $rule(licon)) / 2.0}]]
    rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect locali $x [expr {$y - $rule(li_ext)}] [expr {$x + $rule(licon)}] [expr {$y + $rule(licon) + $rule(li_ext)}]
    return $y
}

# poly contact with li1 over it; the poly pad reaches from px1 to px2.
# A contact whose li1 leaves sideways gets no vertical li1 extension.
proc poly_contact {x y px1 px2 {li vertical}} {
    global rule
    rect polysilicon $px1 [expr {$y - $rule(pad_v)}] $px2 [expr {$y + $rule(licon) + $rule(pad_v)}]
    rect pcontact $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    if {$li eq "vertical"} {
        rect locali $x [expr {$y - $rule(li_ext)}] [expr {$x + $rule(licon)}] [expr {$y + $rule(licon) + $rule(li_ext)}]
    }
}

# mcon at (x, y) with a met1 pad, and a via1 beside it at (vx, vy)
proc via_stack {x y vx vy} {
    global rule
    rect viali $x $y [expr {$x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
    rect m2contact $vx $vy [expr {$vx + $rule(via)}] [expr {$vy + $rule(via)}]
    set x1 [expr {min($x - $rule(m1_mcon_h), $vx - $rule(m1_via_h))}]
    set x2 [expr {max($x + $rule(mcon) + $rule(m1_mcon_h), $vx + $rule(via) + $rule(m1_via_h))}]
    set y1 [expr {min($y - $rule(m1_mcon_v), $vy - $rule(m1_via_v))}]
    set y2 [expr {max($y + $rule(mcon) + $rule(m1_mcon_v), $vy + $rule(via) + $rule(m1_via_v))}]
    rect metal1 $x1 $y1 $x2 $y2
}

# one strip of series devices: {device left_extension right_extension} ...
proc strip {type sizes g y0 devices} {
    foreach item $devices {
        lassign $item device left right
        lassign [dict get $sizes $device] w l
        set x [dict get $g $device x]
        rect $type [expr {$x - $left}] $y0 [expr {$x + $l + $right}] [expr {$y0 + $w}]
    }
}

# extension of a device's diffusion into the region towards a neighbour
proc reach {sizes device neighbour region} {
    global rule
    set own [lindex [dict get $sizes $device] 0]
    set other [lindex [dict get $sizes $neighbour] 0]
    if {$other >= $own} {
        return $region
    }
    return $rule(sd_overhang)
}

# Reach of a pull-down's diffusion towards its access device. A pull-down
# wider than its access device keeps its full width up to the poly spacing
# from the access gate, so that more contacts to the storage node fit beside
# its own gate; one contact at the narrow step left about 0.6 kOhm of
# contact and diffusion in series with the 11T stack.
proc pulldown_reach {sizes pulldown access region} {
    global rule
    if {[lindex [dict get $sizes $pulldown] 0] > [lindex [dict get $sizes $access] 0]} {
        return [expr {$region - $rule(poly_diff)}]
    }
    return [reach $sizes $pulldown $access $region]
}

# metal2 column line over the full height, centred on x; returns the x of
# a via1 centred on it
proc column_line {name x} {
    global rule height column
    set half [expr {$rule(m2_width) / 2.0}]
    set x1 [floor5 [expr {$x - $half}]]
    rect metal2 $x1 0 [expr {$x1 + $rule(m2_width)}] $height
    dict set column $name [list $x1 [expr {$x1 + $rule(m2_width)}]]
    return [expr {$x1 + ($rule(m2_width) - $rule(via)) / 2.0}]
}

# FLOORPLAN
# The cell is built of horizontal bands, bottom to top: VSS rail, WL line,
# LW and RW contacts, the main n-strip (NA1 NM1 NM3 NM4 NM2 NA2), the
# n-well with PM1 and PM2 and the VDD line, the read strip (NM7 NM6 NM5),
# the RWL line and the top VSS rail.  Gates are vertical poly.
proc floorplan {sizes} {
    global rule
    foreach device [dict keys $sizes] {
        lassign [dict get $sizes $device] w l
        set W($device) $w
        set L($device) $l
    }
    set g [dict create]

    # main strip, x positions of gates from the left
    set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
    set contact_region [expr {$rule(licon_gate) + $rule(licon) + 0.115}]
    set step_region [expr {$rule(sd_overhang) + $rule(poly_diff)}]
    set x [expr {$rule(edge_diff) + $end}]
    dict set g main_left $rule(edge_diff)
    dict set g NA1 x $x
    set x [expr {$x + $L(NA1) + $contact_region}]
    dict set g NM1 x $x
    set f1 $rule(poly_space)
    if {$W(NM1) != $W(NM3)} {set f1 [expr {max($f1, $step_region)}]}
    set x [expr {$x + $L(NM1) + $f1}]
    dict set g NM3 x $x
    set vss_region 0.31
    if {$W(NM3) != $W(NM4)} {set vss_region [expr {max($vss_region, $step_region)}]}
    set x [expr {$x + $L(NM3) + $vss_region}]
    dict set g NM4 x $x
    set f2 $rule(poly_space)
    if {$W(NM2) != $W(NM4)} {set f2 [expr {max($f2, $step_region)}]}
    set x [expr {$x + $L(NM4) + $f2}]
    dict set g NM2 x $x
    set x [expr {$x + max($L(NM2), $L(PM2)) + $contact_region}]
    dict set g NA2 x $x
    set x [expr {$x + $L(NA2) + $end}]
    dict set g main_right $x

    # p strip and read strip hang from the gates of NM1 and NM2
    set n0 [dict get $g NM1 x]
    dict set g PM1 x $n0
    dict set g PM2 x [dict get $g NM2 x]
    dict set g NM7 x $n0
    set r2 $rule(poly_space)
    if {$W(NM7) != $W(NM6)} {set r2 [expr {max($r2, $step_region)}]}
    set x [expr {$n0 + $L(NM7) + $r2}]
    dict set g NM6 x $x
    set r1 $rule(poly_space)
    if {$W(NM6) != $W(NM5)} {set r1 [expr {max($r1, $step_region)}]}
    set x [expr {$x + $L(NM6) + $r1}]
    dict set g NM5 x $x
    set x [expr {$x + $L(NM5) + $end}]
    dict set g read_right $x
    dict set g read_left [expr {$n0 - $end}]

    set width [expr {max([dict get $g main_right], $x) + $rule(edge_diff)}]
    dict set g width [snap5 $width]

    # vertical bands
    set y 0.0
    dict set g vss_bottom [list 0.0 $rule(rail)]
    set y [expr {$rule(rail) + $rule(m1_space)}]
    dict set g wl_line [list $y [expr {$y + $rule(line)}]]
    set y [expr {$y + $rule(line) + $rule(m1_space)}]
    dict set g foot_pad_bottom $y
    # LW and RW contacts: mcon over the poly contact, via1 above it
    set mcon_y [expr {$y + $rule(m1_mcon_v)}]
    dict set g foot_contact_y $mcon_y
    set poly_top [expr {$mcon_y + $rule(licon) + $rule(pad_v)}]
    set yn0 [expr {$poly_top + $rule(poly_space) + $rule(poly_endcap)}]
    dict set g main_bottom $yn0
    set main_w [expr {max($W(NA1), $W(NM1), $W(NM3), $W(NM4), $W(NM2), $W(NA2))}]
    set main_top [expr {$yn0 + $main_w}]
    dict set g main_top $main_top
    # cross-coupling row of Q in the middle gap
    set q_licon [expr {$main_top + $rule(poly_endcap) + $rule(poly_space) + $rule(pad_v)}]
    dict set g q_licon_y $q_licon
    set yp0 [expr {$q_licon + $rule(licon) + $rule(licon_poly_pdiff)}]
    dict set g p_bottom $yp0
    set p_w [expr {max($W(PM1), $W(PM2))}]
    set p_top [expr {$yp0 + $p_w}]
    dict set g p_top $p_top
    # cross-coupling row of NQ in the upper gap
    set nq_licon [expr {$p_top + $rule(licon_poly_pdiff)}]
    dict set g nq_licon_y $nq_licon
    set yr0 [expr {$nq_licon + $rule(licon) + $rule(licon_poly_diff)}]
    set yr0 [expr {max($yr0, $p_top + $rule(nwell_pdiff) + $rule(nwell_ndiff))}]
    dict set g read_bottom $yr0
    set read_w [expr {max($W(NM5), $W(NM6), $W(NM7))}]
    set read_top [expr {$yr0 + $read_w}]
    dict set g read_top $read_top
    set rwl_licon [expr {$read_top + $rule(licon_poly_diff)}]
    dict set g rwl_licon_y $rwl_licon
    set rwl_bottom [expr {$rwl_licon - $rule(m1_mcon_v)}]
    dict set g rwl_line [list $rwl_bottom [expr {$rwl_bottom + $rule(line)}]]
    set height [expr {$rwl_bottom + $rule(line) + $rule(m1_space) + $rule(rail)}]
    set height [snap5 $height]
    dict set g height $height
    dict set g vss_top [list [expr {$height - $rule(rail)}] $height]
    dict set g nwell [list [expr {$main_top + $rule(nwell_ndiff)}] [expr {$yr0 - $rule(nwell_ndiff)}]]
    set vdd_mid [expr {($yp0 + $p_top) / 2.0}]
    dict set g vdd_line [list [snap5 [expr {$vdd_mid - $rule(line) / 2.0}]] [snap5 [expr {$vdd_mid + $rule(line) / 2.0}]]]
    return $g
}

# FLOORPLAN OF THE 6T CELL
# Bands, bottom to top: VSS rail, WL line, the n-strip (PG1 PD1 PD2 PG2),
# two cross-coupling rows (Q, then NQ), the p-strip (PU1 PU2) in the n-well
# and the VDD rail on the top edge. The gates of PD1 and PU1 share one
# vertical poly line, as do PD2 and PU2.
proc floorplan_6t {sizes} {
    global rule
    foreach device {PU1 PU2 PD1 PD2 PG1 PG2} {
        lassign [dict get $sizes $device] W($device) L($device)
    }
    set g [dict create]

    # n-strip, x positions of gates from the left; a storage node's contacts
    # sit 0.115 um from its gate line
    set clear 0.115
    set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
    set contact_region [expr {$rule(licon_gate) + $rule(licon) + $clear}]
    set step_region [expr {$rule(sd_overhang) + $rule(poly_diff)}]
    set x1 [expr {$rule(edge_diff) + $end + $L(PG1) + $contact_region}]
    set long1 [expr {max($L(PD1), $L(PU1))}]
    set short1 [expr {min($L(PD1), $L(PU1))}]
    set long2 [expr {max($L(PD2), $L(PU2))}]
    set short2 [expr {min($L(PD2), $L(PU2))}]

    # The storage node columns leave no room beside the gate lines, so the
    # NQ gate contact goes right of the first line and the Q gate contact
    # left of the second, both over the supply region between the lines.
    # Their poly pads must clear each other and the opposite line, and their
    # li1 the VSS column beside the first line and the VDD column beside the
    # second.
    set nq_contact [expr {$rule(li_space) - $clear}]
    set q_contact [expr {$clear - $rule(li_space) - $rule(licon)}]
    set nq_pad [expr {max($nq_contact + $rule(licon) + $rule(pad_h), $short1)}]
    set q_pad [expr {min($long2 + $q_contact - $rule(pad_h), 0.0)}]
    set supply_contact [expr {$rule(licon_gate) + $rule(licon)}]
    set n_supply [expr {$rule(licon) + 2 * $rule(licon_gate)}]
    if {$W(PD1) != $W(PD2)} {set n_supply [expr {max($n_supply, $step_region)}]}
    set p_supply [expr {$rule(licon) + 2 * $rule(licon_gate)}]
    if {$W(PU1) != $W(PU2)} {set p_supply [expr {max($p_supply, $step_region)}]}
    set pitch [expr {max($L(PD1) + $n_supply, $L(PU1) + $p_supply, \
        $nq_pad + $rule(poly_space), \
        max($long1, $nq_pad) + $rule(poly_space) - $q_pad, \
        $L(PD1) + $supply_contact + $rule(li_space) - $long2 - $q_contact, \
        $nq_contact + $rule(licon) + $rule(li_space) + $supply_contact)}]
    set x2 [expr {$x1 + $pitch}]
    foreach device {PD1 PU1} {dict set g $device x $x1}
    foreach device {PD2 PU2} {dict set g $device x $x2}
    dict set g PG1 x [expr {$rule(edge_diff) + $end}]
    set x [expr {$x2 + $long2 + $contact_region}]
    dict set g PG2 x $x
    dict set g width [snap5 [expr {$x + $L(PG2) + $end + $rule(edge_diff)}]]
    dict set g q_x [expr {$x1 - $clear - $rule(licon)}]
    dict set g nq_x [expr {$x2 + $long2 + $clear}]
    dict set g nq_contact_x [expr {$x1 + $nq_contact}]
    dict set g q_contact_x [expr {$x2 + $long2 + $q_contact}]
    dict set g nq_pad [list $x1 [expr {$x1 + $nq_pad}]]
    dict set g q_pad [list [expr {$x2 + $q_pad}] [expr {$x2 + max($short2, $long2 + $q_contact + $rule(licon) + $rule(pad_h))}]]

    # vertical bands
    dict set g vss_bottom [list 0.0 $rule(rail)]
    set y [expr {$rule(rail) + $rule(m1_space)}]
    dict set g wl_line [list $y [expr {$y + $rule(line)}]]
    set wl_y [expr {$y + ($rule(line) - $rule(licon)) / 2.0}]
    dict set g wl_contact_y $wl_y
    set yn0 [expr {$wl_y + $rule(licon) + max($rule(licon_poly_diff), $rule(pad_v) + $rule(poly_diff))}]
    dict set g main_bottom $yn0
    set main_top [expr {$yn0 + max($W(PG1), $W(PD1), $W(PD2), $W(PG2))}]
    dict set g main_top $main_top
    # The top contacts of the strips end 0.06 um inside them, and their li1
    # 0.08 um above, so the Q row keeps the li1 spacing from that. The li1
    # of each gate contact reaches 0.08 um above and below it, so the extra
    # storage contacts beside the pull-down gates stop lower (upper_top),
    # since those beside PD2 lie under the Q gate contact.
    set q_licon [expr {$main_top + max($rule(licon_poly_diff), \
        $rule(li_ext) - $rule(licon_diff_end) + $rule(li_space))}]
    dict set g q_licon_y $q_licon
    dict set g upper_top [expr {$q_licon - 2 * $rule(li_ext) - $rule(li_space) - $rule(licon)}]
    set nq_licon [expr {$q_licon + $rule(licon) + $rule(li_ext) + $rule(li_space)}]
    dict set g nq_licon_y $nq_licon
    set yp0 [expr {max($nq_licon + $rule(licon) + $rule(licon_poly_pdiff), \
        $main_top + $rule(nwell_ndiff) + $rule(nwell_pdiff))}]
    dict set g p_bottom $yp0
    set p_top [expr {$yp0 + max($W(PU1), $W(PU2))}]
    dict set g p_top $p_top
    # the y-mirrored neighbour's pull-up gates end across the top edge
    set top_margin [expr {max($rule(edge_diff), $rule(poly_endcap) + $rule(poly_space) / 2.0)}]
    set height [snap5 [expr {$p_top + $top_margin}]]
    dict set g height $height
    dict set g vdd_top [list [expr {$height - $rule(rail)}] $height]
    dict set g nwell [list [expr {$main_top + $rule(nwell_ndiff)}] $height]
    return $g
}

# TAP STRAP
# The strap beside a row of bitcells draws a p-tap under each VSS rail and an
# n-tap under the VDD line. The row gives its height, its n-well band, every
# metal1 line that passes through, the VSS rails (each on the bottom or top
# edge) and the VDD line.
set tap_width 0.86
array set strap_track {VSS {0.07 0.33} VDD {0.53 0.79}}   ;# metal2 straps, from the left edge

proc row_edge {line height} {
    lassign $line y1 y2
    if {abs($y1) < 1e-6} {
        return bottom
    }
    if {abs($y2 - $height) < 1e-6} {
        return top
    }
    return inner
}

# via1 of a metal2 strap on a line: 0.03 um in from the edge on a rail, over
# the whole line inside the row
proc strap_via {x1 x2 line height} {
    global rule
    lassign $line y1 y2
    switch [row_edge $line $height] {
        bottom {
            set y1 $rule(m1_via_v)
            set y2 [expr {$y1 + $rule(via)}]
        }
        top {
            set y2 [expr {$height - $rule(m1_via_v)}]
            set y1 [expr {$y2 - $rule(via)}]
        }
    }
    rect m2contact $x1 $y1 $x2 $y2
}

proc tap_strap {row} {
    global rule tap_width strap_track
    set height [dict get $row height]
    set width $tap_width
    set vss_strap $strap_track(VSS)
    set vdd_strap $strap_track(VDD)
    set tap_x1 0.135
    set tap_x2 [expr {$width - 0.135}]
    set contact_x 0.345
    set ptap_mcon_x 0.50
    set ntap_mcon_x 0.135

    # WELL AND LINES
    lassign [dict get $row nwell] nw0 nw1
    rect nwell 0 $nw0 $width $nw1
    foreach line [dict get $row lines] {
        lassign $line y1 y2
        rect metal1 0 $y1 $width $y2
    }

    # P TAPS
    # The tap diffusion reaches the cell edge so that it merges with the
    # y-mirrored neighbour; the contact sits 0.10 um in, like the rail mcons.
    foreach rail [dict get $row vss] {
        switch [row_edge $rail $height] {
            bottom {
                set y $rule(rail_mcon)
                set d1 0.0
                set d2 [expr {$y + $rule(licon) + $rule(licon_diff_end)}]
            }
            top {
                set y [expr {$height - $rule(rail_mcon) - $rule(licon)}]
                set d1 [expr {$y - $rule(licon_diff_end)}]
                set d2 $height
            }
            default {
                error "VSS rail $rail is not on an edge of the row"
            }
        }
        rect psubstratepdiff $tap_x1 $d1 $tap_x2 $d2
        rect psubstratepcontact $contact_x $y [expr {$contact_x + $rule(licon)}] [expr {$y + $rule(licon)}]
        rect locali [expr {$contact_x - $rule(li_ext)}] $y [expr {$ptap_mcon_x + $rule(mcon)}] [expr {$y + $rule(licon)}]
        rect viali $ptap_mcon_x $y [expr {$ptap_mcon_x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
    }

    # N TAP
    # Centred on the VDD line where the well allows; a VDD rail on the edge
    # leaves too little well above it, so the tap moves down, and its mcon
    # stays on the rail.
    lassign [dict get $row vdd] v1 v2
    set y [floor5 [expr {($v1 + $v2 - $rule(licon)) / 2.0}]]
    set tap_margin [expr {$rule(nwell_ntap) + $rule(licon_diff_end)}]
    set y [expr {min($y, $nw1 - $tap_margin - $rule(licon))}]
    if {$y < $nw0 + $tap_margin - 1e-6} {
        error "the n-well band $nw0 $nw1 holds no n-tap"
    }
    set mcon_y [expr {min(max($y, $v1 + $rule(m1_mcon_v)), $v2 - $rule(m1_mcon_v) - $rule(mcon))}]
    set nx $contact_x
    rect nsubstratendiff [expr {$tap_x1 + 0.045}] [expr {$y - $rule(licon_diff_end)}] [expr {$tap_x2 - 0.045}] [expr {$y + $rule(licon) + $rule(licon_diff_end)}]
    rect nsubstratencontact $nx $y [expr {$nx + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect locali $ntap_mcon_x [expr {min($y, $mcon_y)}] [expr {$nx + $rule(licon) + $rule(li_ext)}] [expr {max($y, $mcon_y) + $rule(licon)}]
    rect viali $ntap_mcon_x $mcon_y [expr {$ntap_mcon_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]

    # STRAPS
    # VSS joins every rail and VDD its line on metal2, so that every rail and
    # the straps of a column meet in metal and not only through the substrate.
    lassign $vss_strap s1 s2
    rect metal2 $s1 0 $s2 $height
    foreach rail [dict get $row vss] {
        strap_via $s1 $s2 $rail $height
    }
    lassign $vdd_strap s1 s2
    rect metal2 $s1 0 $s2 $height
    strap_via $s1 $s2 [dict get $row vdd] $height

    # PORTS
    port_label VDD metal1 0.1 $v1 0.3 $v2 1
    lassign [lindex [dict get $row vss] 0] y1 y2
    port_label VSS metal1 0.1 $y1 0.3 $y2 2
}

# A stale .mag on the search path would be loaded and painted over, so the
# old views go before the cell is opened.
proc start_cell {cell} {
    global repo_dir
    foreach ext {mag ports boxes} {
        file delete -force $repo_dir/build/mag/$cell.$ext
    }
    file delete -force $repo_dir/build/gds/$cell.gds
    snap internal
    load $cell -silent
}

# The port boxes go beside the .mag, so that a parent can label them again.
proc write_views {cell} {
    global repo_dir port_boxes drawn_boxes
    file mkdir $repo_dir/build/mag $repo_dir/build/gds
    select top cell
    file delete -force $repo_dir/build/mag/$cell.mag
    cellname filepath $cell build/mag
    writeall force $cell
    if {![file exists $repo_dir/build/mag/$cell.mag]} {
        error "$cell.mag was not written"
    }
    gds write $repo_dir/build/gds/$cell.gds
    set fh [open $repo_dir/build/mag/$cell.ports w]
    foreach item $port_boxes {
        puts $fh $item
    }
    close $fh
    set fh [open $repo_dir/build/mag/$cell.boxes w]
    foreach item $drawn_boxes {
        puts $fh $item
    }
    close $fh
}

# one box a line of a cell's .ports or .boxes view
proc read_view {cell extension} {
    global repo_dir
    set path [file join $repo_dir build mag $cell.$extension]
    if {![file exists $path]} {
        error "$path is missing; build $cell first"
    }
    set fh [open $path r]
    set boxes [split [string trim [read $fh]] \n]
    close $fh
    return $boxes
}

proc read_ports {cell} {
    return [read_view $cell ports]
}

# A bitcell with its tap strap abutted on the right. Each port of the
# bitcell is labelled again in the top cell, on a copy of the metal beneath
# it, because only top-cell labels name the unit's ports.
proc draw_unit {unit cell tap cell_width} {
    addpath build/mag
    start_cell $unit
    box values 0 0 0 0
    getcell $cell child 0 0
    box values [um $cell_width] 0 [um $cell_width] 0
    getcell $tap child 0 0
    set index 0
    foreach item [read_ports $cell] {
        lassign $item name layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        port_label $name $layer $x1 $y1 $x2 $y2 [incr index]
    }
    write_views $unit
}

# PERIPHERY
# Column cells are as wide as the bitcell and carry its column lines on the
# same metal2 tracks; the WL gate is as high as the bitcell's row and meets
# its rails and word line.
proc periphery_sizes {cell} {
    global cells_dir
    if {![llength [info commands read_periphery_sizes]]} {
        uplevel #0 [list source [file join $cells_dir periphery.tcl]]
    }
    set all [read_periphery_sizes [file join [file dirname $cells_dir] sizing periphery.sizes]]
    return [cell_sizes $all $cell]
}

# Tracks of BL NBL RBL LW RW as drawn in the bitcell, and the one free
# track (DOUT), which lies between BL and LW.
proc column_tracks {} {
    global repo_dir rule
    set tracks [dict create]
    foreach item [read_ports sram11t_cell] {
        lassign $item name layer x1 y1 x2 y2
        if {$name in {BL NBL RBL LW RW}} {
            dict set tracks $name [list $x1 $x2]
        }
    }
    foreach name {BL NBL RBL LW RW} {
        if {![dict exists $tracks $name]} {
            error "sram11t_cell.ports has no $name"
        }
    }
    set left [lindex [dict get $tracks BL] 1]
    set right [lindex [dict get $tracks LW] 0]
    if {$right - $left < 2 * $rule(m1_space) + $rule(m2_width) - 1e-6} {
        error "no free metal2 track between BL and LW"
    }
    set x1 [floor5 [expr {($left + $right - $rule(m2_width)) / 2.0}]]
    dict set tracks DOUT [list $x1 [expr {$x1 + $rule(m2_width)}]]
    return $tracks
}

proc column_width {} {
    global repo_dir
    set fh [open [file join $repo_dir build mag sram11t_cell.size] r]
    set size [string trim [read $fh]]
    close $fh
    return [lindex $size 0]
}

# Width that the bitcell's main strip needs, with its edge margin. The column
# tracks all lie over the main strip; a read strip longer than it widens the
# cell at the right only.
proc column_main_width {} {
    global repo_dir rule sram11t_devices
    set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes] $sram11t_devices]]
    return [snap5 [expr {[dict get $g main_right] + $rule(edge_diff)}]]
}

# Row lines, rails and n-well band of the bitcell's row
proc row_frame {} {
    global repo_dir sram11t_devices
    set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes] $sram11t_devices]]
    set frame [dict create]
    foreach key {height vss_bottom vss_top wl_line rwl_line vdd_line nwell} {
        dict set frame $key [dict get $g $key]
    }
    return $frame
}

# GUARD RING
# A segment is a straight piece of the p+ guard ring, drawn along x, with
# its band in the middle of the cell so that the far side of a tile needs no
# mirroring; the tiler turns segments for the sides. Tap, li1 and metal1
# reach the segment's ends so that abutted segments make one band.
set ring_width 0.71
set ring_length 0.72
array set ring {
    tap {0.15 0.56}
    li {0.19 0.52}
    metal {0.14 0.57}
    contact 0.27
}

proc ring_contact {x y} {
    global rule
    rect psubstratepcontact $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect viali $x $y [expr {$x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
}
