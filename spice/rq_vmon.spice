* rq_vmon control-window monitor

.subckt rq_vmon VDD VSS VCTRL EN VLO VHI

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* thresholds: 0.75 VDD and 0.278 VDD, 0.5 V and VDD - 0.45 V at 1.8 V
XR1 VDD VTH VSS sky130_fd_pr__res_high_po w=1 l=172
XR2 VTH VTL VSS sky130_fd_pr__res_high_po w=1 l=326
XR3 VTL RBOT VSS sky130_fd_pr__res_high_po w=1 l=191
XSR RBOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self bias, about 6 uA
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB PB EN RBB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB RBB VSS VSS sky130_fd_pr__res_high_po w=1 l=380
XPOF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high comparator, nmos pair: CH falls when VCTRL rises past VTH
XHT HT NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1 CH VCTRL HT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 HD VTH HT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 HD HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4 CH HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, pmos pair: CL rises when VCTRL falls past VTL
XLT LT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1 CL VCTRL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 LD VTL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 CL LD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, low while EN is low
XOH CH ENB VSS VSS VDD VDD VHI sky130_fd_sc_hd__nor2_1
XOL1 CL EN VSS VSS VDD VDD CLN sky130_fd_sc_hd__nand2_1
XOL2 CLN VSS VSS VDD VDD VLO sky130_fd_sc_hd__inv_1

* wire load estimates
CW1 VCTRL VSS 5f
CW2 EN VSS 3f
CW3 ENB VSS 3f
CW4 VTH VSS 5f
CW5 VTL VSS 5f
CW6 RBOT VSS 2f
CW7 PB VSS 4f
CW8 RBB VSS 2f
CW9 NB VSS 3f
CW10 HT VSS 2f
CW11 HD VSS 2f
CW12 CH VSS 3f
CW13 LT VSS 2f
CW14 LD VSS 2f
CW15 CL VSS 3f
CW16 CLN VSS 2f
CW17 VLO VSS 5f
CW18 VHI VSS 5f
.ends rq_vmon
