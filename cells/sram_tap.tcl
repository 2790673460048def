# sram_tap: well-tap strap beside sram11t_cell, same height and bands.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_tap.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes] $sram11t_devices]]
set row [dict create height [dict get $g height] nwell [dict get $g nwell] \
    vss [list [dict get $g vss_bottom] [dict get $g vss_top]] vdd [dict get $g vdd_line]]
set lines {}
foreach band {vss_bottom vss_top wl_line vdd_line rwl_line} {
    lappend lines [dict get $g $band]
}
dict set row lines $lines

start_cell sram_tap
tap_strap $row
write_views sram_tap
puts "sram_tap: [fmt $tap_width] x [fmt [dict get $row height]] um"
quit -noprompt
