# sram6t_cell: the 6T bitcell, tapless, drawn box by box.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram6t_cell.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

# diffusion contacts up a strip from y0 to y0 + w at x, as many as the licon
# pitch allows, under one li1 column; returns their y from the bottom.
# Packed contacts keep the licon pitch from the bottom of the strip, which
# leaves room above them; others spread over the strip.
proc contact_column {type x y0 w {packed 0}} {
    global rule
    set first [expr {$y0 + $rule(licon_diff_end)}]
    set last [floor5 [expr {$y0 + $w - $rule(licon_diff_end) - $rule(licon)}]]
    set count [expr {int(($last - $first) / (2 * $rule(licon)) + 1e-6) + 1}]
    if {$count < 2 && !$packed} {
        return [list [diff_contact $type $x $y0 $w]]
    }
    set step [floor5 [expr {($last - $first) / max($count - 1, 1)}]]
    if {$packed} {
        set step [expr {2 * $rule(licon)}]
    }
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $i * $step}]
        rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
        lappend ys $y
    }
    rect locali $x [expr {$first - $rule(li_ext)}] [expr {$x + $rule(licon)}] [expr {$y + $rule(licon) + $rule(li_ext)}]
    return $ys
}

# contacts at x beside a pull-down gate, from the top of its strip but no
# higher than y_top, down to the licon pitch above the node's contacts (top
# y_below), joined on li1 to the node's column at column_x
proc upper_contacts {type x y0 w y_below column_x y_top} {
    global rule
    set pitch [expr {2 * $rule(licon)}]
    set y [floor5 [expr {$y0 + $w - $rule(licon_diff_end) - $rule(licon)}]]
    set y [expr {min($y, $y_top)}]
    set ys {}
    while {$y >= $y_below + $pitch - 1e-6} {
        rect $type $x $y [expr {$x + $rule(licon)}] [expr {$y + $rule(licon)}]
        lappend ys $y
        set y [expr {$y - $pitch}]
    }
    if {$ys ne ""} {
        set x1 [expr {min($x, $column_x)}]
        set x2 [expr {max($x, $column_x) + $rule(licon)}]
        rect locali $x1 [expr {[lindex $ys end] - $rule(li_ext)}] $x2 [expr {[lindex $ys 0] + $rule(licon) + $rule(li_ext)}]
    }
    return $ys
}

set sizes [read_sizes [file join $repo_dir sizing sram6t.sizes] $sram6t_devices]
set g [floorplan_6t $sizes]
foreach device $sram6t_devices {
    lassign [dict get $sizes $device] W($device) L($device)
    set X($device) [dict get $g $device x]
}
set width [dict get $g width]
set height [dict get $g height]
set yn0 [dict get $g main_bottom]
set yp0 [dict get $g p_bottom]
set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
set cap $rule(poly_endcap)

start_cell sram6t_cell

# WELL AND RAILS
lassign [dict get $g nwell] nw0 nw1
rect nwell 0 $nw0 $width $nw1
foreach band {vss_bottom wl_line vdd_top} {
    lassign [dict get $g $band] a b
    rect metal1 0 $a $width $b
}
lassign [dict get $g wl_line] wl0 wl1
lassign [dict get $g vdd_top] vd0 vd1

# N STRIP
set q_region [expr {$X(PD1) - $X(PG1) - $L(PG1)}]
set vss_region [expr {$X(PD2) - $X(PD1) - $L(PD1)}]
set nq_region [expr {$X(PG2) - $X(PD2) - $L(PD2)}]
# The contacts beside each pull-down gate stop under the reach of the Q gate
# contact's li1 on both sides, so that Q and NQ see the same contacts.
set q_reach [pulldown_reach $sizes PD1 PG1 $q_region]
set nq_reach [pulldown_reach $sizes PD2 PG2 $nq_region]
strip ndiffusion $sizes $g $yn0 [list \
    [list PG1 $end [reach $sizes PG1 PD1 $q_region]] \
    [list PD1 $q_reach [reach $sizes PD1 PD2 $vss_region]] \
    [list PD2 [reach $sizes PD2 PD1 $vss_region] $nq_reach] \
    [list PG2 [reach $sizes PG2 PD2 $nq_region] $end]]

