* The cells of bench hold
* sram11t_unit, extracted by Magic
.subckt sram11t_unit BL NBL RBL LW RW WL RWL VDD VSS
X0 VDD__label2xt3 nq__a_148_669t4 q__a_113_554t1 VDD__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.71085 pd=3.805 as=0.1449 ps=1.53 w=0.42 l=0.15
X1 nq__a_148_669t0 q VDD__label2xt1 VDD__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.4746 pd=3.1 as=0.71085 ps=3.805 w=0.42 l=0.15
X2 f1__a_369_292t0 nq__a_148_669t3 q__a_113_554t0 VSS__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.07953 ps=0.825 w=0.42 l=0.935
X3 q__a_113_554t2 WL__label0xt1 BL__label4xt0 VSS__label3xt6 sky130_fd_pr__nfet_01v8 ad=0.07953 pd=0.825 as=0.13823 ps=1.54 w=0.485 l=0.15
X4 RBL__label6xt0 RWL__label1xt0 r1 VSS__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0441 ps=0.63 w=0.42 l=0.15
X5 nq__a_148_669t1 q__a_113_554t3 f2__a_847_292t0 VSS__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.07953 pd=0.825 as=0.0441 ps=0.63 w=0.42 l=0.935
X6 r1__a_284_757t0 RWL__label1xt1 r2 VSS__label3xt8 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0441 ps=0.63 w=0.42 l=0.15
X7 r2__a_212_757t0 nq VSS__label3xt3 VSS__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1197 ps=1.41 w=0.42 l=0.15
X8 NBL__label5xt0 WL__label0xt0 nq__a_148_669t2 VSS__label3xt7 sky130_fd_pr__nfet_01v8 ad=0.13823 pd=1.54 as=0.07953 ps=0.825 w=0.485 l=0.15
X9 f2 RW__label8xt0 VSS__label3xt11 VSS__label3xt10 sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0651 ps=0.73 w=0.42 l=0.935
X10 VSS__label3xt5 LW__label7xt0 f1 VSS__label3xt4 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0441 ps=0.63 w=0.42 l=0.935
Rw0 NBL NBL__label5xt0 234.089
Rw1 RW RW__label8xt0 197.512
Rw2 LW LW__label7xt0 197.873
Rw3 BL BL__label4xt0 234.089
Rw4 WL WL__label0xn0 0.142327
Rw5 WL__label0xn0 WL__label0xt0 503.39
Rw6 WL__label0xn0 WL__label0xt1 500.842
Rw7 RBL RBL__label6xt0 240.608
Rw8 RWL RWL__label1xn0 161.938
Rw9 RWL__label1xn0 RWL__label1xt0 144.601
Rw10 RWL__label1xn0 RWL__label1xt1 144.601
Rw11 VDD VDD__label2xn1 1.22646
Rw12 VDD__label2xn1 VDD__label2xt0 2198.64
Rw13 VDD__label2xn1 VDD__label2xt3 1979.54
Rw14 VDD__label2xn1 VDD__label2xt1 1985.4
Rw15 VDD__label2xt0 VDD__label2xt2 2895.04
Rw16 VDD__label2xt1 VDD__label2xt3 2648.16
Rw17 VSS VSS__label3xn1 1.22758
Rw18 VSS__label3xn1 VSS__label3xt5 656.512
Rw19 VSS__label3xn1 VSS__label3xt11 656.512
Rw20 VSS__label3xn1 VSS__label3xt7 2890.84
Rw21 VSS__label3xn1 VSS__label3xt9 14396.6
Rw22 VSS__label3xn1 VSS__label3xt3 316.427
Rw23 VSS__label3xt8 VSS__label3xt9 905.144
Rw24 VSS__label3xt2 VSS__label3xt8 905.144
Rw25 VSS__label3xt3 VSS__label3xt9 344346
Rw26 VSS__label3xt3 VSS__label3xt7 652810
Rw27 VSS__label3xt1 VSS__label3xt6 1603.31
Rw28 VSS__label3xt1 VSS__label3xt4 2086.13
Rw29 VSS__label3xt10 VSS__label3xt4 2268.32
Rw30 VSS__label3xt0 VSS__label3xt10 2086.13
Rw31 VSS__label3xt0 VSS__label3xt7 1612.42
Rw32 VSS__label3xt7 VSS__label3xt9 2.97012e+07
Rw33 VSS__label3xt11 VSS__label3xt5 94.9794
Rw34 f2 f2__a_847_292t0 60.0005
Rw35 f1 f1__a_369_292t0 60.0005
Rw36 q__a_113_554t0 q__a_113_554t2 93.8149
Rw37 q__a_113_554n1 q__a_113_554n2 430.589
Rw38 q__a_113_554n1 q__a_113_554t1 712.316
Rw39 q__a_113_554n1 q__a_113_554t2 389.634
Rw40 q__a_113_554n1 q__a_113_554t0 753.334
Rw41 q__a_113_554n2 q__a_113_554t3 162.405
Rw42 q q__a_113_554n2 124.484
Rw43 r1 r1__a_284_757t0 60.0005
Rw44 r2 r2__a_212_757t0 60.0005
Rw45 nq__a_148_669n2 nq__a_148_669t0 1047.01
Rw46 nq__a_148_669n2 nq__a_148_669t1 889.17
Rw47 nq__a_148_669n2 nq__a_148_669t2 459.89
Rw48 nq__a_148_669n1 nq__a_148_669n2 539.765
Rw49 nq__a_148_669n1 nq__a_148_669t4 142.141
Rw50 nq__a_148_669t3 nq__a_148_669t4 378.534
Rw51 nq nq__a_148_669n1 127.68
Rw52 nq__a_148_669t1 nq__a_148_669t2 92.6531
Cw0 BL__label4xt0 LW__label7xt0 1.1006e-16
Cw1 BL__label4xt0 NBL__label5xt0 3.29e-18
Cw2 BL__label4xt0 RBL__label6xt0 2.11e-18
Cw3 BL__label4xt0 RWL__label1xn0 2.2105e-17
Cw4 BL__label4xt0 RWL__label1xt0 1.10525e-17
Cw5 BL__label4xt0 RWL__label1xt1 1.10525e-17
Cw6 BL__label4xt0 RW__label8xt0 1.21e-18
Cw7 BL__label4xt0 VDD__label2xn1 1.98475e-17
Cw8 BL__label4xt0 VDD__label2xt0 1.98475e-17
Cw9 BL__label4xt0 VDD__label2xt1 1.98475e-17
Cw10 BL__label4xt0 VDD__label2xt2 1.98475e-17
Cw11 BL__label4xt0 VSS 3.6996e-16
Cw12 BL__label4xt0 WL__label0xn0 4.98675e-17
Cw13 BL__label4xt0 WL__label0xt0 1.66225e-17
Cw14 BL__label4xt0 f1__a_369_292t0 1.33e-18
Cw15 BL__label4xt0 nq__a_148_669n1 5.7825e-18
Cw16 BL__label4xt0 nq__a_148_669n2 5.7825e-18
Cw17 BL__label4xt0 nq__a_148_669t0 5.7825e-18
Cw18 BL__label4xt0 nq__a_148_669t3 5.7825e-18
Cw19 BL__label4xt0 q__a_113_554n1 2.1025e-17
Cw20 BL__label4xt0 q__a_113_554n2 1.05125e-17
Cw21 BL__label4xt0 q__a_113_554t3 1.05125e-17
Cw22 LW__label7xt0 NBL__label5xt0 1.21e-18
Cw23 LW__label7xt0 RBL__label6xt0 5.295e-17
Cw24 LW__label7xt0 RWL__label1xn0 2.186e-17
Cw25 LW__label7xt0 RWL__label1xt0 1.093e-17
Cw26 LW__label7xt0 RWL__label1xt1 1.093e-17
Cw27 LW__label7xt0 RW__label8xt0 4.343e-16
Cw28 LW__label7xt0 VDD__label2xn1 2.93975e-17
Cw29 LW__label7xt0 VDD__label2xt0 2.93975e-17
Cw30 LW__label7xt0 VDD__label2xt1 2.93975e-17
Cw31 LW__label7xt0 VDD__label2xt2 2.93975e-17
Cw32 LW__label7xt0 VSS 4.7129e-16
Cw33 LW__label7xt0 WL__label0xn0 7.69725e-17
Cw34 LW__label7xt0 WL__label0xt0 2.56575e-17
Cw35 LW__label7xt0 nq__a_148_669n1 1.02025e-17
Cw36 LW__label7xt0 nq__a_148_669n2 1.02025e-17
Cw37 LW__label7xt0 nq__a_148_669t0 1.02025e-17
Cw38 LW__label7xt0 nq__a_148_669t3 1.02025e-17
Cw39 LW__label7xt0 q__a_113_554n1 2.2835e-17
Cw40 LW__label7xt0 q__a_113_554n2 1.14175e-17
Cw41 LW__label7xt0 q__a_113_554t3 1.14175e-17
Cw42 NBL__label5xt0 RBL__label6xt0 1.9614e-16
Cw43 NBL__label5xt0 RWL__label1xn0 2.0815e-17
Cw44 NBL__label5xt0 RWL__label1xt0 1.04075e-17
Cw45 NBL__label5xt0 RWL__label1xt1 1.04075e-17
Cw46 NBL__label5xt0 RW__label8xt0 5.77e-18
Cw47 NBL__label5xt0 VDD__label2xn1 1.90625e-17
Cw48 NBL__label5xt0 VDD__label2xt0 1.90625e-17
Cw49 NBL__label5xt0 VDD__label2xt1 1.90625e-17
Cw50 NBL__label5xt0 VDD__label2xt2 1.90625e-17
Cw51 NBL__label5xt0 VSS 6.6969e-16
Cw52 NBL__label5xt0 WL__label0xn0 4.9515e-17
Cw53 NBL__label5xt0 WL__label0xt0 1.6505e-17
Cw54 NBL__label5xt0 nq__a_148_669n1 1.08925e-17
Cw55 NBL__label5xt0 nq__a_148_669n2 1.08925e-17
Cw56 NBL__label5xt0 nq__a_148_669t0 1.08925e-17
Cw57 NBL__label5xt0 nq__a_148_669t3 1.08925e-17
Cw58 NBL__label5xt0 q__a_113_554n1 6.83e-18
Cw59 NBL__label5xt0 q__a_113_554n2 3.415e-18
Cw60 NBL__label5xt0 q__a_113_554t3 3.415e-18
Cw61 RBL__label6xt0 RWL__label1xn0 1.74145e-16
Cw62 RBL__label6xt0 RWL__label1xt0 8.70725e-17
Cw63 RBL__label6xt0 RWL__label1xt1 8.70725e-17
Cw64 RBL__label6xt0 RW__label8xt0 2.5938e-16
Cw65 RBL__label6xt0 VDD__label2xn1 5.4755e-17
Cw66 RBL__label6xt0 VDD__label2xt0 5.4755e-17
Cw67 RBL__label6xt0 VDD__label2xt1 5.4755e-17
Cw68 RBL__label6xt0 VDD__label2xt2 5.4755e-17
Cw69 RBL__label6xt0 VSS 2.3616e-16
Cw70 RBL__label6xt0 WL__label0xn0 4.0005e-17
Cw71 RBL__label6xt0 WL__label0xt0 1.3335e-17
Cw72 RBL__label6xt0 nq__a_148_669n1 2.36825e-17
Cw73 RBL__label6xt0 nq__a_148_669n2 2.36825e-17
Cw74 RBL__label6xt0 nq__a_148_669t0 2.36825e-17
Cw75 RBL__label6xt0 nq__a_148_669t3 2.36825e-17
Cw76 RBL__label6xt0 q__a_113_554n1 1.237e-17
Cw77 RBL__label6xt0 q__a_113_554n2 6.185e-18
Cw78 RBL__label6xt0 q__a_113_554t3 6.185e-18
Cw79 RBL__label6xt0 r1__a_284_757t0 3.13e-18
Cw80 RBL__label6xt0 r2__a_212_757t0 2.46e-18
Cw81 RWL__label1xn0 RW__label8xt0 1.969e-17
Cw82 RWL__label1xn0 VDD__label2xn1 4.3725e-17
Cw83 RWL__label1xn0 VDD__label2xt0 4.3725e-17
Cw84 RWL__label1xn0 VSS 5.757e-16
Cw85 RWL__label1xn0 nq__a_148_669n1 1.66475e-17
Cw86 RWL__label1xn0 nq__a_148_669n2 1.66475e-17
Cw87 RWL__label1xn0 q__a_113_554n1 7.5e-19
Cw88 RWL__label1xn0 r1__a_284_757t0 1.905e-18
Cw89 RWL__label1xn0 r2__a_212_757t0 7.6e-19
Cw90 RWL__label1xt0 RW__label8xt0 9.845e-18
Cw91 RWL__label1xt0 VDD__label2xt1 4.3725e-17
Cw92 RWL__label1xt0 VSS 2.8785e-16
Cw93 RWL__label1xt0 nq__a_148_669t0 1.66475e-17
Cw94 RWL__label1xt0 q__a_113_554n2 3.75e-19
Cw95 RWL__label1xt0 r1__a_284_757t0 9.525e-19
Cw96 RWL__label1xt0 r2__a_212_757t0 3.8e-19
Cw97 RWL__label1xt1 RW__label8xt0 9.845e-18
Cw98 RWL__label1xt1 VDD__label2xt2 4.3725e-17
Cw99 RWL__label1xt1 VSS 2.8785e-16
Cw100 RWL__label1xt1 nq__a_148_669t3 1.66475e-17
Cw101 RWL__label1xt1 q__a_113_554t3 3.75e-19
Cw102 RWL__label1xt1 r1__a_284_757t0 9.525e-19
Cw103 RWL__label1xt1 r2__a_212_757t0 3.8e-19
Cw104 RW__label8xt0 VDD__label2xn1 2.70225e-17
Cw105 RW__label8xt0 VDD__label2xt0 2.70225e-17
Cw106 RW__label8xt0 VDD__label2xt1 2.70225e-17
Cw107 RW__label8xt0 VDD__label2xt2 2.70225e-17
Cw108 RW__label8xt0 VSS 4.534e-16
Cw109 RW__label8xt0 WL__label0xn0 7.43925e-17
Cw110 RW__label8xt0 WL__label0xt0 2.47975e-17
Cw111 RW__label8xt0 nq__a_148_669n1 3.515e-18
Cw112 RW__label8xt0 nq__a_148_669n2 3.515e-18
Cw113 RW__label8xt0 nq__a_148_669t0 3.515e-18
Cw114 RW__label8xt0 nq__a_148_669t3 3.515e-18
Cw115 RW__label8xt0 q__a_113_554n1 3.2395e-17
Cw116 RW__label8xt0 q__a_113_554n2 1.61975e-17
Cw117 RW__label8xt0 q__a_113_554t3 1.61975e-17
Cw118 VDD__label2xn1 VSS 4.83005e-16
Cw119 VDD__label2xn1 WL__label0xn0 4.3285e-17
Cw120 VDD__label2xn1 f1__a_369_292t0 2.5e-19
Cw121 VDD__label2xn1 f2__a_847_292t0 2.5e-19
Cw122 VDD__label2xn1 nq__a_148_669n1 9.5795e-17
Cw123 VDD__label2xn1 q__a_113_554n1 9.7955e-17
Cw124 VDD__label2xn1 r1__a_284_757t0 3e-19
Cw125 VDD__label2xn1 r2__a_212_757t0 3e-19
Cw126 VDD__label2xt0 VSS 4.83005e-16
Cw127 VDD__label2xt0 WL__label0xn0 4.3285e-17
Cw128 VDD__label2xt0 f1__a_369_292t0 2.5e-19
Cw129 VDD__label2xt0 f2__a_847_292t0 2.5e-19
Cw130 VDD__label2xt0 nq__a_148_669n2 9.5795e-17
Cw131 VDD__label2xt0 q__a_113_554n1 9.7955e-17
Cw132 VDD__label2xt0 r1__a_284_757t0 3e-19
Cw133 VDD__label2xt0 r2__a_212_757t0 3e-19
Cw134 VDD__label2xt1 VSS 4.83005e-16
Cw135 VDD__label2xt1 WL__label0xn0 4.3285e-17
Cw136 VDD__label2xt1 f1__a_369_292t0 2.5e-19
Cw137 VDD__label2xt1 f2__a_847_292t0 2.5e-19
Cw138 VDD__label2xt1 nq__a_148_669t0 9.5795e-17
Cw139 VDD__label2xt1 q__a_113_554n2 9.7955e-17
Cw140 VDD__label2xt1 r1__a_284_757t0 3e-19
Cw141 VDD__label2xt1 r2__a_212_757t0 3e-19
Cw142 VDD__label2xt2 VSS 4.83005e-16
Cw143 VDD__label2xt2 WL__label0xt0 4.3285e-17
Cw144 VDD__label2xt2 f1__a_369_292t0 2.5e-19
Cw145 VDD__label2xt2 f2__a_847_292t0 2.5e-19
Cw146 VDD__label2xt2 nq__a_148_669t3 9.5795e-17
Cw147 VDD__label2xt2 q__a_113_554t3 9.7955e-17
Cw148 VDD__label2xt2 r1__a_284_757t0 3e-19
Cw149 VDD__label2xt2 r2__a_212_757t0 3e-19
Cw150 VSS WL__label0xn0 1.06472e-15
Cw151 VSS WL__label0xt0 3.54908e-16
Cw152 VSS nq__a_148_669n1 1.36103e-16
Cw153 VSS nq__a_148_669n2 1.36103e-16
Cw154 VSS nq__a_148_669t0 1.36103e-16
Cw155 VSS nq__a_148_669t3 1.36103e-16
Cw156 VSS q__a_113_554n1 1.7898e-16
Cw157 VSS q__a_113_554n2 8.949e-17
Cw158 VSS q__a_113_554t3 8.949e-17
Cw159 VSS r1__a_284_757t0 1.59e-18
Cw160 VSS r2__a_212_757t0 2.19e-18
Cw161 WL__label0xn0 f1__a_369_292t0 8.55e-19
Cw162 WL__label0xn0 f2__a_847_292t0 8.55e-19
Cw163 WL__label0xn0 nq__a_148_669n1 8.6025e-18
Cw164 WL__label0xn0 nq__a_148_669n2 8.6025e-18
Cw165 WL__label0xn0 nq__a_148_669t0 8.6025e-18
Cw166 WL__label0xn0 q__a_113_554n1 1.946e-17
Cw167 WL__label0xn0 q__a_113_554n2 9.73e-18
Cw168 WL__label0xt0 f1__a_369_292t0 2.85e-19
Cw169 WL__label0xt0 f2__a_847_292t0 2.85e-19
Cw170 WL__label0xt0 nq__a_148_669t3 8.6025e-18
Cw171 WL__label0xt0 q__a_113_554t3 9.73e-18
Cw172 f1__a_369_292t0 q__a_113_554n1 1.335e-18
Cw173 f1__a_369_292t0 q__a_113_554n2 6.675e-19
Cw174 f1__a_369_292t0 q__a_113_554t3 6.675e-19
Cw175 f2__a_847_292t0 q__a_113_554n1 9.2e-19
Cw176 f2__a_847_292t0 q__a_113_554n2 4.6e-19
Cw177 f2__a_847_292t0 q__a_113_554t3 4.6e-19
Cw178 nq__a_148_669n1 q__a_113_554n1 5.33075e-17
Cw179 nq__a_148_669n1 r1__a_284_757t0 5.725e-19
Cw180 nq__a_148_669n1 r2__a_212_757t0 5.725e-19
Cw181 nq__a_148_669n2 q__a_113_554n1 5.33075e-17
Cw182 nq__a_148_669n2 r1__a_284_757t0 5.725e-19
Cw183 nq__a_148_669n2 r2__a_212_757t0 5.725e-19
Cw184 nq__a_148_669t0 q__a_113_554n2 5.33075e-17
Cw185 nq__a_148_669t0 r1__a_284_757t0 5.725e-19
Cw186 nq__a_148_669t0 r2__a_212_757t0 5.725e-19
Cw187 nq__a_148_669t3 q__a_113_554t3 5.33075e-17
Cw188 nq__a_148_669t3 r1__a_284_757t0 5.725e-19
Cw189 nq__a_148_669t3 r2__a_212_757t0 5.725e-19
.ends sram11t_unit
