# sram_write_driver: data inverter and the four NAND2 drivers of BL NBL LW RW
# under one bitcell column.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_write_driver.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set sizes [periphery_sizes sram_write_driver]
foreach device [dict keys $sizes] {
    lassign [dict get $sizes $device] W($device) L($device)
}
set width [column_width]
set tracks [column_tracks]
set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
set between [expr {$rule(licon) + 2 * $rule(licon_gate)}]
set step_region [expr {$rule(sd_overhang) + $rule(poly_diff)}]
set cap $rule(poly_endcap)
set bar [tcl::mathfunc::min {*}[lmap device [dict keys $sizes] {set L($device)}]]
set tap_top [expr {$rule(edge_diff) + 2 * $rule(licon_diff_end) + $rule(licon)}]
# A bitcell widened by its read strip leaves the tracks where they were, so
# the devices keep to the width of its main strip and the rest stays empty.
set main_width [column_main_width]
set x_edge [expr {$main_width - $rule(edge_diff)}]
set x_well $rule(nwell_pdiff)
set x_well_edge [expr {$main_width - $rule(nwell_pdiff)}]

# ROWS
# Bottom to top: the BL and RW stacks with MNI beside them, the LW and NBL
# stacks, their pull-ups on the same gate lines, then the BL and RW pull-ups
# with MPI. The gate lines of NP_BL and PP_BL meet in one poly line at the
# left, so that the lower and upper halves of the BL/RW gates share P.
set rows {r1 r2 r3 r4 inv}
dict set row r1 devices {NP_BL ND_BL ND_RW NP_RW}
dict set row r1 regions {{end BL} {plain S_BL} {contact VSS} {plain S_RW} {end RW}}
dict set row inv devices {MNI}
dict set row inv regions {{end VSS} {end DN}}
dict set row r2 devices {NP_LW ND_LW ND_NBL NP_NBL}
dict set row r2 regions {{end LW} {plain S_LW} {contact VSS} {plain S_NBL} {end NBL}}
dict set row r3 devices {PP_LW PD_LW PD_NBL PP_NBL}
dict set row r3 regions {{end VDD} {contact LW} {contact VDD} {contact NBL} {end VDD}}
dict set row r4 devices {PP_BL PD_BL PD_RW PP_RW MPI}
dict set row r4 regions {{end VDD} {contact BL} {contact VDD} {contact RW} {contact VDD} {end DN}}
foreach name {r1 r2 inv} {dict set row $name type ndiffusion}
foreach name {r3 r4} {dict set row $name type pdiffusion}

proc region_widths {devices regions} {
    global rule W end between step_region
    set widths {}
    set index 0
    foreach region $regions {
        set kind [lindex $region 0]
        set left [lindex $devices [expr {$index - 1}]]
        set right [lindex $devices $index]
        set differ [expr {$index > 0 && $right ne "" && $W($left) != $W($right)}]
        switch $kind {
            end {set w $end}
            contact {set w $between}
            plain {set w $rule(poly_space)}
        }
        if {$differ} {set w [expr {max($w, $step_region)}]}
        lappend widths $w
        incr index
    }
    return $widths
}

proc place_row {name x0 widths} {
    global row L
    set x $x0
    set gates [dict create]
    set starts {}
    set index 0
    foreach w $widths {
        lappend starts $x
        set x [expr {$x + $w}]
        set device [lindex [dict get $row $name devices] $index]
        if {$device ne ""} {
            dict set gates $device $x
            set x [expr {$x + $L($device)}]
        }
        incr index
    }
    dict set row $name x0 $x0
    dict set row $name x1 $x
    dict set row $name widths $widths
    dict set row $name starts $starts
    dict set row $name gates $gates
}

