* rq_amp tank amplitude detector and clocked comparator

.subckt rq_amp VDD VSS IP IN QP QN CK EN AMPHI VB_BUF VAMP NB_CML

* enable: ENB for the latch's clear
XEIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68

* tank couplings: 18 fF into about 4 fF at the gate (k near 0.8), 3.3 fF on each tank node
XCIP IP GIP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCIN IN GIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCQP QP GQP sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCQN QN GQN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* gate bias from VB_BUF: 60 kOhm, corner 0.14 GHz with 20 fF; 1.1 fF of poly on the gate
XRIP GIP VB_BUF VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRIN GIN VB_BUF VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRQP GQP VB_BUF VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRQN GQN VB_BUF VSS sky130_fd_pr__res_high_po w=0.35 l=60

* peak followers into one held node: l=0.3 halves the Vth spread of l=0.15 for 2.5 fF of gate
XFIP VDD GIP DET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFIN VDD GIN DET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFQP VDD GQP DET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFQN VDD GQN DET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold: 0.29 pF, droop 10 mV/ns at the bleed, a few mV of kickback from the comparator
XCHD DET VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* replica: the same four followers at VAMP, the same hold and bleed
XRR GR VAMP VSS sky130_fd_pr__res_high_po w=0.35 l=60
* filter VAMP as the couplings load the detector's gates
XCR GR VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XFR1 VDD GR REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR2 VDD GR REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR3 VDD GR REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR4 VDD GR REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHR REF VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bleeds: 1/1 against NB_CML's 4/0.5 at 25 uA, about 3 uA each, switched in the drain by EN
XBSD DET EN BDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XBMD BDD NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSR REF EN BDR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XBMR BDR NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock: CKB = NAND(CK, EN), so with EN low the comparator rests in reset
XKP1 CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2 CKB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN1 CKB CK KX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2 KX EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM with PMOS inputs: DET and REF sit 0.6 to 1 V, below an NMOS pair's reach at ss
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 1 um2 a side keeps the offset near 5 mV for 6 fF of kickback capacitance
XM1 P1 DET TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 P2 REF TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration: DHI rises when DET is above REF
XM3 DLO DHI P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 DHI DLO P2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 DLO DHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 DHI DLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset to VSS while CK is low
XMR1 P1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XMR2 P2 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XMR3 DLO CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XMR4 DHI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68

* NOR latch holds the decision through reset: Q = NOR(DLO, QB, ENB), QB = NOR(DHI, Q)
XLA1 LA1 DLO VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLA2 LA2 QB LA1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLA3 Q ENB LA2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLA4 Q DLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XLA5 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XLA6 Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
* the other side: DHI sees a NOR input as DLO does
XLB1 LB1 DHI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB2 QB Q LB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB3 QB DHI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68
XLB4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.68 ps=1.68

* output: AMPHI = not QB, low with EN low, drives rq_ctrl's input and its wire
XOP AMPHI QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON AMPHI QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
CW1 GIP VSS 1f
CW2 GIN VSS 1f
CW3 GQP VSS 1f
CW4 GQN VSS 1f
CW5 GR VSS 1f
CW6 DET VSS 5f
CW7 REF VSS 5f
CW8 BDD VSS 1f
CW9 BDR VSS 1f
CW10 CKB VSS 4f
CW11 KX VSS 1f
CW12 TAIL VSS 2f
CW13 P1 VSS 1f
CW14 P2 VSS 1f
CW15 DLO VSS 2f
CW16 DHI VSS 2f
CW17 LA1 VSS 1f
CW18 LA2 VSS 1f
CW19 LB1 VSS 1f
CW20 Q VSS 2f
CW21 QB VSS 2f
CW22 ENB VSS 2f
CW23 AMPHI VSS 3f
.ends rq_amp
