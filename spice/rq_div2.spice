* rq_div2 CML divide-by-2

.subckt rq_div2 VDD VSS INP INN OUT VB_DIV NB_CML

* couple the tank in
* The tank sits at VDD, so the clock pair is AC-coupled. 98 fF against about 15 fF of gate and
* wiring keeps 0.87 of the tank swing on the clock gates and loads each tank node with 17 fF.
XCCP INP CKP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN INN CKN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* bias the clock gates, corner near 150 MHz
XRBP CKP VB_DIV VSS sky130_fd_pr__res_high_po w=1 l=30
XRBN CKN VB_DIV VSS sky130_fd_pr__res_high_po w=1 l=30

* master latch, tracks while CKP high
* The hold pairs are wider than the track pairs. With the kit's low resistors at slow and hot,
* equal pairs left too little regeneration and the latches only followed the clock.
XMT1 S1 NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK1 T1 CKP S1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK2 H1 CKN S1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD1 MN QN T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 MP QP T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 MN MP H1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH2 MP MN H1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2.3 kOhm loads, 0.52 V swing at 225 uA
XRL1 VDD MP VSS sky130_fd_pr__res_high_po w=1 l=6
XRL2 VDD MN VSS sky130_fd_pr__res_high_po w=1 l=6

* slave latch, tracks while CKN high
XMT2 S2 NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 T2 CKN S2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMK4 H2 CKP S2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3 QN MP T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 QP MN T2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 QN QP H2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH4 QP QN H2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRL3 VDD QP VSS sky130_fd_pr__res_high_po w=1 l=6
XRL4 VDD QN VSS sky130_fd_pr__res_high_po w=1 l=6

* couple the slave into the converter
* The latch output sits near VDD - 0.25 V, too high for a pair of its own, so it is AC-coupled
* again and biased like the clock pair.
XCOP QP AP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCON QN AN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XRAP AP VB_DIV VSS sky130_fd_pr__res_high_po w=0.35 l=40
XRAN AN VB_DIV VSS sky130_fd_pr__res_high_po w=0.35 l=40

* steer 300 uA into a mirror load
* A fully switched pair swings its output over most of the supply at every corner, which a
* self-biased inverter cannot do at slow and cold.
XMCT SC NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP BP AP SC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN BN AN SC VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLN BN BN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLP BP BN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* restore full swing
XIP1 CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 CP BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the TSPC chain
XIP2 OUT CP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2 OUT CP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
CW1 CKP VSS 6f
CW2 CKN VSS 6f
CW3 S1 VSS 3f
CW4 S2 VSS 3f
CW5 T1 VSS 2f
CW6 T2 VSS 2f
CW7 H1 VSS 2f
CW8 H2 VSS 2f
CW9 MP VSS 4f
CW10 MN VSS 4f
CW11 QP VSS 4f
CW12 QN VSS 4f
CW13 AP VSS 2f
CW14 AN VSS 2f
CW15 BP VSS 2f
CW16 BN VSS 2f
CW17 CP VSS 2f
CW18 SC VSS 3f
CW19 OUT VSS 3f
CW20 INP VSS 4f
CW21 INN VSS 4f
CW22 NB_CML VSS 4f
CW23 VB_DIV VSS 3f
.ends rq_div2
