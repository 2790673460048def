# sram_precharge: RBL precharge pfet, one column cell under the bitcells.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_precharge.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set sizes [periphery_sizes sram_precharge]
lassign [dict get $sizes MP] w l
set width [column_width]
set tracks [column_tracks]

# The gate runs horizontally, so W lies along x and the height does not
# grow with it.

# VERTICAL BANDS
set ptap_y [expr {$rule(edge_diff) + $rule(licon_diff_end)}]
set ptap_top [expr {$ptap_y + $rule(licon) + $rule(licon_diff_end)}]
set nw0 [expr {$ptap_top + $rule(ptap_nwell)}]
set yp0 [expr {$nw0 + $rule(nwell_pdiff)}]
set drain_y [expr {$yp0 + $rule(licon_diff_end)}]
set gate_y [expr {$drain_y + $rule(licon) + $rule(licon_gate)}]
set source_y [expr {$gate_y + $l + $rule(licon_gate)}]
set p_top [expr {$source_y + $rule(licon) + $rule(licon_diff_end)}]
set pcb0 [expr {$rule(rail) + $rule(m1_space)}]
set pcb1 [expr {$pcb0 + $rule(line)}]
set pcb_mcon_y [expr {$pcb0 + $rule(m1_mcon_v)}]
set drain_mcon_y [expr {$pcb1 + $rule(m1_space) + $rule(m1_mcon_v)}]
set pad_top [expr {$drain_mcon_y + $rule(via) + $rule(m1_via_v)}]
set height [snap5 [expr {max($p_top + $rule(nwell_pdiff), \
    $pad_top + $rule(m1_space) + $rule(rail))}]]
set rail_mcon_y [expr {$height - $rule(rail_mcon) - $rule(mcon)}]
set ntap_y [floor5 [expr {$height - $rule(nwell_ntap) - $rule(licon_diff_end) - $rule(licon)}]]

# HORIZONTAL PLACES
set pc_x [expr {$rule(edge_poly) + $rule(pad_h)}]
set x0 [expr {$pc_x + $rule(licon) + $rule(licon_poly_pdiff)}]
set x1 [expr {$x0 + $w}]
set pitch [expr {2 * $rule(licon)}]
set count [expr {int(floor(($w - 2 * $rule(licon_diff_end) - $rule(licon)) / $pitch + 1e-6)) + 1}]
set span [expr {$rule(licon) + ($count - 1) * $pitch}]
set first_x [floor5 [expr {$x0 + ($w - $span) / 2.0}]]
set contacts {}
for {set i 0} {$i < $count} {incr i} {
    lappend contacts [expr {$first_x + $i * $pitch}]
}
set last_x [lindex $contacts end]
set ntap_x1 [expr {$x1 + $rule(diff_space)}]
set ntap_cx [expr {$ntap_x1 + $rule(tap_licon)}]
set ntap_x2 [expr {$ntap_cx + $rule(licon) + $rule(tap_licon)}]
if {$ntap_x2 > $width - $rule(edge_diff) + 1e-6} {
    error "MP of width $w leaves no room for the n-tap in [fmt $width] um"
}
set ptap_cx [floor5 [expr {($x0 + $x1 - $rule(licon)) / 2.0}]]

start_cell sram_precharge

# WELL AND LINES
rect nwell 0 $nw0 $width $height
rect metal1 0 0 $width $rule(rail)
rect metal1 0 [expr {$height - $rule(rail)}] $width $height
rect metal1 0 $pcb0 $width $pcb1

# P TAP
rect psubstratepdiff [expr {$ptap_cx - $rule(tap_licon)}] $rule(edge_diff) \
    [expr {$ptap_cx + $rule(licon) + $rule(tap_licon)}] $ptap_top
rect psubstratepcontact $ptap_cx $ptap_y [expr {$ptap_cx + $rule(licon)}] [expr {$ptap_y + $rule(licon)}]
rect locali [expr {$ptap_cx - $rule(li_ext)}] $rule(rail_mcon) \
    [expr {$ptap_cx + $rule(licon) + $rule(li_ext)}] [expr {$ptap_y + $rule(licon)}]
rect viali $ptap_cx $rule(rail_mcon) [expr {$ptap_cx + $rule(mcon)}] [expr {$rule(rail_mcon) + $rule(mcon)}]

