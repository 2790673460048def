* a small 6T netlist in the form of signoff's extraction, for the rewiring test
.subckt sram6t_unit BL NBL WL VDD VSS
X0 q__a_2t1 nq__a_1t0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 VDD q nq__a_1t2 VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 VSS nq q__a_2t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=0.15
X3 nq q__a_2t3
+ VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=0.15
X4 q__a_2t2 WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 NBL WL nq__a_1t1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 q q__a_2t0 10
R1 q__a_2t0 q__a_2t1 10
R2 q__a_2t0 q__a_2t2 10
R3 q__a_2t0 q__a_2t3 10
R4 nq nq__a_1t0 10
R5 nq nq__a_1t1 10
R6 nq nq__a_1t2 10
.ends
