# sram_write_pulse: the write pulse generator, one per tile, drawn box by box.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_write_pulse.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set sizes [periphery_sizes sram_write_pulse]
foreach device [dict keys $sizes] {
    lassign [dict get $sizes $device] W($device) L($device)
}

# A stage wider than this is split into fingers, which keeps the cell low
set finger_limit 1.30
set margin [expr {max($rule(edge_diff), $rule(nwell_pdiff))}]
set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
set cap $rule(poly_endcap)

# contacts at x up a strip from y0 to y0 + w, as many as the licon pitch
# allows, under one li1 column; returns their y from the bottom
proc contact_column {type x y0 w} {
    global rule
    set first [expr {$y0 + $rule(licon_diff_end)}]
    set last [floor5 [expr {$y0 + $w - $rule(licon_diff_end) - $rule(licon)}]]
    set count [expr {int(($last - $first) / (2 * $rule(licon)) + 1e-6) + 1}]
    if {$count < 2} {
        set ys [list [floor5 [expr {$y0 + ($w - $rule(licon)) / 2.0}]]]
    } else {
        set step [floor5 [expr {($last - $first) / ($count - 1)}]]
        set ys {}
        for {set i 0} {$i < $count} {incr i} {
            lappend ys [expr {$first + $i * $step}]
        }
    }
    foreach y $ys {
        rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    }
    rect locali $x [expr {[lindex $ys 0] - $rule(li_ext)}] [expr {$x + $rule(licon)}] \
        [expr {[lindex $ys end] + $rule(licon) + $rule(li_ext)}]
    return $ys
}

# licon of a gate input at the row y_contact, centred on the gate unless the
# li1 beside it would come too near the output column at next_x
proc gate_licon {x l next_x} {
    global rule
    set centred [floor5 [expr {$x + ($l - $rule(licon)) / 2.0}]]
    set limit [floor5 [expr {$next_x - $rule(li_space) - $rule(li_ext) - $rule(licon)}]]
    return [expr {min($centred, $limit)}]
}

# STAGES
# Every stage is an inverter of nf fingers but the NAND. Columns of an
# inverter alternate supply and output from the left; the fingers share one
# gate bar in the gap between the strips.
set stages {}
foreach k {1 2 3 4 5} {
    lappend stages [list inverter ND$k PD$k]
}
lappend stages [list nand NB NA PB PA]
foreach k {1 2 3} {
    lappend stages [list inverter N$k P$k]
}

set n_height 0.0
set p_height 0.0
set islands {}
foreach stage $stages {
    set s [dict create kind [lindex $stage 0]]
    if {[dict get $s kind] eq "inverter"} {
        lassign $stage kind n p
        set wide [expr {max($W($n), $W($p))}]
        set nf [expr {max(1, int(ceil($wide / $finger_limit - 1e-9)))}]
        set wn [expr {round($W($n) / $nf / 0.005) * 0.005}]
        set wp [expr {round($W($p) / $nf / 0.005) * 0.005}]
        dict set s n $n
        dict set s p $p
        dict set s fingers $nf
        dict set s wn $wn
        dict set s wp $wp
        set n_height [expr {max($n_height, $wn)}]
        set p_height [expr {max($p_height, $wp)}]
    } else {
        lassign $stage kind nb na pb pa
        foreach device [list $nb $na $pb $pa] {
            if {$W($device) > $finger_limit + 1e-9} {
                error "$device is wider than one finger"
            }
        }
        dict set s devices [list $nb $na $pb $pa]
        set n_height [expr {max($n_height, $W($nb), $W($na))}]
        set p_height [expr {max($p_height, $W($pb), $W($pa))}]
    }
    lappend islands $s
}

# VERTICAL BANDS
# p-tap under the VSS rail, n-strip, the gate contact row, p-strip, and the
# n-tap under the VDD rail, kept 0.18 um inside the well's top edge
set tap_height [expr {2 * $rule(licon_diff_end) + $rule(licon)}]
set ptap [list $rule(edge_diff) [expr {$rule(edge_diff) + $tap_height}]]
set yn0 [expr {[lindex $ptap 1] + $rule(diff_space)}]
set n_top [expr {$yn0 + $n_height}]
set y_contact [expr {$n_top + $rule(licon_poly_diff)}]
set yp0 [expr {$y_contact + $rule(licon) + $rule(licon_poly_pdiff)}]
set p_top [expr {$yp0 + $p_height}]
set height [snap5 [expr {$p_top + $rule(diff_space) + $tap_height + $rule(nwell_ntap)}]]
set ntap [list [expr {$height - $rule(nwell_ntap) - $tap_height}] [expr {$height - $rule(nwell_ntap)}]]
set nwell_bottom [expr {$yp0 - $rule(nwell_pdiff)}]