# contacts of a row: net, x, strip width and offset of the licon above the row
proc row_contacts {name} {
    global row rule W
    set devices [dict get $row $name devices]
    set contacts {}
    set index 0
    foreach region [dict get $row $name regions] start [dict get $row $name starts] w [dict get $row $name widths] {
        lassign $region kind net
        set left [lindex $devices [expr {$index - 1}]]
        set right [lindex $devices $index]
        incr index
        if {$kind eq "plain"} continue
        if {$index == 1} {
            set x [expr {$start + $rule(licon_diff_end)}]
            set strip $W($right)
        } elseif {$right eq ""} {
            set x [expr {$start + $rule(licon_gate)}]
            set strip $W($left)
        } else {
            set x [floor5 [expr {$start + ($w - $rule(licon)) / 2.0}]]
            set strip [expr {min($W($left), $W($right))}]
        }
        set offset [floor5 [expr {($strip - $rule(licon)) / 2.0}]]
        lappend contacts [list $net $x $strip $offset]
    }
    dict set row $name contacts $contacts
}

proc contact_x {name net {which 0}} {
    global row
    set found {}
    foreach contact [dict get $row $name contacts] {
        if {[lindex $contact 0] eq $net} {lappend found [lindex $contact 1]}
    }
    return [lindex $found $which]
}

