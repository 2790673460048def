# sram6t_tap: well-tap strap beside sram6t_cell, same height and bands.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram6t_tap.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan_6t [read_sizes [file join $repo_dir sizing sram6t.sizes] $sram6t_devices]]
set row [dict create height [dict get $g height] nwell [dict get $g nwell] \
    vss [list [dict get $g vss_bottom]] vdd [dict get $g vdd_top]]
set lines {}
foreach band {vss_bottom wl_line vdd_top} {
    lappend lines [dict get $g $band]
}
dict set row lines $lines

start_cell sram6t_tap
tap_strap $row
write_views sram6t_tap
puts "sram6t_tap: [fmt $tap_width] x [fmt [dict get $row height]] um"
quit -noprompt
