* rq_bias bias generator
*
* NB_TAIL NB_CML NB_CP  gate of a diode nfet_01v8 w=4 l=0.5 at 25 uA (tt, 27 C), constant gm;
*                       a block takes N x 25 uA with N x (w=4 l=0.5) nfet_01v8, source at VSS
* VMID    0.528 VDD from res_high_po (0.95 V at 1.8 V), Thevenin 4.7 kOhm
* VB_VAR  VMID + Vgs of an nfet_01v8 w=32 l=0.5 at 25 uA with its bulk at VSS (near its
*         threshold, body effect included): 1.76 V at tt 1.8 V 27 C; the replica's source
*         stays within 15 mV of VMID over the corners; a gate bias to feed through resistors,
*         its own drive is weak: a 10 uA load pulls it 30 mV low
* VB_BUF VB_DIV  0.556 VDD from res_high_po (1.0 V at 1.8 V), Thevenin 17.8 kOhm
* VPTAT   25 uA into 24 kOhm res_high_po: 0.61 V at tt 27 C, 0.75 V at the ss corner (125 C),
*         0.52 V at the ff corner (-40 C), Thevenin 24 kOhm
* EN low: every current off, every output near VSS. Supply current 0.35 mA at tt (0.32 ss,
* 0.39 ff); settles within 0.3 us of a supply or EN step.

.subckt rq_bias VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier core, K = 4
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rs sets 25 uA: I = 2 (1 - 1/sqrt(K))^2 / (beta Rs^2)
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=8.2
* long wide pmos mirror: low Vdsat, little supply pull
XMP1 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up: SU high while NG is low pulls PG down
XMSL SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSK PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown switches
XMDP PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 25 uA gate references
XPT NB_TAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNT NB_TAIL NB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC NB_CML PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC NB_CML NB_CML VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP NB_CP PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNP NB_CP NB_CP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* smooth the references
XCT NB_TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC NB_CML VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCP NB_CP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ptat output
XPV VPTAT PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRV VPTAT VSS VSS sky130_fd_pr__res_high_po w=1 l=72.7

* divider header
XMH DH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* window centre
XRMT DH VMID VSS sky130_fd_pr__res_high_po w=1 l=26.13
XRMB VMID VSS VSS sky130_fd_pr__res_high_po w=1 l=29.8
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ac-coupled pair gate biases
XRBT DH VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=95.8
XRBB VB_BUF VSS VSS sky130_fd_pr__res_high_po w=1 l=121.9
XCB VB_BUF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRDT DH VB_DIV VSS sky130_fd_pr__res_high_po w=1 l=95.8
XRDB VB_DIV VSS VSS sky130_fd_pr__res_high_po w=1 l=121.9
XCD VB_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* varactor replica: source forced to VMID
* VB_VAR sits within 0.1 V of VDD, above any current source's reach, so an amplifier drives it
* through a pmos that may run in triode.
XMR VDD VB_VAR RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS RS NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier, RS against VMID, output VB_VAR
* VB_VAR sits 20 to 60 mV below VDD, above any current source's reach. The mirror's output
* side runs in triode there, so it is twice as wide as the diode side to keep RS within 15 mV of VMID.
XMAT TA NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 VB_VAR RS TA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 D2 VMID TA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA4 VB_VAR D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* dominant pole
XCV VB_VAR VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* output clamps when off
XMOV VB_VAR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOT NB_TAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOC NB_CML ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOP NB_CP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load estimates
CW1 NG VSS 8f
CW2 PG VSS 15f
CW3 NS VSS 3f
CW4 SU VSS 2f
CW5 ENB VSS 3f
CW6 EN VSS 2f
CW7 NB_TAIL VSS 20f
CW8 NB_CML VSS 20f
CW9 NB_CP VSS 20f
CW10 VPTAT VSS 10f
CW11 DH VSS 5f
CW12 VMID VSS 20f
CW13 VB_BUF VSS 20f
CW14 VB_DIV VSS 20f
CW15 VB_VAR VSS 15f
CW16 RS VSS 3f
CW17 TA VSS 2f
CW18 D2 VSS 2f
.ends rq_bias
