# sram11t_unit: one sram11t_cell abutted to one sram_tap on its right.
# Run from the repository root after the two leaf cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram11t_unit.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes] $sram11t_devices]]
set cell_width [dict get $g width]

draw_unit sram11t_unit sram11t_cell sram_tap $cell_width
puts "sram11t_unit: [fmt [expr {$cell_width + $tap_width}]] x [fmt [dict get $g height]] um"
quit -noprompt
