* rq_vmon control-window monitor

.subckt rq_vmon VDD VSS VCTRL EN VLO VHI

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* self bias, for the amplifier, the low comparator and the start-up push
* 2.2 uA at tt (operating point, schematic): the budget of 40 uA leaves about 2 uA a tail.
* It runs from EN alone, so the amplifier works before the reference does.
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB PB EN RBB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB RBB VSS VSS sky130_fd_pr__res_high_po w=1 l=900
XPOF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference current, VBE/R1 + VT ln(8)/R0
* The window's edges are 0.5 V above VSS and 0.45 V below VDD whatever the supply, so both
* thresholds are this current times a resistor of the same kind: the sum of a falling VBE and a
* rising VT term, with R1 about eleven times R0 for a flat sum over temperature. VLO asserts at
* 0.499 to 0.510 V and VHI at 0.452 to 0.459 V below VDD, each with 14.8 to 16.5 mV of
* hysteresis; every flag is right 0.31 to 0.46 us after EN, and the cell draws 26 to 37 uA
* (vmon bench at tt, ss and ff, schematic).
XMP1 VA PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* eight separate devices: the kit's pnp takes mult for its mismatch only, not its area
XQ2A VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS QE sky130_fd_pr__pnp_05v5_W3p40L3p40
XR0 VB QE VSS sky130_fd_pr__res_high_po w=1 l=96.4
XR1A VA VSS VSS sky130_fd_pr__res_high_po w=1 l=1107
XR1B VB VSS VSS sky130_fd_pr__res_high_po w=1 l=1107
* With no current in the pnps the two sides look alike and the amplifier can rest anywhere;
* 76 nA more into VA (operating point at tt, schematic) tips it toward the working point and
* shifts VLO by a few mV.
XPX VA PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier, VA against VB: low-Vt pmos pair, for VBE up to 0.8 V when cold, into a second
* stage whose pmos diode sets PG, so the pair's drains stay near an nfet's Vgs whatever VDD is
* A wide pair, in weak inversion, for the loop's speed. The mirror and XA5 run at about equal
* current density, so AD sits near O1 and the offset stays within 1.1 mV at the nine process,
* temperature and supply corners tried. With XA5 at l = 12, O1 sat 0.1 V above AD and close to
* the pair's sources when VBE is low: at ff, 125 C and 1.71 V an offset of 8 mV moved VLO 25 mV
* low (operating points, schematic).
XAT AT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1 O1 VB AT VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA2 AD VA AT VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XA3 AD AD AS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=3 ad=0.36 as=0.36 pd=3.08 ps=3.08
XA4 O1 AD AS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=3 ad=0.36 as=0.36 pd=3.08 ps=3.08
* mirror opened while EN is low
XAS AS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5 PG O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA6 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole
* 0.7 pF: a 20 nA step into O1 overshoots by 10 % at ff and -40 C, and 17 % with 0.5 pF
* (step runs, schematic); the loop then settles well inside the start's microsecond.
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
XAOF O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: SU high while no reference current flows pushes O1 up
* Pulling PG down instead left O1 at zero, so the reference fell back as soon as the pull let
* go and took 3 to 5 us to climb on the amplifier's own imbalance. One and a half bias units
* charge CO1 to its working point in about 0.15 us; SU falls once NG carries about a sixth of
* the reference, and the amplifier settles the overshoot that PG's fall leaves within about
* 0.2 us more (start run at tt, schematic).
XMSL SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP SP PB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSO SP SU O1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
XMDP PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low threshold: 0.5 V to assert VLO, 0.515 V to release it
* The ladders are 1.0 and 1.3 % shorter than before the amplifier lost its offset, which had
* lowered the reference by about as much (vmon bench at tt, ss and ff, schematic).
XMP3 TL2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL2 TL2 TL1 VSS sky130_fd_pr__res_high_po w=1 l=11.6
XRL1 TL1 VSS VSS sky130_fd_pr__res_high_po w=1 l=422.0

* high threshold: VDD - 0.45 V to assert VHI, VDD - 0.465 V to release it
XMP4 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 TH2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH1 VDD TH1 VSS sky130_fd_pr__res_high_po w=1 l=373.6
XRH2 TH1 TH2 VSS sky130_fd_pr__res_high_po w=1 l=11.35

* threshold selectors, moved by each flag
XLB VLO VSS VSS VDD VDD VLOB sky130_fd_sc_hd__inv_1
XHB VHI VSS VSS VDD VDD VHIB sky130_fd_sc_hd__inv_1
XSL1N TL1 VLOB VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL1P TL1 VLO VTL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL2N TL2 VLO VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL2P TL2 VLOB VTL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH1N TH1 VHIB VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH1P TH1 VHI VTH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH2N TH2 VHI VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH2P TH2 VHIB VTH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The selectors' gate charge kicks the selected threshold as a flag switches, which once
* turned the flag back; 0.1 pF on each threshold absorbs it.
XCTL VTL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCTH VTH VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* high comparator, nmos pair: CH falls when VCTRL rises past VTH
* The tail copies about half the reference from NG, so it needs no bias branch of its own.
* Short loads: with 1.9 uA in the tail, l = 1 loads gave CH a time constant that added 16 mV
* to the hysteresis read on a 0.12 V/us ramp, as the model bench reads it, at ss (hand run of
* that ramp, schematic).
XHT HT NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1 CH VCTRL HT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 HD VTH HT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 HD HD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH4 CH HD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage, CH2 rises past VTH
* The pmos copies the load diode and its sink is one of the tail's two units, so the stage
* flips where the first stage balances: the gate's threshold adds no offset.
XH5 CH2 CH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH6 CH2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, pmos pair: CL rises when VCTRL falls past VTL, short loads as above
XLT LT PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1 CL VCTRL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 LD VTL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL4 CL LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second stage, CL2 falls past VTL, with the same balance
XL5 CL2 CL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL6 CL2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, low while EN is low
XOH1 CH2 EN VSS VSS VDD VDD CHN sky130_fd_sc_hd__nand2_1
XOH2 CHN VSS VSS VDD VDD VHI sky130_fd_sc_hd__inv_1
XOL CL2 ENB VSS VSS VDD VDD VLO sky130_fd_sc_hd__nor2_1

* wire load estimates
CW1 VCTRL VSS 5f
CW2 EN VSS 3f
CW3 ENB VSS 3f
CW4 VTH VSS 3f
CW5 VTL VSS 3f
CW6 PB VSS 4f
CW7 RBB VSS 2f
CW9 HT VSS 2f
CW10 HD VSS 2f
CW11 CH VSS 3f
CW12 LT VSS 2f
CW13 LD VSS 2f
CW14 CL VSS 3f
CW15 CHN VSS 2f
CW16 VLO VSS 5f
CW17 VHI VSS 5f
CW18 VA VSS 5f
CW19 VB VSS 5f
CW20 QE VSS 3f
CW21 PG VSS 8f
CW22 AT VSS 2f
CW35 O1 VSS 2f
CW23 AD VSS 2f
CW24 SU VSS 2f
CW25 TL1 VSS 3f
CW26 TL2 VSS 3f
CW27 TH1 VSS 3f
CW28 TH2 VSS 3f
CW29 NG VSS 5f
CW30 VLOB VSS 2f
CW31 VHIB VSS 2f
CW32 CH2 VSS 3f
CW33 CL2 VSS 3f
CW34 AS VSS 1f
CW36 SP VSS 3f
.ends rq_vmon