# COLUMNS AND GATES
# x positions left to right. An island's input pad may reach left over its
# own supply column, so it keeps the poly spacing from the last gate before.
set supply_region [expr {$rule(licon_gate) + $rule(licon) + $rule(licon_gate)}]
set step_region [expr {$rule(sd_overhang) + $rule(poly_diff)}]
set left $margin
set last_gate ""
set placed {}
foreach s $islands {
    while 1 {
        set c0 [expr {$left + $rule(licon_diff_end)}]
        set columns [list $c0]
        set gates {}
        if {[dict get $s kind] eq "inverter"} {
            set l [expr {max($L([dict get $s n]), $L([dict get $s p]))}]
            set x $c0
            for {set i 0} {$i < [dict get $s fingers]} {incr i} {
                set g [expr {$x + $rule(licon) + $rule(licon_gate)}]
                lappend gates $g
                set x [expr {$g + $l + $rule(licon_gate)}]
                lappend columns $x
            }
            set licons [list [gate_licon [lindex $gates 0] $l [lindex $columns 1]]]
        } else {
            lassign [dict get $s devices] nb na pb pa
            set lb [expr {max($L($nb), $L($pb))}]
            set la [expr {max($L($na), $L($pa))}]
            set gb [expr {$c0 + $rule(licon) + $rule(licon_gate)}]
            set xb [gate_licon $gb $lb 1e9]
            set pad_b [expr {max($gb + $lb, $xb + $rule(licon) + $rule(pad_h))}]
            # The gap between the NAND gates holds the VDD column of the
            # p side and both gate contacts, the WE contact left of the
            # output column.
            set region $supply_region
            if {$W($nb) != $W($na) || $W($pb) != $W($pa)} {
                set region [expr {max($region, $step_region)}]
            }
            while 1 {
                set ga [expr {$gb + $lb + $region}]
                set c2 [expr {$ga + $la + $rule(licon_gate)}]
                set xa [gate_licon $ga $la $c2]
                set pad_a [expr {min($ga, $xa - $rule(pad_h))}]
                if {$xa - $rule(li_ext) >= $xb + $rule(licon) + $rule(li_ext) + $rule(li_space) - 1e-9 &&
                    $pad_a >= $pad_b + $rule(poly_space) - 1e-9} break
                set region [expr {$region + 0.005}]
            }
            set gates [list $gb $ga]
            lappend columns [expr {$gb + $lb + $rule(licon_gate)}] $c2
            set licons [list $xb $xa]
            dict set s region $region
        }
        set pad_left [expr {min([lindex $gates 0], [lindex $licons 0] - $rule(pad_h))}]
        if {$last_gate eq "" || $pad_left >= $last_gate + $rule(poly_space) - 1e-9} break
        set left [expr {$left + 0.005}]
    }
    dict set s left $left
    dict set s columns $columns
    dict set s gates $gates
    dict set s licons $licons
    set right [expr {[lindex $columns end] + $rule(licon) + $rule(licon_diff_end)}]
    dict set s right $right
    if {[dict get $s kind] eq "inverter"} {
        set last_gate [expr {[lindex $gates end] + $l}]
    } else {
        set last_gate [expr {[lindex $gates end] + $la}]
    }
    lappend placed $s
    set left [expr {$right + $rule(diff_space)}]
}
set width [snap5 [expr {[dict get [lindex $placed end] right] + $margin}]]

start_cell sram_write_pulse

# WELL AND RAILS
rect nwell 0 $nwell_bottom $width $height
rect metal1 0 0 $width $rule(rail)
rect metal1 0 [expr {$height - $rule(rail)}] $width $height

# TAPS
# A tap strip runs under each rail, contacted every 0.51 um, with an mcon to
# the rail over each contact.
set pitch 0.51
set tap_x1 $margin
set tap_x2 [expr {$width - $margin}]
set first [expr {$tap_x1 + 0.12}]
set count [expr {int(($tap_x2 - 0.12 - $rule(licon) - $first) / $pitch + 1e-6) + 1}]
set tap_xs {}
for {set i 0} {$i < $count} {incr i} {
    lappend tap_xs [expr {$first + $i * $pitch}]
}
set li_x1 $tap_x1
set li_x2 $tap_x2

