# sram_wl_gate: WLC = WL AND P at the left of each bitcell row, as high as the row.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_wl_gate.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

# licons in a column from y1 to y2, centred, each with 0.06 um of diffusion
# beyond it; returns their y. The pitch keeps the mcon spacing, so that an
# output column can carry an mcon on every licon.
proc contact_rows {x y1 y2 type} {
    global rule
    set span [expr {$y2 - $y1 - 2 * $rule(licon_diff_end)}]
    set pitch [expr {$rule(mcon) + 0.19}]
    set count [expr {int(floor(($span - $rule(licon)) / $pitch + 1e-6)) + 1}]
    if {$count < 1} {
        error "no room for a contact at x $x between $y1 and $y2"
    }
    set used [expr {$rule(licon) + ($count - 1) * $pitch}]
    set y0 [floor5 [expr {$y1 + ($y2 - $y1 - $used) / 2.0}]]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
        lappend rows $y
    }
    return $rows
}

# li1 over a contact column, stretched to cover y1 to y2 as well
proc contact_li {x rows {y1 ""} {y2 ""}} {
    global rule
    set bottom [expr {[lindex $rows 0] - $rule(li_ext)}]
    set top [expr {[lindex $rows end] + $rule(licon) + $rule(li_ext)}]
    if {$y1 ne ""} {set bottom [expr {min($bottom, $y1)}]}
    if {$y2 ne ""} {set top [expr {max($top, $y2)}]}
    rect locali $x $bottom [expr {$x + $rule(licon)}] $top
}

set sizes [periphery_sizes sram_wl_gate]
foreach device [dict keys $sizes] {
    lassign [dict get $sizes $device] W($device) L($device)
}
set row [row_frame]
set height [dict get $row height]
lassign [dict get $row nwell] nw0 nw1
lassign [dict get $row vdd_line] vd0 vd1
lassign [dict get $row wl_line] wl0 wl1
lassign [dict get $row rwl_line] rl0 rl1
lassign [dict get $row vss_bottom] vb0 vb1
lassign [dict get $row vss_top] vt0 vt1

# BANDS
# Every pfet hangs from the top of the well's usable band, every nfet from
# the top of the n strip, so that a wider device only grows downwards.
set p_top [expr {$nw1 - $rule(nwell_pdiff)}]
set p_room [expr {$p_top - $nw0 - $rule(nwell_pdiff)}]
set n_floor [expr {$vb0 + $rule(rail_mcon) + $rule(licon) + $rule(licon_diff_end) + $rule(diff_space)}]
set wlc_mcon_y [expr {$vd0 - $rule(m1_space) - $rule(m1_mcon_h) - $rule(mcon)}]
set gap [expr {$rule(licon_poly_diff) + $rule(licon) + $rule(licon_poly_pdiff)}]
set n_room [expr {min($nw0 - $rule(nwell_ndiff), $p_top - $p_room - $gap) - $n_floor}]

# The inverter is drawn as fingers, as many in the n strip as in the p
# strip where the narrower one keeps 0.42 um a finger, so that each finger
# pair shares one poly line. Otherwise the surplus fingers of one strip hang
# from the poly bar in the gap.
set room(NO) $n_room
set room(PO) $p_room
set least_w 0.42
foreach device {NO PO} {
    set least($device) [expr {int(ceil($W($device) / $room($device) - 1e-6))}]
}
set fingers [expr {max($least(NO), $least(PO))}]
foreach device {NP NW PP PW} {
    set w($device) $W($device)
}
foreach device {NO PO} {
    set count($device) $fingers
    if {$W($device) / $fingers < $least_w} {
        set count($device) $least($device)
    }
    set w($device) [expr {round($W($device) / $count($device) / 0.005) * 0.005}]
    if {$w($device) > $room($device)} {
        set w($device) [floor5 [expr {$W($device) / $count($device)}]]
    }
    if {abs($w($device) * $count($device) - $W($device)) > 0.01 * $W($device)} {
        error "$device: $count($device) fingers of $w($device) um miss $W($device) um"
    }
}
foreach device {PP PW PO} {
    if {$w($device) > $p_room + 1e-6} {
        error "$device: $w($device) um does not fit the n-well band"
    }
}

