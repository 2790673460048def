* the same netlist with NQ renamed, which the rewiring must refuse
.subckt sram11t_unit BL NBL RBL LW RW WL RWL VDD VSS
X0 VDD ns__a_1t0 q__a_2t1 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 ns__a_1t2 q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 f1 ns q__a_2t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.935
X3 ns q__a_2t3
+ f2 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.935
X4 f1 LW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.935
X5 f2 RW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.935
X6 q__a_2t2 WL BL VSS sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
X7 NBL WL ns__a_1t1 VSS sky130_fd_pr__nfet_01v8 w=0.485 l=0.15
X8 RBL RWL r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 r1 RWL r2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 r2 ns VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 nqx q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 q q__a_2t0 10
R1 q__a_2t0 q__a_2t1 10
R2 q__a_2t0 q__a_2t2 10
R3 q__a_2t0 q__a_2t3 10
R4 ns ns__a_1t0 10
R5 ns__a_1t0 ns__a_1t1 10
R6 ns__a_1t0 ns__a_1t2 10
C0 q VSS 1e-16
C1 ns VSS 1e-16
.ends
