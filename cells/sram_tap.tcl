# sram_tap: well-tap strap beside sram11t_cell, same height and bands.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_tap.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes]]]
set height [dict get $g height]
set width 0.86
set vss_strap {0.07 0.33}
set vdd_strap {0.53 0.79}
set tap_x1 0.135
set tap_x2 [expr {$width - 0.135}]
set contact_x 0.345
set ptap_mcon_x 0.50
set ntap_mcon_x 0.135

start_cell sram_tap

# WELL AND LINES
lassign [dict get $g nwell] nw0 nw1
rect nwell 0 $nw0 $width $nw1
foreach band {vss_bottom vss_top wl_line vdd_line rwl_line} {
    lassign [dict get $g $band] y1 y2
    rect metal1 0 $y1 $width $y2
}

# P TAPS
# The tap diffusion reaches the cell edge so that it merges with the
# y-mirrored neighbour; the contact sits 0.10 um in, like the rail mcons.
set contact_y $rule(rail_mcon)
foreach side {bottom top} {
    if {$side eq "bottom"} {
        set y $contact_y
        set d1 0.0
        set d2 [expr {$y + $rule(licon) + $rule(licon_diff_end)}]
    } else {
        set y [expr {$height - $contact_y - $rule(licon)}]
        set d1 [expr {$y - $rule(licon_diff_end)}]
        set d2 $height
    }
    rect psubstratepdiff $tap_x1 $d1 $tap_x2 $d2
    rect psubstratepcontact $contact_x $y [expr {$contact_x + $rule(licon)}] [expr {$y + $rule(licon)}]
    rect locali [expr {$contact_x - $rule(li_ext)}] $y [expr {$ptap_mcon_x + $rule(mcon)}] [expr {$y + $rule(licon)}]
    rect viali $ptap_mcon_x $y [expr {$ptap_mcon_x + $rule(mcon)}] [expr {$y + $rule(mcon)}]
}

# N TAP
lassign [dict get $g vdd_line] v1 v2
set y [floor5 [expr {($v1 + $v2 - $rule(licon)) / 2.0}]]
set nx $contact_x
rect nsubstratendiff [expr {$tap_x1 + 0.045}] [expr {$y - $rule(licon_diff_end)}] [expr {$tap_x2 - 0.045}] [expr {$y + $rule(licon) + $rule(licon_diff_end)}]
rect nsubstratencontact $nx $y [expr {$nx + $rule(licon)}] [expr {$y + $rule(licon)}]
rect locali $ntap_mcon_x $y [expr {$nx + $rule(licon) + $rule(li_ext)}] [expr {$y + $rule(licon)}]
rect viali $ntap_mcon_x $y [expr {$ntap_mcon_x + $rule(mcon)}] [expr {$y + $rule(mcon)}]

# STRAPS
# VSS joins both rails and VDD its line on metal2, so that every rail and
# the straps of a column meet in metal and not only through the substrate.
lassign $vss_strap s1 s2
rect metal2 $s1 0 $s2 $height
rect m2contact $s1 0.03 $s2 0.29
rect m2contact $s1 [expr {$height - 0.29}] $s2 [expr {$height - 0.03}]
lassign $vdd_strap s1 s2
rect metal2 $s1 0 $s2 $height
rect m2contact $s1 $v1 $s2 $v2

# PORTS
lassign [dict get $g vdd_line] y1 y2
port_label VDD metal1 0.1 $y1 0.3 $y2 1
lassign [dict get $g vss_bottom] y1 y2
port_label VSS metal1 0.1 $y1 0.3 $y2 2

write_views sram_tap
puts "sram_tap: [fmt $width] x [fmt $height] um"
quit -noprompt