set p_low [expr {$p_top - max($w(PP), $w(PW), $w(PO))}]
set p_li_low [expr {min($p_low + $rule(licon_diff_end) - $rule(li_ext), $wlc_mcon_y)}]
set bus_top [expr {min($p_low - $rule(licon_poly_pdiff), $p_li_low - $rule(li_space))}]
set bus_y [expr {$bus_top - $rule(licon)}]
set n_top [expr {min($nw0 - $rule(nwell_ndiff), $bus_y - $rule(licon_poly_diff))}]
foreach device {NP NW NO} {
    if {$n_top - $w($device) < $n_floor - 1e-6} {
        error "$device: $w($device) um does not fit below the n-well"
    }
}

# COLUMNS
# Gates left to right: P, WL, then the inverter fingers on WLB. The n strip
# reads WLB P S WL VSS WLB WLC WLB VSS ..., the p strip VDD P WLB WL VDD WLB
# WLC WLB VDD ..., so that the NAND and the inverter share their supply
# column and both strips run unbroken.
set gates [list {P NP PP} {WL NW PW}]
for {set i 1} {$i <= $fingers} {incr i} {
    set ndev [expr {$i <= $count(NO) ? "NO" : ""}]
    set pdev [expr {$i <= $count(PO) ? "PO" : ""}]
    lappend gates [list WLB$i $ndev $pdev]
}
set contact_region [expr {2 * $rule(licon_gate) + $rule(licon)}]
set step_region [expr {$rule(sd_overhang) + $rule(poly_diff)}]
set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]

proc gate_length {gate} {
    global L
    set length 0
    foreach device [lrange $gate 1 2] {
        if {$device ne ""} {
            set length [expr {max($length, $L($device))}]
        }
    }
    return $length
}

# The n-tap butts on the left end of the p strip. Its contact keeps 0.06 um
# from the p diffusion and the licon spacing from the VDD contact, so the
# left end column is wider than a plain end.
set ntap_x1 $rule(nwell_pdiff)
set p_left [expr {$ntap_x1 + 0.29}] ;# butting tap length
set ntap_contact [expr {$ntap_x1 + $rule(licon_diff_end)}]
set left_contact [expr {$ntap_contact + 2 * $rule(licon)}]
set x [expr {$left_contact + $rule(licon) + $rule(licon_gate)}]
set n_left [expr {$x - $end}]

set previous ""
foreach gate $gates {
    if {$previous ne ""} {
        set region $contact_region
        foreach a [lrange $previous 1 2] b [lrange $gate 1 2] {
            if {$a ne "" && $b ne "" && $w($a) != $w($b)} {
                set region [expr {max($region, $step_region)}]
            }
        }
        set x [expr {$x + [gate_length $previous] + $region}]
        dict set regions [lindex $gate 0] $region
    }
    dict set gate_x [lindex $gate 0] $x
    set previous $gate
}
set x_right [expr {$x + [gate_length [lindex $gates end]]}]
set strip_right [expr {$x_right + $end}]
set width [snap5 [expr {$strip_right + $rule(nwell_pdiff)}]]

# contact column x between gate i-1 and gate i, centred in the region, or
# past the last gate
proc column_x {i} {
    global gates gate_x x_right rule
    if {$i == [llength $gates]} {
        return [expr {$x_right + $rule(licon_gate)}]
    }
    set before [lindex $gates [expr {$i - 1}]]
    set x1 [expr {[dict get $gate_x [lindex $before 0]] + [gate_length $before]}]
    set x2 [dict get $gate_x [lindex [lindex $gates $i] 0]]
    return [floor5 [expr {($x1 + $x2 - $rule(licon)) / 2.0}]]
}

start_cell sram_wl_gate

# WELL, RAILS AND LINES
rect nwell 0 $nw0 $width $nw1
rect metal1 0 $vb0 $width $vb1
rect metal1 0 $vt0 $width $vt1
rect metal1 0 $vd0 $width $vd1