# extreme of li1 (or of the via pads, on the X contacts) over a row's contacts
set x_nets {BL NBL LW RW}
proc row_extent {name what} {
    global row rule x_nets
    set values {}
    foreach contact [dict get $row $name contacts] {
        lassign $contact net x strip offset
        switch $what {
            li_top {lappend values [expr {$offset + $rule(licon) + $rule(li_ext)}]}
            li_bottom {lappend values [expr {$offset - $rule(li_ext)}]}
            m1_top {if {$net in $x_nets} {lappend values [expr {$offset + $rule(licon) / 2.0 + $rule(via) / 2.0 + $rule(m1_via_v)}]}}
            m1_bottom {if {$net in $x_nets} {lappend values [expr {$offset + $rule(licon) / 2.0 - $rule(via) / 2.0 - $rule(m1_via_v)}]}}
        }
    }
    if {$values eq ""} {return ""}
    if {[string match *top $what]} {
        return [tcl::mathfunc::max {*}$values]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc offset_max {name what} {
    set value [row_extent $name $what]
    if {$value eq ""} {return -1e9}
    return $value
}

proc sum {values} {
    set total 0.0
    foreach value $values {set total [expr {$total + $value}]}
    return $total
}

proc row_height {name} {
    global row W
    return [tcl::mathfunc::max {*}[lmap device [dict get $row $name devices] {set W($device)}]]
}

# HORIZONTAL PLACEMENT
# The BL/RW half starts at the left edge and MNI sits at the right of it;
# the LW/NBL half ends at the right edge with its n and p gates aligned.
# P diffusion keeps the well overlap from the side edges, where the well ends.
place_row r1 $rule(edge_diff) [region_widths [dict get $row r1 devices] [dict get $row r1 regions]]
place_row r4 $x_well [region_widths [dict get $row r4 devices] [dict get $row r4 regions]]
set inv_widths [region_widths {MNI} [dict get $row inv regions]]
place_row inv [expr {$x_edge - [sum $inv_widths] - $L(MNI)}] $inv_widths
set aligned [lmap a [region_widths [dict get $row r2 devices] [dict get $row r2 regions]] \
    b [region_widths [dict get $row r3 devices] [dict get $row r3 regions]] {expr {max($a, $b)}}]
set span [expr {[sum $aligned] + $L(NP_LW) + $L(ND_LW) + $L(ND_NBL) + $L(NP_NBL)}]
foreach name {r2 r3} {
    place_row $name [expr {$x_well_edge - $span}] $aligned
}
foreach name $rows {row_contacts $name}
foreach name $rows {
    dict for {device x} [dict get $row $name gates] {set X($device) $x}
}
foreach {a b} {NP_LW PP_LW ND_LW PD_LW ND_NBL PD_NBL NP_NBL PP_NBL} {
    if {abs($X($a) - $X($b)) > 1e-6} {error "$a and $b are not on one gate line"}
}
# MNI drops below the BL/RW stacks when they leave no room beside them
set inv_beside [expr {[dict get $row inv x0] >= [dict get $row r1 x1] + $rule(diff_space) - 1e-6}]
if {[contact_x inv VSS] < [contact_x r1 RW] + $rule(licon) + $rule(li_space) - 1e-6} {
    error "the VSS column of MNI runs into the RW contact"
}
if {[dict get $row r4 x1] > $x_well_edge + 1e-6} {
    error "the BL/RW pull-ups and MPI are wider than the cell"
}

# DN runs up the left side on li1, between the P contact of the left gate
# line and the contacts of the LW/NBL half
set x_link [expr {min([contact_x r2 LW], [contact_x r3 VDD]) - 2 * $rule(li_space)}]
set x_pleft [expr {$x_link - $rule(li_space) - $rule(licon)}]
if {$x_pleft - $rule(pad_h) < $rule(edge_poly) || $x_pleft > $X(NP_BL) + $L(NP_BL) || $x_pleft > $X(PP_BL) + $L(PP_BL)} {
    error "no room for the P contact of the left gate line"
}
if {$X(NP_BL) + $L(NP_BL) + $rule(poly_space) > $X(ND_BL) || $X(PP_BL) + $L(PP_BL) + $rule(poly_space) > $X(PD_BL)} {
    error "the left P line is too close to the data gates"
}

# VERTICAL BANDS
# under the BL/RW stacks: P bar of the half, D contact of MNI and the p-tap
# between them
set y1 [expr {max($tap_top + $rule(diff_space), $rule(edge_poly) + $bar + $rule(poly_space) + $cap)}]
set mni_d_drop [expr {max($rule(licon_poly_diff), $rule(li_space) + $rule(li_ext) - [row_extent inv li_bottom]) + $rule(licon)}]
set y_inv [expr {max($tap_top + $rule(diff_space), \
    $rule(rail) + $rule(m1_space) + $rule(m1_mcon_v) + $mni_d_drop)}]
if {$inv_beside} {
    set y1 [snap5 [expr {max($y1, $y_inv)}]]
    set y_inv $y1
} else {
    set y_inv [snap5 $y_inv]
    set y1 [snap5 [expr {max($y1, $y_inv + [row_height inv] + $rule(diff_space))}]]
}
set y1_top [expr {max($y1 + [row_height r1], $y_inv + [row_height inv])}]
set pbar1 [expr {$y1 - $cap - $rule(poly_space) - $bar}]
set mni_d_y [expr {$y_inv - $mni_d_drop}]

# DN row above the BL/RW stacks, with the VSS jog of the LW/NBL stacks
set li1_top [expr {max($y1 + [offset_max r1 li_top], $y_inv + [offset_max inv li_top])}]
set m11_top [expr {$y1 + [offset_max r1 m1_top]}]
set dn1 [snap5 [expr {max($y1_top + $rule(licon_poly_diff), $li1_top + $rule(li_space), \
    $m11_top + $rule(m1_space) + $rule(m1_mcon_v))}]]
set y2 [expr {max($y1_top + $rule(diff_space), \
    $dn1 + $rule(licon) + $rule(pad_v) + $rule(poly_space) + $cap, \
    $dn1 + $rule(licon) + $rule(licon_poly_diff), \
    $dn1 + $rule(licon) + $rule(li_space) - [row_extent r2 li_bottom], \
    $dn1 + $rule(mcon) + $rule(m1_mcon_v) + $rule(m1_space) - [row_extent r2 m1_bottom])}]
set y2 [snap5 $y2]
set y2_top [expr {$y2 + [row_height r2]}]

# P line and the D contact of the LW/NBL gates, across the well edge
set pc [expr {max($y2_top + $rule(licon_poly_diff), \
    $y2 + [row_extent r2 li_top] + $rule(li_space) + $rule(li_ext), \
    $y2 + [row_extent r2 m1_top] + $rule(m1_space) + ($rule(line) - $rule(mcon)) / 2.0)}]
set pc [snap5 $pc]
set p_line [list [expr {$pc - ($rule(line) - $rule(mcon)) / 2.0}] [expr {$pc + ($rule(line) + $rule(mcon)) / 2.0}]]
set dm [expr {[lindex $p_line 1] + $rule(m1_space) + $rule(m1_mcon_v)}]
set dm_pad [list [expr {$dm - $rule(m1_mcon_v)}] [expr {$dm + $rule(via) + $rule(m1_via_v)}]]
set y3 [expr {max($pc + $rule(licon) + $rule(licon_poly_pdiff), \
    $pc + $rule(licon) + $rule(pad_v) + $rule(poly_diff), \
    $pc + $rule(licon) + $rule(li_ext) + $rule(li_space) - [row_extent r3 li_bottom], \
    $dm + $rule(mcon) + $rule(li_space) - [row_extent r3 li_bottom], \
    [lindex $p_line 1] + $rule(m1_space) - [row_extent r3 m1_bottom], \
    [lindex $dm_pad 1] + $rule(m1_space) - [row_extent r3 m1_bottom], \
    $y2_top + $rule(nwell_ndiff) + $rule(nwell_pdiff))}]
set y3 [snap5 $y3]
set y3_top [expr {$y3 + [row_height r3]}]

# VDD bar of the LW/NBL pull-ups, then the DN row under the BL/RW pull-ups
set vdd_bar [snap5 [expr {$y3 + [row_extent r3 li_top] + $rule(li_space)}]]
set dn4 [snap5 [expr {max($vdd_bar + $rule(licon) + $rule(li_space), \
    $y3_top + $cap + $rule(poly_space) + $rule(pad_v))}]]
set y4 [expr {max($y3_top + $rule(diff_space), \
    $dn4 + $rule(licon) + $rule(licon_poly_pdiff), \
    $dn4 + $rule(licon) + $rule(pad_v) + $rule(poly_diff), \
    $dn4 + $rule(licon) + $rule(li_space) - [row_extent r4 li_bottom], \
    $y3 + [row_extent r3 m1_top] + $rule(m1_space) - [row_extent r4 m1_bottom])}]
set y4 [snap5 $y4]
set y4_top [expr {$y4 + [row_height r4]}]

# above the BL/RW pull-ups: their P bar, the D contact of MPI, the n-tap
set pbar4 [expr {$y4_top + $cap + $rule(poly_space)}]
set mpi_d_y [snap5 [expr {max($y4_top + $rule(licon_poly_pdiff), $y4 + [row_extent r4 li_top] + $rule(li_space) + $rule(li_ext))}]]
set mpi_pad_top [expr {$mpi_d_y + $rule(mcon) + $rule(m1_mcon_v)}]
set ntap_h [expr {2 * $rule(tap_licon) + $rule(licon)}]
set height [expr {max($mpi_pad_top + $rule(m1_space) + $rule(rail), \
    $y4_top + $rule(diff_space) + $ntap_h + $rule(nwell_ntap))}]
set height [snap5 $height]

dict set row r1 y0 $y1
dict set row inv y0 $y_inv
dict set row r2 y0 $y2
dict set row r3 y0 $y3
dict set row r4 y0 $y4

start_cell sram_write_driver

# WELL AND RAILS
set nwell_bottom [expr {$y2_top + $rule(nwell_ndiff)}]
rect nwell 0 $nwell_bottom $width $height
rect metal1 0 0 $width $rule(rail)
rect metal1 0 [expr {$height - $rule(rail)}] $width $height
rect metal1 0 [lindex $p_line 0] $width [lindex $p_line 1]

# DIFFUSION AND CONTACTS
proc draw_row {name} {
    global row rule W L
    set type [dict get $row $name type]
    set y0 [dict get $row $name y0]
    set devices [dict get $row $name devices]
    set widths [dict get $row $name widths]
    set index 0
    foreach device $devices {
        set x [dict get $row $name gates $device]
        set left [lindex $devices [expr {$index - 1}]]
        set right [lindex $devices [expr {$index + 1}]]
        set reach_left [lindex $widths $index]
        if {$index > 0 && $W($left) < $W($device)} {set reach_left $rule(sd_overhang)}
        set reach_right [lindex $widths [expr {$index + 1}]]
        if {$right ne "" && $W($right) < $W($device)} {set reach_right $rule(sd_overhang)}
        rect $type [expr {$x - $reach_left}] $y0 [expr {$x + $L($device) + $reach_right}] [expr {$y0 + $W($device)}]
        incr index
    }
    set contact_type [string map {diffusion dcontact} $type]
    foreach contact [dict get $row $name contacts] {
        lassign $contact net x strip offset
        diff_contact $contact_type $x $y0 $strip
    }
}
foreach name $rows {draw_row $name}

proc contact_y {name net} {
    global row
    foreach contact [dict get $row $name contacts] {
        lassign $contact n x strip offset
        if {$n eq $net} {return [expr {[dict get $row $name y0] + $offset}]}
    }
    error "$name has no $net contact"
}

# TAPS
# p-tap under the VSS rail between the P bar of the BL/RW stacks and the D
# contact of MNI, joined to MNI's VSS column
set x_mni [expr {[contact_x inv VSS] + $rule(licon) + $rule(li_space)}]
set ptap_x1 [expr {$X(NP_RW) + $L(NP_RW) + $rule(poly_diff)}]
set ptap_x2 [floor5 [expr {$x_mni - $rule(licon_poly_pdiff)}]]
if {$ptap_x2 - $ptap_x1 < $rule(licon) + 2 * $rule(tap_licon) - 1e-6} {
    error "no room for the p-tap under the VSS rail"
}
rect psubstratepdiff $ptap_x1 $rule(edge_diff) $ptap_x2 $tap_top
set ptap_y [expr {$rule(edge_diff) + $rule(licon_diff_end)}]
set ptap_x [expr {$ptap_x1 + $rule(tap_licon)}]
rect psubstratepcontact $ptap_x $ptap_y [expr {$ptap_x + $rule(licon)}] [expr {$ptap_y + $rule(licon)}]
rect locali [expr {$ptap_x - $rule(li_ext)}] $ptap_y [expr {[contact_x inv VSS] + $rule(licon)}] [expr {$ptap_y + $rule(licon)}]

# GATES
# own gate of every device
foreach name $rows {
    set y0 [dict get $row $name y0]
    foreach device [dict get $row $name devices] {
        rect polysilicon $X($device) [expr {$y0 - $cap}] [expr {$X($device) + $L($device)}] [expr {$y0 + $W($device) + $cap}]
    }
}

# left P line from the P bar under the BL/RW stacks to the one above their pull-ups
set pad_bottom [expr {$pc - $rule(pad_v)}]
set pad_top [expr {$pc + $rule(licon) + $rule(pad_v)}]
rect polysilicon $X(NP_BL) $pbar1 [expr {$X(NP_BL) + $L(NP_BL)}] $pad_top
rect polysilicon $X(PP_BL) $pad_bottom [expr {$X(PP_BL) + $L(PP_BL)}] [expr {$pbar4 + $bar}]
rect polysilicon $X(NP_BL) $pbar1 [expr {$X(NP_RW) + $L(NP_RW)}] [expr {$pbar1 + $bar}]
rect polysilicon $X(NP_RW) $pbar1 [expr {$X(NP_RW) + $L(NP_RW)}] $y1
rect polysilicon $X(PP_BL) $pbar4 [expr {$X(PP_RW) + $L(PP_RW)}] [expr {$pbar4 + $bar}]
rect polysilicon $X(PP_RW) [expr {$y4 + $W(PP_RW)}] [expr {$X(PP_RW) + $L(PP_RW)}] [expr {$pbar4 + $bar}]

# LW/NBL gate lines through the well edge
foreach {n p} {NP_LW PP_LW ND_LW PD_LW ND_NBL PD_NBL NP_NBL PP_NBL} {
    rect polysilicon $X($n) [expr {$y2 + $W($n)}] [expr {$X($n) + min($L($n), $L($p))}] $y3
}

# P contacts on the P line
set p_contacts {}
rect polysilicon [expr {min($X(NP_BL), $X(PP_BL), $x_pleft - $rule(pad_h))}] $pad_bottom \
    [expr {max($X(NP_BL) + $L(NP_BL), $X(PP_BL) + $L(PP_BL), $x_pleft + $rule(licon) + $rule(pad_h))}] $pad_top
lappend p_contacts $x_pleft
foreach device {NP_LW NP_NBL} {
    set x [floor5 [expr {$X($device) + ($L($device) - $rule(licon)) / 2.0}]]
    rect polysilicon [expr {min($X($device), $x - $rule(pad_h))}] $pad_bottom [expr {max($X($device) + $L($device), $x + $rule(licon) + $rule(pad_h))}] $pad_top
    lappend p_contacts $x
}
foreach x $p_contacts {
    rect pcontact $x $pc [expr {$x + $rule(licon)}] [expr {$pc + $rule(licon)}]
    rect locali $x [expr {$pc - $rule(li_ext)}] [expr {$x + $rule(licon)}] [expr {$pc + $rule(licon) + $rule(li_ext)}]
    rect viali $x $pc [expr {$x + $rule(mcon)}] [expr {$pc + $rule(mcon)}]
}

# D bar of ND_LW and ND_NBL, up on li1 to its via above the P line
set xd [floor5 [expr {($X(ND_LW) + $X(ND_NBL) + $L(ND_NBL) - $rule(licon)) / 2.0}]]
rect polysilicon $X(ND_LW) $pad_bottom [expr {$X(ND_NBL) + $L(ND_NBL)}] $pad_top
rect pcontact $xd $pc [expr {$xd + $rule(licon)}] [expr {$pc + $rule(licon)}]
rect locali $xd [expr {$pc - $rule(li_ext)}] [expr {$xd + $rule(licon)}] [expr {$dm + $rule(mcon)}]

# DN bar over the BL/RW stacks, and under their pull-ups
foreach {a b y} [list ND_BL ND_RW $dn1 PD_BL PD_RW $dn4] {
    set x [floor5 [expr {($X($a) + $X($b) + $L($b) - $rule(licon)) / 2.0}]]
    set dn_x($a) $x
    rect polysilicon $X($a) [expr {$y - $rule(pad_v)}] [expr {$X($b) + $L($b)}] [expr {$y + $rule(licon) + $rule(pad_v)}]
    rect pcontact $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
}
foreach device {ND_BL ND_RW} {
    rect polysilicon $X($device) [expr {$y1 + $W($device)}] [expr {$X($device) + $L($device)}] $dn1
}
foreach device {PD_BL PD_RW} {
    rect polysilicon $X($device) [expr {$dn4 + $rule(licon)}] [expr {$X($device) + $L($device)}] $y4
}

# D pads of MNI (below it) and MPI (above it), clear of the VSS and VDD columns
rect polysilicon $X(MNI) [expr {$mni_d_y - $rule(pad_v)}] [expr {max($X(MNI) + $L(MNI), $x_mni + $rule(licon) + $rule(pad_h))}] [expr {$mni_d_y + $rule(licon) + $rule(pad_v)}]
rect polysilicon $X(MNI) [expr {$mni_d_y + $rule(licon)}] [expr {$X(MNI) + $L(MNI)}] $y_inv
rect pcontact $x_mni $mni_d_y [expr {$x_mni + $rule(licon)}] [expr {$mni_d_y + $rule(licon)}]
rect locali $x_mni [expr {$mni_d_y - $rule(li_ext)}] [expr {$x_mni + $rule(licon)}] [expr {$mni_d_y + $rule(licon) + $rule(li_ext)}]
set x_mpi [expr {[contact_x r4 VDD 2] + $rule(licon) + $rule(li_space)}]
set mpi_pad_right [expr {max($X(MPI) + $L(MPI), $x_mpi + $rule(licon) + $rule(pad_h))}]
rect polysilicon $X(MPI) [expr {$mpi_d_y - $rule(pad_v)}] $mpi_pad_right [expr {$mpi_d_y + $rule(licon) + $rule(pad_v)}]
rect polysilicon $X(MPI) [expr {$y4 + $W(MPI)}] [expr {$X(MPI) + $L(MPI)}] $mpi_d_y
rect pcontact $x_mpi $mpi_d_y [expr {$x_mpi + $rule(licon)}] [expr {$mpi_d_y + $rule(licon)}]
rect locali $x_mpi [expr {$mpi_d_y - $rule(li_ext)}] [expr {$x_mpi + $rule(licon)}] [expr {$mpi_d_y + $rule(licon) + $rule(li_ext)}]

# N TAP
# beside MPI's D pad at the right, under the VDD rail and clear of the well top
set ntap_y [expr {$height - $rule(nwell_ntap) - $rule(tap_licon) - $rule(licon)}]
set ntap_x1 [expr {max($mpi_pad_right + $rule(poly_diff), $x_mpi + $rule(licon) + $rule(licon_poly_diff))}]
rect nsubstratendiff $ntap_x1 [expr {$ntap_y - $rule(tap_licon)}] $x_well_edge [expr {$ntap_y + $rule(licon) + $rule(tap_licon)}]
set ntap_x [floor5 [expr {($ntap_x1 + $x_well_edge - $rule(licon)) / 2.0}]]
rect nsubstratencontact $ntap_x $ntap_y [expr {$ntap_x + $rule(licon)}] [expr {$ntap_y + $rule(licon)}]

# DN
# MNI's drain joins the lower bar on metal1 over the VSS jog; the link on
# li1 climbs to the upper bar and MPI's drain
set link_top [expr {$dn4 + $rule(licon)}]
rect locali $x_link $dn1 [expr {$dn_x(ND_BL) + $rule(licon) + $rule(li_ext)}] [expr {$dn1 + $rule(licon)}]
rect locali $x_link $dn1 [expr {$x_link + $rule(licon)}] $link_top
set x_mpi_dn [contact_x r4 DN]
rect locali $x_link $dn4 [expr {$x_mpi_dn + $rule(licon)}] $link_top
rect locali $x_mpi_dn $dn4 [expr {$x_mpi_dn + $rule(licon)}] [contact_y r4 DN]
set x_mni_dn [contact_x inv DN]
rect locali $x_mni_dn [contact_y inv DN] [expr {$x_mni_dn + $rule(licon)}] [expr {$dn1 + $rule(licon)}]
foreach x [list $dn_x(ND_BL) $x_mni_dn] {
    rect viali $x $dn1 [expr {$x + $rule(mcon)}] [expr {$dn1 + $rule(mcon)}]
}
rect metal1 [expr {$dn_x(ND_BL) - $rule(m1_mcon_h)}] [expr {$dn1 - $rule(m1_mcon_v)}] \
    [expr {$x_mni_dn + $rule(mcon) + $rule(m1_mcon_h)}] [expr {$dn1 + $rule(mcon) + $rule(m1_mcon_v)}]

# SUPPLIES
# VSS columns down to the rail; the LW/NBL stacks reach MNI's column
set mcon_low $rule(rail_mcon)
set mcon_high [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
set x_vss [contact_x inv VSS]
foreach {x top} [list [contact_x r1 VSS] [contact_y r1 VSS] $x_vss [expr {$dn1 + $rule(licon)}]] {
    rect locali $x $mcon_low [expr {$x + $rule(licon)}] $top
    rect viali $x $mcon_low [expr {$x + $rule(mcon)}] [expr {$mcon_low + $rule(mcon)}]
}
set x_vss2 [contact_x r2 VSS]
rect locali $x_vss2 $dn1 [expr {$x_vss + $rule(licon)}] [expr {$dn1 + $rule(licon)}]
rect locali $x_vss2 $dn1 [expr {$x_vss2 + $rule(licon)}] [contact_y r2 VSS]

# VDD: the LW/NBL pull-ups join on a bar and rise at the right edge, the
# BL/RW pull-ups rise straight to the rail
set r3_vdd [lmap contact [dict get $row r3 contacts] {
    if {[lindex $contact 0] ne "VDD"} continue
    lindex $contact 1
}]
set x_rise [expr {max([lindex $r3_vdd end], [contact_x r4 DN] + $rule(licon) + $rule(li_space))}]
if {$x_rise + $rule(licon) > $width - $rule(edge_li)} {
    error "no room for the VDD rise beside MPI"
}
foreach x $r3_vdd {
    rect locali $x [contact_y r3 VDD] [expr {$x + $rule(licon)}] [expr {$vdd_bar + $rule(licon)}]
}
rect locali [lindex $r3_vdd 0] $vdd_bar [expr {$x_rise + $rule(licon)}] [expr {$vdd_bar + $rule(licon)}]
set rises [list $x_rise]
foreach contact [dict get $row r4 contacts] {
    lassign $contact net x
    if {$net eq "VDD"} {
        rect locali $x [contact_y r4 VDD] [expr {$x + $rule(licon)}] [expr {$mcon_high + $rule(mcon)}]
        lappend rises $x
    }
}
rect locali $x_rise $vdd_bar [expr {$x_rise + $rule(licon)}] [expr {$mcon_high + $rule(mcon)}]
rect locali [expr {min($x_rise, $ntap_x)}] [expr {$ntap_y - $rule(li_ext)}] [expr {max($x_rise, $ntap_x) + $rule(licon)}] [expr {$mcon_high + $rule(mcon)}]
foreach x $rises {
    rect viali $x $mcon_high [expr {$x + $rule(mcon)}] [expr {$mcon_high + $rule(mcon)}]
}

# COLUMN LINES ON METAL2
# each output from its pull-down contact to the top edge, with vias at both contacts
set m2_bottom {}
foreach {name net} {r1 BL r1 RW r2 LW r2 NBL r3 LW r3 NBL r4 BL r4 RW} {
    lassign [dict get $tracks $net] t1 t2
    set x [contact_x $name $net]
    set y [contact_y $name $net]
    set vy [expr {$y - ($rule(via) - $rule(mcon)) / 2.0}]
    via_stack $x $y $t1 $vy
    if {![dict exists $m2_bottom $net]} {
        dict set m2_bottom $net [expr {$vy - $rule(m1_via_v)}]
    }
}
dict for {net y} $m2_bottom {
    lassign [dict get $tracks $net] t1 t2
    rect metal2 $t1 $y $t2 $height
}

# D from the bottom edge on the RBL track, with a via at each of its three
# pads. The vias sit above the mcons at MNI and at the P line, and below it
# at MPI, so that their pads keep off the rails and the P line.
lassign [dict get $tracks RBL] d1 d2
set d_vias [list [list $x_mni $mni_d_y $mni_d_y] [list $xd $dm $dm] \
    [list $x_mpi $mpi_d_y [expr {$mpi_d_y + $rule(mcon) - $rule(via)}]]]
foreach item $d_vias {
    lassign $item x y vy
    via_stack $x $y $d1 $vy
    set d_top [expr {$vy + $rule(via) + $rule(m1_via_v)}]
}
rect metal2 $d1 0 $d2 $d_top

# PORTS
set index 0
port_label D metal2 $d1 0 $d2 $rule(rail) [incr index]
lassign $p_line a b
port_label P metal1 0.1 $a 0.3 $b [incr index]
foreach net {BL NBL LW RW} {
    lassign [dict get $tracks $net] t1 t2
    port_label $net metal2 $t1 [expr {$height - $rule(rail)}] $t2 $height [incr index]
}
port_label VDD metal1 0.1 [expr {$height - $rule(rail)}] 0.3 $height [incr index]
port_label VSS metal1 0.1 0 0.3 $rule(rail) [incr index]

write_views sram_write_driver
puts "sram_write_driver: [fmt $width] x [fmt $height] um"
quit -noprompt
