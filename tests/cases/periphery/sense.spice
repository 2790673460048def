* sram_sense in the form of an extraction: flat, devices numbered, wiring capacitors
.subckt sram_sense RBL DOUT VDD VSS
X0 RBL x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
X1 VSS x DOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VDD RBL x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 VDD x DOUT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 VSS RBL x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 RBL VSS 3.8e-16
Cw1 VDD x 3.3e-16
.ends
