* rq_buf CML-to-CMOS clock buffer

.subckt rq_buf VDD VSS INP INN OUT VB_BUF NB_CML

* input coupling: 98 fF, the same MIM as on every other tank-side input
XCIP INP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCIN INN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRGP GP VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=60
XRGN GN VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=60

* input pair: 0.5 mA, switched fully by 0.3 V differential at the gates
XM1 D1 GP ST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 D2 GN ST VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 20 x 25 uA from NB_CML
XMT ST NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=20 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads: 1.6 kOhm for 0.8 V differential, pole near 5 GHz
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po w=2 l=9.3
XRL2 VDD D2 VSS sky130_fd_pr__res_high_po w=2 l=9.3

* coupling into the self-biased inverter, from the drain that falls as INP rises
XCO D1 X1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* balance the other drain's load
XCB D2 XB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRB XB VSS VSS sky130_fd_pr__res_high_po w=1 l=100

* first inverter, held at its own threshold through the feedback resistor
* The second inverter has the same ratio and length, so it sits at the same threshold; a
* longer first inverter would leave the chain stuck at the slow corner.
XRF X1 X2 VSS sky130_fd_pr__res_high_po w=1 l=100
XN1 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverter restores full swing
XN2 X3 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 X3 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output inverter into the 20 fF sampler
XN3 OUT X3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP3 OUT X3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire load estimates
CW1 GP VSS 2f
CW2 GN VSS 2f
CW3 ST VSS 3f
CW4 D1 VSS 3f
CW5 D2 VSS 3f
CW6 X1 VSS 2f
CW7 X2 VSS 2f
CW8 X3 VSS 2f
CW9 XB VSS 1f
CW10 OUT VSS 5f
CW11 INP VSS 3f
CW12 INN VSS 3f
.ends rq_buf
