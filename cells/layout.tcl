# Drawing helpers and the shared floorplan of sram11t_cell and sram_tap.
# Coordinates are in um; Magic's internal grid is 5 nm.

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

proc rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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
proc read_sizes {path} {
    set devices {PM1 PM2 NM1 NM2 NM3 NM4 NM5 NM6 NM7 NA1 NA2}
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
    edge_diff 0.135
    rail 0.30
    rail_mcon 0.10
    line 0.26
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

# A stale .mag on the search path would be loaded and painted over, so the
# old views go before the cell is opened.
proc start_cell {cell} {
    global repo_dir
    foreach ext {mag ports} {
        file delete -force $repo_dir/build/mag/$cell.$ext
    }
    file delete -force $repo_dir/build/gds/$cell.gds
    snap internal
    load $cell -silent
}

# The port boxes go beside the .mag, so that a parent can label them again.
proc write_views {cell} {
    global repo_dir port_boxes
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
}

proc read_ports {cell} {
    global repo_dir
    set fh [open $repo_dir/build/mag/$cell.ports r]
    set boxes [split [string trim [read $fh]] \n]
    close $fh
    return $boxes
}
