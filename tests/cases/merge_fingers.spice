* pair, extracted by Magic
.subckt pair VDD VSS A B G
X0 A G s VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 s G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0.25 ps=2.5 w=2 l=0.15
X2 A G s VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X3 A G s VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=3 l=0.15
X4 VDD B VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5k pd=0 as=0 ps=0 w=1 l=0.5
X5 VDD B VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.5
X6 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 A g2 VSS sky130_fd_pr__res_high_po w=1 l=20
X8 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X9 B A sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 A B 1.5e-15
Cw1 A VSS 2.25e-15
Cw2 s VSS 4e-16
Cw3 B VSS 3.5f
.ends pair
