# sram_dummy_col: edge dummy of a row, the bitcell with its gates off WL and RWL and on VSS.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram_dummy_col.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join $cells_dir bitcell.tcl]

draw_bitcell sram_dummy_col dummy_col
quit -noprompt