# MP
rect pdiffusion $x0 $yp0 $x1 $p_top
foreach x $contacts {
    rect pdcontact $x $drain_y [expr {$x + $rule(licon)}] [expr {$drain_y + $rule(licon)}]
    rect pdcontact $x $source_y [expr {$x + $rule(licon)}] [expr {$source_y + $rule(licon)}]
}
set li_x1 [expr {$first_x - $rule(li_ext)}]
set li_x2 [expr {$last_x + $rule(licon) + $rule(li_ext)}]
rect locali $li_x1 $source_y $li_x2 [expr {$rail_mcon_y + $rule(mcon)}]
rect locali $li_x1 [expr {min($drain_y - $rule(li_ext), $drain_mcon_y)}] $li_x2 \
    [expr {max($drain_y + $rule(licon), $drain_mcon_y + $rule(mcon))}]

# The rail mcons take their own pitch, because the mcon spacing (0.19 um)
# is wider than the licon spacing.
set mcon_pitch [expr {$rule(mcon) + $rule(mcon_space)}]
set mcon_count [expr {int(floor(($last_x - $first_x) / $mcon_pitch + 1e-6)) + 1}]
set mcon_x [floor5 [expr {$first_x + ($last_x - $first_x - ($mcon_count - 1) * $mcon_pitch) / 2.0}]]
for {set i 0} {$i < $mcon_count} {incr i} {
    set x [expr {$mcon_x + $i * $mcon_pitch}]
    rect viali $x $rail_mcon_y [expr {$x + $rule(mcon)}] [expr {$rail_mcon_y + $rule(mcon)}]
}

# N TAP
rect nsubstratendiff $ntap_x1 [expr {$ntap_y - $rule(licon_diff_end)}] $ntap_x2 \
    [expr {$ntap_y + $rule(licon) + $rule(licon_diff_end)}]
rect nsubstratencontact $ntap_cx $ntap_y [expr {$ntap_cx + $rule(licon)}] [expr {$ntap_y + $rule(licon)}]
rect locali [expr {$ntap_cx - $rule(li_ext)}] $ntap_y [expr {$ntap_cx + $rule(licon) + $rule(li_ext)}] [expr {$rail_mcon_y + $rule(mcon)}]
rect viali $ntap_cx $rail_mcon_y [expr {$ntap_cx + $rule(mcon)}] [expr {$rail_mcon_y + $rule(mcon)}]

# GATE TO PCB
# The poly contact sits left of the diffusion on the gate line, and its li1
# drops to an mcon on the PCB line.
set pc_y [floor5 [expr {$gate_y + ($l - $rule(licon)) / 2.0}]]
rect polysilicon [expr {$pc_x - $rule(pad_h)}] $gate_y [expr {$x1 + $rule(poly_endcap)}] [expr {$gate_y + $l}]
poly_contact $pc_x $pc_y [expr {$pc_x - $rule(pad_h)}] [expr {$pc_x + $rule(licon) + $rule(pad_h)}]
rect locali $pc_x $pcb_mcon_y [expr {$pc_x + $rule(licon)}] $pc_y
rect viali $pc_x $pcb_mcon_y [expr {$pc_x + $rule(mcon)}] [expr {$pcb_mcon_y + $rule(mcon)}]

# RBL
lassign [dict get $tracks RBL] rbl1 rbl2
rect metal2 $rbl1 0 $rbl2 $height
set vx [floor5 [expr {$rbl1 + ($rbl2 - $rbl1 - $rule(via)) / 2.0}]]
via_stack $last_x $drain_mcon_y $vx $drain_mcon_y

# PORTS
set mid [floor5 [expr {$height / 2.0}]]
port_label RBL metal2 $rbl1 [expr {$mid - 0.1}] $rbl2 [expr {$mid + 0.1}] 1
port_label PCB metal1 0.1 $pcb0 0.3 $pcb1 2
port_label VDD metal1 0.1 [expr {$height - $rule(rail)}] 0.3 $height 3
port_label VSS metal1 0.1 0 0.3 $rule(rail) 4

write_views sram_precharge
puts "sram_precharge: [fmt $width] x [fmt $height] um"
quit -noprompt