lassign $ptap t1 t2
rect psubstratepdiff $tap_x1 $t1 $tap_x2 $t2
set y [expr {$t1 + $rule(licon_diff_end)}]
set mcon_y $rule(rail_mcon)
foreach x $tap_xs {
    rect psubstratepcontact $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect viali $x $mcon_y [expr {$x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
}
set vss_li_top [expr {$y + $rule(licon)}]
rect locali $li_x1 $mcon_y $li_x2 $vss_li_top

lassign $ntap t1 t2
set nx1 [expr {max($tap_x1, $rule(nwell_ntap))}]
rect nsubstratendiff $nx1 $t1 [expr {$width - $nx1}] $t2
set y [expr {$t1 + $rule(licon_diff_end)}]
set mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
foreach x $tap_xs {
    rect nsubstratencontact $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect viali $x $mcon_y [expr {$x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
}
set vdd_li_bottom $y
rect locali $li_x1 $y $li_x2 [expr {$mcon_y + $rule(mcon)}]

# supply columns reach the tap strips on li1
proc vss_column {type x y0 w} {
    global rule vss_li_top
    set ys [contact_column $type $x $y0 $w]
    rect locali $x [expr {$vss_li_top - 0.01}] [expr {$x + $rule(licon)}] [expr {[lindex $ys 0] + $rule(licon)}]
    return $ys
}

proc vdd_column {type x y0 w} {
    global rule vdd_li_bottom
    set ys [contact_column $type $x $y0 $w]
    rect locali $x [lindex $ys end] [expr {$x + $rule(licon)}] [expr {$vdd_li_bottom + 0.01}]
    return $ys
}

# gate line from below the n-strip to above the p-strip
proc gate_line {x ln wn lp wp} {
    global yn0 yp0 cap
    rect polysilicon $x [expr {$yn0 - $cap}] [expr {$x + $ln}] [expr {$yn0 + $wn + $cap}]
    rect polysilicon $x [expr {$yn0 + $wn}] [expr {$x + min($ln, $lp)}] [expr {$yp0 - $cap}]
    rect polysilicon $x [expr {$yp0 - $cap}] [expr {$x + $lp}] [expr {$yp0 + $wp + $cap}]
}

# gate contact on the contact row; its li1 leaves sideways
proc gate_contact {licon px1 px2} {
    global rule y_contact
    poly_contact $licon $y_contact $px1 $px2 sideways
    rect locali [expr {$licon - $rule(li_ext)}] $y_contact [expr {$licon + $rule(licon) + $rule(li_ext)}] \
        [expr {$y_contact + $rule(licon)}]
}

# li1 route along the contact row
proc row_route {x1 x2} {
    global rule y_contact
    rect locali $x1 $y_contact $x2 [expr {$y_contact + $rule(licon)}]
}

# DEVICES
set outputs {}
set we_contacts {}
foreach s $placed {
    set columns [dict get $s columns]
    set gates [dict get $s gates]
    set licons [dict get $s licons]
    set left [dict get $s left]
    set right [dict get $s right]

    if {[dict get $s kind] eq "inverter"} {
        set n [dict get $s n]
        set p [dict get $s p]
        set wn [dict get $s wn]
        set wp [dict get $s wp]
        rect ndiffusion $left $yn0 $right [expr {$yn0 + $wn}]
        rect pdiffusion $left $yp0 $right [expr {$yp0 + $wp}]
        set drains {}
        set index 0
        foreach x $columns {
            if {$index % 2 == 0} {
                vss_column ndcontact $x $yn0 $wn
                vdd_column pdcontact $x $yp0 $wp
            } else {
                set ys [contact_column ndcontact $x $yn0 $wn]
                set top [lindex [contact_column pdcontact $x $yp0 $wp] end]
                rect locali $x [lindex $ys 0] [expr {$x + $rule(licon)}] [expr {$top + $rule(licon)}]
                lappend drains $x
            }
            incr index
        }
        foreach g $gates {
            gate_line $g $L($n) $wn $L($p) $wp
        }
        set licon [lindex $licons 0]
        set l [expr {min($L($n), $L($p))}]
        set px1 [expr {min([lindex $gates 0], $licon - $rule(pad_h))}]
        set px2 [expr {max([lindex $gates end] + $l, $licon + $rule(licon) + $rule(pad_h))}]
        gate_contact $licon $px1 $px2
        if {[llength $drains] > 1} {
            row_route [lindex $drains 0] [expr {[lindex $drains end] + $rule(licon)}]
        }
        lappend outputs [list $licon $drains]
        continue
    }

    # NAND: NB and NA in series from VSS to PB, PB and PA from PB and VDD
    lassign [dict get $s devices] nb na pb pa
    lassign $columns c0 c1 c2
    lassign $gates gb ga
    lassign $licons xb xa
    set region [dict get $s region]
    set lb [expr {max($L($nb), $L($pb))}]
    foreach {first second y0} [list $nb $na $yn0 $pb $pa $yp0] {
        set type [expr {$y0 == $yn0 ? "ndiffusion" : "pdiffusion"}]
        rect $type $left $y0 [expr {$gb + $lb + [reach $sizes $first $second $region]}] [expr {$y0 + $W($first)}]
        rect $type [expr {$ga - [reach $sizes $second $first $region]}] $y0 $right [expr {$y0 + $W($second)}]
    }
    vss_column ndcontact $c0 $yn0 $W($nb)
    set left_ys [contact_column pdcontact $c0 $yp0 $W($pb)]
    vdd_column pdcontact $c1 $yp0 [expr {min($W($pb), $W($pa))}]
    set ys [contact_column ndcontact $c2 $yn0 $W($na)]
    set right_ys [contact_column pdcontact $c2 $yp0 $W($pa)]
    rect locali $c2 [lindex $ys 0] [expr {$c2 + $rule(licon)}] [expr {[lindex $right_ys end] + $rule(licon)}]
    gate_line $gb $L($nb) $W($nb) $L($pb) $W($pb)
    gate_line $ga $L($na) $W($na) $L($pa) $W($pa)
    set lb [expr {min($L($nb), $L($pb))}]
    set la [expr {min($L($na), $L($pa))}]
    gate_contact $xb [expr {min($gb, $xb - $rule(pad_h))}] [expr {max($gb + $lb, $xb + $rule(licon) + $rule(pad_h))}]
    gate_contact $xa [expr {min($ga, $xa - $rule(pad_h))}] [expr {max($ga + $la, $xa + $rule(licon) + $rule(pad_h))}]
    lappend we_contacts $xa

    # PB of the left p column joins the output column on metal1
    set y_left [lindex $left_ys 0]
    set y_right [lindex $right_ys 0]
    foreach {x y} [list $c0 $y_left $c2 $y_right] {
        rect viali $x $y [expr {$x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
    }
    rect metal1 [expr {$c0 - $rule(m1_mcon_h)}] [expr {min($y_left, $y_right) - $rule(m1_mcon_v)}] \
        [expr {$c2 + $rule(mcon) + $rule(m1_mcon_h)}] [expr {max($y_left, $y_right) + $rule(mcon) + $rule(m1_mcon_v)}]
    lappend outputs [list $xb [list $c2]]
}

# CHAIN
# Each stage's last output column runs along the contact row to the next
# stage's gate contact; WE reaches the first stage and the NAND on metal1.
for {set i 1} {$i < [llength $outputs]} {incr i} {
    set drain [lindex [lindex $outputs [expr {$i - 1}] 1] end]
    set licon [lindex [lindex $outputs $i] 0]
    row_route $drain [expr {$licon + $rule(licon) + $rule(li_ext)}]
}
set we_contacts [linsert $we_contacts 0 [lindex [lindex $outputs 0] 0]]
foreach x $we_contacts {
    rect viali $x $y_contact [expr {$x + $rule(mcon)}] [expr {$y_contact + $rule(mcon)}]
}
set we_y1 [expr {$y_contact - $rule(m1_mcon_v)}]
set we_y2 [expr {$y_contact + $rule(mcon) + $rule(m1_mcon_v)}]
rect metal1 0 $we_y1 [expr {[lindex $we_contacts end] + $rule(mcon) + $rule(m1_mcon_h)}] $we_y2

# P ON METAL2
# via1 over an mcon on every output column of the last stage, joined on a
# metal2 line to the right edge and taken up to the top edge from the last
set drains [lindex [lindex $outputs end] 1]
set mcon_y [expr {$yp0 + $rule(licon_diff_end)}]
set via_y [expr {$mcon_y + $rule(mcon) + 0.06}]
foreach x $drains {
    set vx [floor5 [expr {$x + ($rule(mcon) - $rule(via)) / 2.0}]]
    via_stack $x $mcon_y $vx $via_y
}
# The line starts 0.03 um before the first via1, which metal2 must enclose
# by that much more on two opposite sides.
set first_vx [floor5 [expr {[lindex $drains 0] + ($rule(mcon) - $rule(via)) / 2.0}]]
rect metal2 [expr {$first_vx - 0.03}] $via_y $width [expr {$via_y + $rule(via)}]
rect metal2 $vx $via_y [expr {$vx + $rule(via)}] $height

# PORTS
port_label WE metal1 0 $we_y1 0.2 $we_y2 1
port_label P metal2 $vx [expr {$height - 0.3}] [expr {$vx + $rule(via)}] $height 2
port_label VDD metal1 0.1 [expr {$height - $rule(rail)}] 0.3 $height 3
port_label VSS metal1 0.1 0 0.3 $rule(rail) 4

write_views sram_write_pulse
puts "sram_write_pulse: [fmt $width] x [fmt $height] um"
quit -noprompt
