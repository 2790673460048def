# sram11t_unit: one sram11t_cell abutted to one sram_tap on its right.
# Run from the repository root after the two leaf cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram11t_unit.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]

set g [floorplan [read_sizes [file join $repo_dir sizing sram11t.sizes]]]
set cell_width [dict get $g width]

addpath build/mag
start_cell sram11t_unit
box values 0 0 0 0
getcell sram11t_cell child 0 0
box values [um $cell_width] 0 [um $cell_width] 0
getcell sram_tap child 0 0

# PORTS
# Each port of the bitcell is labelled again in the top cell, on a copy of
# the metal beneath it, because only top-cell labels name the unit's ports.
set index 0
foreach item [read_ports sram11t_cell] {
    lassign $item name layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2 [incr index]
}

write_views sram11t_unit
puts "sram11t_unit: [fmt [expr {$cell_width + 0.86}]] x [fmt [dict get $g height]] um"
quit -noprompt
