# sram_sense: read bit line sense inverter pair with a long-channel keeper,
# drawn under a column of sram11t_cell.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_sense.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

# diffusion contacts up a strip of height w at x, with li1 over them;
# returns the y range of the li1
proc contact_column {type x y0 w} {
    global rule
    set pitch [expr {2 * $rule(licon)}]
    set count [expr {max(1, int(($w - 2 * $rule(licon_diff_end) + $rule(licon)) / $pitch + 1e-6))}]
    set span [expr {$count * $pitch - $rule(licon)}]
    set y [floor5 [expr {$y0 + ($w - $span) / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$y + $i * $pitch}]
        rect $type $x $cy [expr {$x + $rule(licon)}] [expr {$cy + $rule(licon)}]
    }
    set y1 [expr {$y - $rule(li_ext)}]
    set y2 [expr {$y + $span + $rule(li_ext)}]
    rect locali $x $y1 [expr {$x + $rule(licon)}] $y2
    return [list $y1 $y2]
}

set sizes [periphery_sizes sram_sense]
foreach device [dict keys $sizes] {
    lassign [dict get $sizes $device] W($device) L($device)
}
set width [column_width]
set tracks [column_tracks]
set end [expr {$rule(licon_diff_end) + $rule(licon) + $rule(licon_gate)}]
set cap $rule(poly_endcap)
set tap_h [expr {2 * $rule(licon_diff_end) + $rule(licon)}]

# FLOORPLAN
# Bands, bottom to top: VSS rail with the p-tap, the n-strips, the gate
# contact row, the p-strips, the keeper MK and the VDD rail. The second
# inverter (MN2 MP2, gate X) stands left, next to the DOUT track, and the
# first (MN1 MP1, gate RBL) right, with X at its left end so that X reaches
# the gate of the second over the VSS and VDD ends only. The X gate line
# runs on into the keeper's gate above the p-strips.
set margin $rule(nwell_pdiff)
set x_line [expr {$margin + $end}]
set x_length [expr {max($L(MN2), $L(MP2))}]
set left_end [expr {$x_line + $x_length + $end}]
# The gate line of MP1 ends just below the keeper's gate, so it keeps the
# poly spacing from it in x.
set rbl_line [expr {max($left_end + $rule(diff_space) + $end, $x_line + $L(MK) + $rule(poly_space))}]
set rbl_length [expr {max($L(MN1), $L(MP1))}]
set right_end [expr {$rbl_line + $rbl_length + $end}]
set keeper_end [expr {$x_line + $L(MK) + $end}]

set tap_y [expr {$rule(edge_diff) + $rule(licon_diff_end)}]
set yn0 [expr {$rule(edge_diff) + $tap_h + $rule(diff_space)}]
set n_top [expr {$yn0 + max($W(MN1), $W(MN2))}]
set gate_y [expr {$n_top + $rule(licon_poly_diff)}]
set yp0 [expr {max($gate_y + $rule(licon) + $rule(licon_poly_pdiff), \
    $n_top + $rule(nwell_ndiff) + $rule(nwell_pdiff))}]
set p_top [expr {$yp0 + max($W(MP1), $W(MP2))}]
set yk0 [expr {$p_top + $rule(diff_space)}]
set k_top [expr {$yk0 + $W(MK)}]
# The n-tap sits beside the keeper, above the first inverter's p-strip.
set height [expr {max($k_top + max($rule(nwell_pdiff), $cap + $rule(edge_poly)), \
    $p_top + $rule(diff_space) + $tap_h + $rule(nwell_ntap))}]
set height [snap5 $height]
set rail_bottom [expr {$height - $rule(rail)}]

set ntap_x1 [expr {$keeper_end + $rule(diff_space)}]
set ntap_x2 [expr {$width - $rule(nwell_ntap)}]
if {$right_end > $width - $margin || $ntap_x2 - $ntap_x1 < $rule(licon) + 2 * $rule(tap_licon)} {
    error "sram_sense does not fit in the column width $width"
}

start_cell sram_sense

# WELL AND RAILS
rect nwell 0 [expr {$yp0 - $rule(nwell_pdiff)}] $width $height
rect metal1 0 0 $width $rule(rail)
rect metal1 0 $rail_bottom $width $height

