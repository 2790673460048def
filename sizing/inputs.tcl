# RBL ESTIMATE
# The pitch is the drawn height of sram11t_cell, from the floorplan of cells/layout.tcl.
set wire_capacitance 0.2    ;# fF/um, minimum metal2 line with neighbours
set sense_allowance 2.0     ;# fF, sense inverter and keeper
