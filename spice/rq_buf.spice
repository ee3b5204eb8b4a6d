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

* couple both drains into the converter
* The drains sit near VDD - 0.4 V, too high for a pair of their own, so they are AC-coupled and
* biased like the input pair. The input pair's offset stops at these capacitors.
XCOP D1 AP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCON D2 AN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRAP AP VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=100
XRAN AN VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=100

* steer 350 uA into a mirror load
* A fully switched pair swings BP over most of the supply at every corner; the self-biased
* inverter it replaces kept 0.3 V at 3 GHz at slow and cold and did not toggle. The mirror's
* mismatch moves the output edges most (0.45 deg/mV at slow and cold), so it runs at 350 uA
* rather than the divider's 300 uA.
XMCT SC NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=14 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP BP AP SC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN BN AN SC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN BN BN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLP BP BN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* restore full swing
XN2 CP BP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 CP BP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output inverter into the 20 fF sampler
XN3 OUT CP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP3 OUT CP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire load estimates
CW1 GP VSS 2f
CW2 GN VSS 2f
CW3 ST VSS 3f
CW4 D1 VSS 3f
CW5 D2 VSS 3f
CW6 AP VSS 2f
CW7 AN VSS 2f
CW8 SC VSS 3f
CW9 BP VSS 2f
CW10 BN VSS 2f
CW11 CP VSS 2f
CW12 OUT VSS 5f
CW13 INP VSS 3f
CW14 INN VSS 3f
CW15 NB_CML VSS 4f
CW16 VB_BUF VSS 3f
.ends rq_buf