# N STRIPS
rect ndiffusion [expr {$x_line - $end}] $yn0 [expr {$x_line + $L(MN2) + $end}] [expr {$yn0 + $W(MN2)}]
rect ndiffusion [expr {$rbl_line - $end}] $yn0 [expr {$rbl_line + $L(MN1) + $end}] [expr {$yn0 + $W(MN1)}]
set dout_x [expr {$x_line - $rule(licon_gate) - $rule(licon)}]
set vss2_x [expr {$x_line + $L(MN2) + $rule(licon_gate)}]
set xnode_x [expr {$rbl_line - $rule(licon_gate) - $rule(licon)}]
set vss1_x [expr {$rbl_line + $L(MN1) + $rule(licon_gate)}]
set dout_n [contact_column ndcontact $dout_x $yn0 $W(MN2)]
set vss2_n [contact_column ndcontact $vss2_x $yn0 $W(MN2)]
set xnode_n [contact_column ndcontact $xnode_x $yn0 $W(MN1)]
set vss1_n [contact_column ndcontact $vss1_x $yn0 $W(MN1)]

# P STRIPS
rect pdiffusion [expr {$x_line - $end}] $yp0 [expr {$x_line + $L(MP2) + $end}] [expr {$yp0 + $W(MP2)}]
rect pdiffusion [expr {$rbl_line - $end}] $yp0 [expr {$rbl_line + $L(MP1) + $end}] [expr {$yp0 + $W(MP1)}]
set vdd2_x [expr {$x_line + $L(MP2) + $rule(licon_gate)}]
set vdd1_x [expr {$rbl_line + $L(MP1) + $rule(licon_gate)}]
set dout_p [contact_column pdcontact $dout_x $yp0 $W(MP2)]
set vdd2_p [contact_column pdcontact $vdd2_x $yp0 $W(MP2)]
set xnode_p [contact_column pdcontact $xnode_x $yp0 $W(MP1)]
set vdd1_p [contact_column pdcontact $vdd1_x $yp0 $W(MP1)]

# KEEPER
rect pdiffusion [expr {$x_line - $end}] $yk0 $keeper_end $k_top
set vddk_x [expr {$x_line - $rule(licon_gate) - $rule(licon)}]
set rblk_x [expr {$x_line + $L(MK) + $rule(licon_gate)}]
set vdd_k [contact_column pdcontact $vddk_x $yk0 $W(MK)]
set rbl_k [contact_column pdcontact $rblk_x $yk0 $W(MK)]

# GATES
# X: MN2, MP2 and the keeper on one poly line
rect polysilicon $x_line [expr {$yn0 - $cap}] [expr {$x_line + $L(MN2)}] [expr {$yn0 + $W(MN2) + $cap}]
rect polysilicon $x_line [expr {$yn0 + $W(MN2)}] [expr {$x_line + min($L(MN2), $L(MP2))}] $yp0
rect polysilicon $x_line [expr {$yp0 - $cap}] [expr {$x_line + $L(MP2)}] [expr {$yp0 + $W(MP2) + $cap}]
rect polysilicon $x_line [expr {$yp0 + $W(MP2)}] [expr {$x_line + min($L(MP2), $L(MK))}] $yk0
rect polysilicon $x_line [expr {$yk0 - $cap}] [expr {$x_line + $L(MK)}] [expr {$k_top + $cap}]
set x_contact [expr {$dout_x + $rule(licon) + $rule(li_space) + $rule(li_ext)}]
poly_contact $x_contact $gate_y $x_line [expr {max($x_contact + $rule(licon) + $rule(pad_h), $x_line + $L(MN2))}] sideways

# RBL: MN1 and MP1
rect polysilicon $rbl_line [expr {$yn0 - $cap}] [expr {$rbl_line + $L(MN1)}] [expr {$yn0 + $W(MN1) + $cap}]
rect polysilicon $rbl_line [expr {$yn0 + $W(MN1)}] [expr {$rbl_line + min($L(MN1), $L(MP1))}] $yp0
rect polysilicon $rbl_line [expr {$yp0 - $cap}] [expr {$rbl_line + $L(MP1)}] [expr {$yp0 + $W(MP1) + $cap}]
set rbl_contact [expr {$xnode_x + $rule(licon) + $rule(li_space) + $rule(li_ext)}]
poly_contact $rbl_contact $gate_y $rbl_line [expr {$rbl_contact + $rule(licon) + $rule(pad_h)}] sideways

# X NODE
rect locali $xnode_x [lindex $xnode_n 0] [expr {$xnode_x + $rule(licon)}] [lindex $xnode_p 1]
rect locali [expr {$x_contact - $rule(li_ext)}] $gate_y [expr {$xnode_x + $rule(licon)}] [expr {$gate_y + $rule(licon)}]

# SUPPLIES
# VSS: n-strip sources through the p-tap to the rail
set tap_x1 $rule(edge_diff)
set tap_x2 [expr {$width - $rule(edge_diff)}]
rect psubstratepdiff $tap_x1 $rule(edge_diff) $tap_x2 [expr {$rule(edge_diff) + $tap_h}]
foreach {x li} [list $vss2_x $vss2_n $vss1_x $vss1_n] {
    rect psubstratepcontact $x $tap_y [expr {$x + $rule(licon)}] [expr {$tap_y + $rule(licon)}]
    rect locali $x $rule(rail_mcon) [expr {$x + $rule(licon)}] [lindex $li 1]
    rect viali $x $rule(rail_mcon) [expr {$x + $rule(mcon)}] [expr {$rule(rail_mcon) + $rule(mcon)}]
}

