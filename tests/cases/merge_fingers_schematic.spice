* pair, its schematic
.subckt pair VDD VSS A B G
XM1 S G A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3
XM2 A G S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=2 m=2
.ends pair
