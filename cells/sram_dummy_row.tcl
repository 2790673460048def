# sram_dummy_row: edge dummy of a column, the bitcell with WL and RWL tied to VSS.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_dummy_row.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join $cells_dir bitcell.tcl]

draw_bitcell sram_dummy_row dummy_row
quit -noprompt