set bl_x [expr {$X(PG1) - $rule(licon_gate) - $rule(licon)}]
set q_x [dict get $g q_x]
set vss_x [expr {$X(PD1) + $L(PD1) + $rule(licon_gate)}]
set nq_x [dict get $g nq_x]
set nbl_x [expr {$X(PG2) + $L(PG2) + $rule(licon_gate)}]
set bl_y [lindex [contact_column ndcontact $bl_x $yn0 $W(PG1)] 0]
set q_ys [contact_column ndcontact $q_x $yn0 [expr {min($W(PG1), $W(PD1))}] [expr {$W(PD1) > $W(PG1)}]]
set vss_ys [contact_column ndcontact $vss_x $yn0 [expr {min($W(PD1), $W(PD2))}]]
set nq_ys [contact_column ndcontact $nq_x $yn0 [expr {min($W(PG2), $W(PD2))}] [expr {$W(PD2) > $W(PG2)}]]
set nbl_y [lindex [contact_column ndcontact $nbl_x $yn0 $W(PG2)] 0]
if {$W(PD1) > $W(PG1)} {
    upper_contacts ndcontact [expr {$X(PD1) - $rule(licon_gate) - $rule(licon)}] $yn0 $W(PD1) [lindex $q_ys end] $q_x \
        [dict get $g upper_top]
}
if {$W(PD2) > $W(PG2)} {
    upper_contacts ndcontact [expr {$X(PD2) + $L(PD2) + $rule(licon_gate)}] $yn0 $W(PD2) [lindex $nq_ys end] $nq_x \
        [dict get $g upper_top]
}

# P STRIP
set p_end [expr {$X(PU1) - $q_x + $rule(licon_diff_end)}]
set vdd_region [expr {$X(PU2) - $X(PU1) - $L(PU1)}]
set pu2_end [expr {$nq_x + $rule(licon) + $rule(licon_diff_end) - $X(PU2) - $L(PU2)}]
strip pdiffusion $sizes $g $yp0 [list \
    [list PU1 $p_end [reach $sizes PU1 PU2 $vdd_region]] \
    [list PU2 [reach $sizes PU2 PU1 $vdd_region] $pu2_end]]
set vdd_x [expr {$X(PU2) - $rule(licon_gate) - $rule(licon)}]
set pq_ys [contact_column pdcontact $q_x $yp0 $W(PU1)]
set vdd_ys [contact_column pdcontact $vdd_x $yp0 [expr {min($W(PU1), $W(PU2))}]]
set pnq_ys [contact_column pdcontact $nq_x $yp0 $W(PU2)]

# GATES
# NQ: PD1 and PU1, Q: PD2 and PU2, each on one vertical poly line
foreach {n p} {PD1 PU1 PD2 PU2} {
    set x $X($n)
    rect polysilicon $x [expr {$yn0 - $cap}] [expr {$x + $L($n)}] [expr {$yn0 + $W($n) + $cap}]
    rect polysilicon $x [expr {$yn0 + $W($n)}] [expr {$x + min($L($n), $L($p))}] [expr {$yp0 - $cap}]
    rect polysilicon $x [expr {$yp0 - $cap}] [expr {$x + $L($p)}] [expr {$yp0 + $W($p) + $cap}]
}
# Each gate contact's pad is joined to the nearer end cap of its line, so
# that a longer gate leaves no notch under the poly spacing beside the pad.
set q_licon [dict get $g q_licon_y]
set q_cx [dict get $g q_contact_x]
lassign [dict get $g q_pad] px1 px2
poly_contact $q_cx $q_licon $px1 $px2
set pad_bottom [expr {$q_licon - $rule(pad_v)}]
set cap_top [expr {$yn0 + $W(PD2) + $cap}]
if {$cap_top < $pad_bottom} {
    rect polysilicon [expr {max($px1, $X(PD2))}] $cap_top [expr {min($px2, $X(PD2) + $L(PD2))}] $pad_bottom
}
set nq_licon [dict get $g nq_licon_y]
set nq_cx [dict get $g nq_contact_x]
lassign [dict get $g nq_pad] px1 px2
poly_contact $nq_cx $nq_licon $px1 $px2
set pad_top [expr {$nq_licon + $rule(licon) + $rule(pad_v)}]
set cap_bottom [expr {$yp0 - $cap}]
if {$pad_top < $cap_bottom} {
    rect polysilicon $px1 $pad_top [expr {min($px2, $X(PU1) + $L(PU1))}] $cap_bottom
}

