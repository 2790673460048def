# sram6t_unit: one sram6t_cell abutted to one sram6t_tap on its right.
# Run from the repository root after the two leaf cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram6t_unit.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan_6t [read_sizes [file join $repo_dir sizing sram6t.sizes] $sram6t_devices]]
set cell_width [dict get $g width]

draw_unit sram6t_unit sram6t_cell sram6t_tap $cell_width
puts "sram6t_unit: [fmt [expr {$cell_width + $tap_width}]] x [fmt [dict get $g height]] um"
quit -noprompt
