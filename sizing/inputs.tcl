# RBL ESTIMATE
# The pitch must equal the drawn height of sram11t_cell, which the cell
# script writes to build/mag/sram11t_cell.size.
set cell_pitch 5.065        ;# um
set wire_capacitance 0.2    ;# fF/um, minimum metal2 line with neighbours
set sense_allowance 2.0     ;# fF, sense inverter and keeper
