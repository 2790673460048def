# sram11t_cell: the 11T bitcell, tapless, drawn box by box.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/sram11t_cell.tcl

source [file join [file dirname [file normalize [info script]]] layout.tcl]
source [file join $cells_dir bitcell.tcl]

draw_bitcell sram11t_cell cell
quit -noprompt