# access gates on WL; their li1 leaves sideways to keep clear of the bit line
# and storage contacts above
set wl_y [dict get $g wl_contact_y]
foreach device {PG1 PG2} {
    set x $X($device)
    rect polysilicon $x [expr {$wl_y - $rule(pad_v)}] [expr {$x + $L($device)}] [expr {$yn0 + $W($device) + $cap}]
    set cx [floor5 [expr {$x + ($L($device) - $rule(licon)) / 2.0}]]
    poly_contact $cx $wl_y [expr {$cx - $rule(pad_h)}] [expr {$cx + $rule(licon) + $rule(pad_h)}] sideways
    rect locali [expr {$cx - $rule(li_ext)}] $wl_y [expr {$cx + $rule(licon) + $rule(li_ext)}] [expr {$wl_y + $rule(licon)}]
    rect viali $cx $wl_y [expr {$cx + $rule(mcon)}] [expr {$wl_y + $rule(mcon)}]
}

# STORAGE NODES
# Q: up the left column, then along the lower row to the Q gate
set top [expr {[lindex $pq_ys end] + $rule(licon) + $rule(li_ext)}]
rect locali $q_x [expr {[lindex $q_ys 0] - $rule(li_ext)}] [expr {$q_x + $rule(licon)}] $top
rect locali $q_x $q_licon [expr {$q_cx + $rule(licon)}] [expr {$q_licon + $rule(licon)}]
# NQ: up the right column, then along the upper row to the NQ gate
set top [expr {[lindex $pnq_ys end] + $rule(licon) + $rule(li_ext)}]
rect locali $nq_x [expr {[lindex $nq_ys 0] - $rule(li_ext)}] [expr {$nq_x + $rule(licon)}] $top
rect locali $nq_cx $nq_licon [expr {$nq_x + $rule(licon)}] [expr {$nq_licon + $rule(licon)}]

# SUPPLIES
set mcon_y $rule(rail_mcon)
rect locali $vss_x 0.085 [expr {$vss_x + $rule(licon)}] [expr {[lindex $vss_ys end] + $rule(licon) + $rule(li_ext)}]
rect viali $vss_x $mcon_y [expr {$vss_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
set mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
rect locali $vdd_x [expr {[lindex $vdd_ys 0] - $rule(li_ext)}] [expr {$vdd_x + $rule(licon)}] [expr {$height - 0.085}]
rect viali $vdd_x $mcon_y [expr {$vdd_x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]

# BIT LINES ON METAL2
# via1 above the lowest contact, clear of the WL line below
set column [dict create]
set via_gap 0.06
foreach {name x y} [list BL $bl_x $bl_y NBL $nbl_x $nbl_y] {
    set vx [column_line $name [expr {$x + $rule(licon) / 2.0}]]
    via_stack $x $y $vx [expr {$y + $rule(mcon) + $via_gap}]
}

# PORTS
set index 0
foreach name {BL NBL} {
    lassign [dict get $column $name] x1 x2
    set mid [floor5 [expr {$height / 2.0}]]
    port_label $name metal2 $x1 [expr {$mid - 0.1}] $x2 [expr {$mid + 0.1}] [incr index]
}
port_label WL metal1 0.1 $wl0 0.3 $wl1 [incr index]
port_label VDD metal1 0.1 $vd0 0.3 $vd1 [incr index]
lassign [dict get $g vss_bottom] a b
port_label VSS metal1 0.1 $a 0.3 $b [incr index]

write_views sram6t_cell
set fh [open [file join $repo_dir build mag sram6t_cell.size] w]
puts $fh "[fmt $width] [fmt $height]"
close $fh
puts "sram6t_cell: [fmt $width] x [fmt $height] um"
quit -noprompt