# STRIPS
# A device's diffusion reaches the next gate unless the neighbour is
# narrower; then it stops sd_overhang past its own gate.
proc draw_strip {type top left} {
    global gates gate_x regions w L rule
    set column [expr {$type eq "ndiffusion" ? 1 : 2}]
    set count 0
    foreach gate $gates {
        if {[lindex $gate $column] ne ""} {incr count}
    }
    for {set i 0} {$i < $count} {incr i} {
        set gate [lindex $gates $i]
        set device [lindex $gate $column]
        set x [dict get $gate_x [lindex $gate 0]]
        if {$i == 0} {
            set x1 $left
        } else {
            set before [lindex [lindex $gates [expr {$i - 1}]] $column]
            set region [dict get $regions [lindex $gate 0]]
            set x1 [expr {$x - ($w($before) >= $w($device) ? $region : $rule(sd_overhang))}]
        }
        if {$i == $count - 1} {
            set x2 [expr {[column_x [expr {$i + 1}]] + $rule(licon) + $rule(licon_diff_end)}]
        } else {
            set next_gate [lindex $gates [expr {$i + 1}]]
            set after [lindex $next_gate $column]
            set region [dict get $regions [lindex $next_gate 0]]
            set x2 [expr {$x + $L($device) + ($w($after) >= $w($device) ? $region : $rule(sd_overhang))}]
        }
        rect $type $x1 [expr {$top - $w($device)}] $x2 $top
    }
}
draw_strip ndiffusion $n_top $n_left
draw_strip pdiffusion $p_top $p_left

# common y range of two neighbours in a strip hanging from top
proc common {top a b} {
    global w
    return [list [expr {$top - min($w($a), $w($b))}] $top]
}

set vdd_mcon_y [floor5 [expr {($vd0 + $vd1 - $rule(mcon)) / 2.0}]]
set rail_mcon_y [expr {$vb0 + $rule(rail_mcon)}]

# columns of the strips, left to right: x, n net, p net, n devices, p devices
set columns [list [list $left_contact WLB VDD {NP NP} {PP PP}]]
lappend columns [list [column_x 1] S WLB {NP NW} {PP PW}]
lappend columns [list [column_x 2] VSS VDD {NW NO} {PW PO}]
for {set i 1} {$i <= $fingers} {incr i} {
    set nnet [expr {$i % 2 ? "WLC" : "VSS"}]
    set pnet [expr {$i % 2 ? "WLC" : "VDD"}]
    if {$i > $count(NO)} {set nnet ""}
    if {$i > $count(PO)} {set pnet ""}
    lappend columns [list [column_x [expr {$i + 2}]] $nnet $pnet {NO NO} {PO PO}]
}