# VDD: p-strip and keeper sources and the n-tap up to the rail
set mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
set ntap_y1 [expr {$height - $rule(nwell_ntap) - $tap_h}]
rect nsubstratendiff $ntap_x1 $ntap_y1 $ntap_x2 [expr {$ntap_y1 + $tap_h}]
set ntap_x [floor5 [expr {($ntap_x1 + $ntap_x2 - $rule(licon)) / 2.0}]]
set ntap_y [expr {$ntap_y1 + $rule(licon_diff_end)}]
rect nsubstratencontact $ntap_x $ntap_y [expr {$ntap_x + $rule(licon)}] [expr {$ntap_y + $rule(licon)}]
foreach {x y} [list $vdd2_x [lindex $vdd2_p 0] $vdd1_x [lindex $vdd1_p 0] \
        $vddk_x [lindex $vdd_k 0] $ntap_x [expr {$ntap_y - $rule(li_ext)}]] {
    rect locali $x $y [expr {$x + $rule(licon)}] [expr {$mcon_y + $rule(mcon)}]
    rect viali $x $mcon_y [expr {$x + $rule(mcon)}] [expr {$mcon_y + $rule(mcon)}]
}

# DOUT
# Drains joined on li1, via1 onto the DOUT track beside the n-strip contact;
# the track runs from there to the bottom edge.
lassign [dict get $tracks DOUT] dout1 dout2
rect locali $dout_x [lindex $dout_n 0] [expr {$dout_x + $rule(licon)}] [lindex $dout_p 1]
set dout_mcon [floor5 [expr {$yn0 + ($W(MN2) - $rule(mcon)) / 2.0}]]
set dout_via [floor5 [expr {$dout_mcon + ($rule(mcon) - $rule(via)) / 2.0}]]
via_stack $dout_x $dout_mcon $dout1 $dout_via
rect metal2 $dout1 0 $dout2 [expr {$dout_via + $rule(via) + $rule(m2_via_v)}]

# RBL
# The gate contact reaches the RBL track on li1 across the gate row. The
# keeper's drain sits right under the VDD rail, so its mcon and metal1 move
# down to keep the metal1 spacing, and the via1 drops below them.
lassign [dict get $tracks RBL] rbl1 rbl2
set rbl_mcon [expr {$rbl1 + ($rule(via) - $rule(mcon)) / 2.0}]
rect locali [expr {$rbl_contact - $rule(li_ext)}] $gate_y [expr {$rbl_mcon + $rule(mcon)}] [expr {$gate_y + $rule(licon)}]
set gate_via [floor5 [expr {$gate_y + ($rule(mcon) - $rule(via)) / 2.0}]]
via_stack $rbl_mcon $gate_y $rbl1 $gate_via

set m1_top [expr {$rail_bottom - $rule(m1_space)}]
set keeper_via [expr {$m1_top - $rule(m1_via_v) - $rule(via)}]
set keeper_mcon [expr {min([lindex $rbl_k 0] + $rule(li_ext), $m1_top - $rule(m1_mcon_v) - $rule(mcon))}]
rect locali $rblk_x $keeper_mcon [expr {$rblk_x + $rule(licon)}] [lindex $rbl_k 1]
rect viali $rblk_x $keeper_mcon [expr {$rblk_x + $rule(mcon)}] [expr {$keeper_mcon + $rule(mcon)}]
rect metal1 [expr {$rblk_x - $rule(m1_mcon_h)}] [expr {min($keeper_mcon - $rule(m1_mcon_v), $keeper_via - $rule(m1_via_v))}] $rbl2 $m1_top
rect m2contact $rbl1 $keeper_via $rbl2 [expr {$keeper_via + $rule(via)}]
rect metal2 $rbl1 [expr {$gate_via - $rule(m2_via_v)}] $rbl2 $height

# PORTS
set label_y [floor5 [expr {$height - 0.3}]]
port_label RBL metal2 $rbl1 $label_y $rbl2 [expr {$label_y + 0.2}] 1
port_label DOUT metal2 $dout1 0.1 $dout2 0.3 2
port_label VDD metal1 0.1 $rail_bottom 0.3 $height 3
port_label VSS metal1 0.1 0 0.3 $rule(rail) 4

write_views sram_sense
puts "sram_sense: [fmt $width] x [fmt $height] um"
quit -noprompt