# CONTACTS
set wlc_columns {}
set vss_columns {}
foreach column $columns {
    lassign $column x nnet pnet ndevices pdevices
    if {"WLC" in [list $nnet $pnet]} {
        lappend wlc_columns $x
    }
    if {$pnet ne ""} {
        lassign [common $p_top {*}$pdevices] y1 y2
        set rows [contact_rows $x $y1 $y2 pdcontact]
    }
    switch $pnet {
        VDD {
            contact_li $x $rows $vdd_mcon_y [expr {$vdd_mcon_y + $rule(mcon)}]
            rect viali $x $vdd_mcon_y [expr {$x + $rule(mcon)}] [expr {$vdd_mcon_y + $rule(mcon)}]
        }
        WLB {
            contact_li $x $rows $bus_y
        }
        WLC {
            contact_li $x $rows $wlc_mcon_y
            rect viali $x $wlc_mcon_y [expr {$x + $rule(mcon)}] [expr {$wlc_mcon_y + $rule(mcon)}]
        }
    }
    if {$nnet in {S ""}} continue
    lassign [common $n_top {*}$ndevices] y1 y2
    set rows [contact_rows $x $y1 $y2 ndcontact]
    switch $nnet {
        VSS {
            contact_li $x $rows $rail_mcon_y
            lappend vss_columns $x
        }
        WLB {
            contact_li $x $rows "" $bus_top
        }
        WLC {
            contact_li $x $rows
            foreach y $rows {
                rect viali $x $y [expr {$x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
            }
        }
    }
}

# P TAPS
# Under both VSS rails, reaching the row edge so that they merge with the
# y-mirrored neighbour. The top rail meets VSS only through the substrate,
# because RWL keeps metal1 out of the band below it. A contact keeps 0.12 um
# of tap on both sides in x, so the one of an end column moves inwards.
set tap_x1 $rule(edge_diff)
set tap_x2 [expr {$width - $rule(edge_diff)}]
set tap_edge [expr {$rule(rail_mcon) + $rule(licon) + $rule(licon_diff_end)}]
proc ptap_contact {x y} {
    global rule tap_x1 tap_x2
    set cx [expr {min(max($x, $tap_x1 + $rule(tap_licon)), $tap_x2 - $rule(tap_licon) - $rule(licon))}]
    rect psubstratepcontact $cx $y [expr {$cx + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect locali [expr {min($x, $cx - $rule(li_ext))}] $y [expr {max($x, $cx + $rule(li_ext)) + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect viali $x $y [expr {$x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
}
rect psubstratepdiff $tap_x1 $vb0 $tap_x2 [expr {$vb0 + $tap_edge}]
rect psubstratepdiff $tap_x1 [expr {$vt1 - $tap_edge}] $tap_x2 $vt1
foreach x $vss_columns {
    ptap_contact $x $rail_mcon_y
    ptap_contact $x [expr {$vt1 - $rule(rail_mcon) - $rule(licon)}]
}

# N TAP
# butted on the left end of the p strip, and joined to its VDD contact on li1
lassign [common $p_top PP PP] y1 y2
set ntap_y [floor5 [expr {min(($y1 + $y2 - $rule(licon)) / 2.0, $y2 - $rule(tap_licon) - $rule(licon))}]]
rect nsubstratendiff $ntap_x1 [expr {min($y1, $ntap_y - $rule(tap_licon))}] $p_left $y2
rect nsubstratencontact $ntap_contact $ntap_y [expr {$ntap_contact + $rule(licon)}] [expr {$ntap_y + $rule(licon)}]
rect locali $ntap_contact [expr {$ntap_y - $rule(li_ext)}] $left_contact [expr {$ntap_y + $rule(licon) + $rule(li_ext)}]

# GATES
set cap $rule(poly_endcap)
set bar [list [expr {$bus_y - $rule(pad_v)}] [expr {$bus_top + $rule(pad_v)}]]
# A finger without a device in one strip starts from the poly bar.
proc gate_line {name ndev pdev {p_end ""}} {
    global gate_x L w n_top p_top cap bar
    set x [dict get $gate_x $name]
    if {$p_end eq ""} {
        set p_end [expr {$p_top + $cap}]
    }
    if {$ndev ne ""} {
        set n_bottom [expr {$n_top - $w($ndev)}]
        rect polysilicon $x [expr {$n_bottom - $cap}] [expr {$x + $L($ndev)}] [expr {$n_top + $cap}]
        set joint $L($ndev)
        set low $n_top
    } else {
        set joint $L($pdev)
        set low [lindex $bar 0]
    }
    if {$pdev ne ""} {
        set p_bottom [expr {$p_top - $w($pdev)}]
        rect polysilicon $x [expr {$p_bottom - $cap}] [expr {$x + $L($pdev)}] $p_end
        set joint [expr {min($joint, $L($pdev))}]
        set high $p_bottom
    } else {
        set high [lindex $bar 1]
    }
    rect polysilicon $x $low [expr {$x + $joint}] $high
}

# P: contact above the p strip, via1 on it to the metal2 line
set p_x [dict get $gate_x P]
# The contact clears the li1 of the top diffusion contacts as well, which
# reaches 0.02 um above the strip.
set p_contact_y [expr {$p_top + max($rule(licon_poly_pdiff), $rule(li_ext) - $rule(licon_diff_end) + $rule(li_space) + $rule(li_ext))}]
set p_contact_x [floor5 [expr {$p_x + ($L(PP) - $rule(licon)) / 2.0}]]
gate_line P NP PP [expr {$p_contact_y + $rule(licon)}]
poly_contact $p_contact_x $p_contact_y [expr {$p_contact_x - $rule(pad_h)}] [expr {$p_contact_x + $rule(licon) + $rule(pad_h)}]
set p_line_x [floor5 [expr {$p_x + ($L(PP) - $rule(m2_width)) / 2.0}]]
set via_y [floor5 [expr {$p_contact_y + ($rule(mcon) - $rule(via)) / 2.0}]]
via_stack $p_contact_x $p_contact_y $p_line_x $via_y
set p_pad_top [expr {max($p_contact_y + $rule(mcon) + $rule(m1_mcon_v), $via_y + $rule(via) + $rule(m1_via_v))}]
rect metal2 $p_line_x 0 [expr {$p_line_x + $rule(m2_width)}] $height

# WL: its own metal1 line above the P contact, out to the left edge. The
# poly pad sits right of the gate line to keep clear of the P pad.
set wl_x [dict get $gate_x WL]
set wl_line0 [expr {$p_pad_top + $rule(m1_space)}]
set wl_line1 [expr {$wl_line0 + $rule(line)}]
if {$wl_line1 > $rl0 - $rule(m1_space) + 1e-6} {
    error "WL input line runs into the RWL band"
}
set wl_contact_y [floor5 [expr {$wl_line0 + ($rule(line) - $rule(licon)) / 2.0}]]
set wl_contact_x [expr {$wl_x + $rule(pad_h)}]
gate_line WL NW PW [expr {$wl_contact_y + $rule(licon)}]
poly_contact $wl_contact_x $wl_contact_y $wl_x [expr {$wl_contact_x + $rule(licon) + $rule(pad_h)}]
rect viali $wl_contact_x $wl_contact_y [expr {$wl_contact_x + $rule(mcon)}] [expr {$wl_contact_y + $rule(mcon)}]
rect metal1 0 $wl_line0 [expr {$wl_contact_x + $rule(mcon) + $rule(m1_mcon_h)}] $wl_line1

# WLB: inverter fingers joined by a poly bar in the gap, contacted on the
# first finger and fed by an li1 bus from both NAND outputs
foreach gate [lrange $gates 2 end] {
    gate_line {*}$gate
}
set g1 [dict get $gate_x WLB1]
set bus_x [floor5 [expr {$g1 + ([gate_length [lindex $gates 2]] - $rule(licon)) / 2.0}]]
set g_last [dict get $gate_x WLB$fingers]
poly_contact $bus_x $bus_y [expr {$bus_x - $rule(pad_h)}] [expr {max($bus_x + $rule(licon) + $rule(pad_h), $g_last + [gate_length [lindex $gates end]])}] sideways
rect locali $left_contact $bus_y [expr {$bus_x + $rule(licon) + $rule(li_ext)}] $bus_top

# WLC: metal1 down each output column to the word line band
set x1 [expr {[lindex $wlc_columns 0] - $rule(m1_mcon_v)}]
foreach x $wlc_columns {
    rect metal1 [expr {$x - $rule(m1_mcon_v)}] $wl0 [expr {$x + $rule(mcon) + $rule(m1_mcon_v)}] [expr {$wlc_mcon_y + $rule(mcon) + $rule(m1_mcon_h)}]
}
rect metal1 $x1 $wl0 $width $wl1

# PORTS
port_label WL metal1 0.1 $wl_line0 0.3 $wl_line1 1
set mid [floor5 [expr {$height / 2.0}]]
port_label P metal2 $p_line_x [expr {$mid - 0.1}] [expr {$p_line_x + $rule(m2_width)}] [expr {$mid + 0.1}] 2
port_label WLC metal1 [expr {$width - 0.3}] $wl0 [expr {$width - 0.1}] $wl1 3
port_label VDD metal1 0.1 $vd0 0.3 $vd1 4
port_label VSS metal1 0.1 $vb0 0.3 $vb1 5

write_views sram_wl_gate
puts "sram_wl_gate: [fmt $width] x [fmt $height] um"
quit -noprompt
