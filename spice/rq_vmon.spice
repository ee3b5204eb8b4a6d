* rq_vmon control-window monitor

.subckt rq_vmon VDD VSS VCTRL EN VLO VHI

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* self bias, about 6 uA, for the amplifier and comparator tails
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB PB EN RBB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB RBB VSS VSS sky130_fd_pr__res_high_po w=1 l=380
XPOF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPN NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference current, VBE/R1 + VT ln(8)/R0
* The window's edges are 0.5 V above VSS and 0.45 V below VDD whatever the supply, so both
* thresholds are this current times a resistor of the same kind: the sum of a falling VBE and a
* rising VT term, with R1 about eleven times R0 for a flat sum over temperature. VLO asserts at
* 0.501 to 0.506 V and VHI at 0.452 to 0.457 V below VDD, each with 16 to 18 mV of hysteresis
* (monitor ramps at tt, ss and ff, schematic). The reference overshoots at EN, falls back, and
* reaches its level 3 to 5 us after EN; both flags stay low meanwhile (start-up runs, schematic).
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
* 60 nA more into VA tips it toward the working point and shifts VLO by a few mV.
XPX VA PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* amplifier, VA against VB: low-Vt pmos pair, for VBE up to 0.8 V when cold, into a second
* stage whose pmos diode sets PG, so the pair's drains stay near an nfet's Vgs whatever VDD is
XAT AT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA1 O1 VB AT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 AD VA AT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 AD AD AS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA4 O1 AD AS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror opened while EN is low
XAS AS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA5 PG O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA6 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XAOF O1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up: SU high while no reference current flows pulls PG down
XMSL SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
XMDP PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low threshold: 0.5 V to assert VLO, 0.515 V to release it
XMP3 TL2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL2 TL2 TL1 VSS sky130_fd_pr__res_high_po w=1 l=11.7
XRL1 TL1 VSS VSS sky130_fd_pr__res_high_po w=1 l=426.3

* high threshold: VDD - 0.45 V to assert VHI, VDD - 0.465 V to release it
XMP4 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 TH2 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH1 VDD TH1 VSS sky130_fd_pr__res_high_po w=1 l=378.5
XRH2 TH1 TH2 VSS sky130_fd_pr__res_high_po w=1 l=11.5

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
XHT HT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XH1 CH VCTRL HT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH2 HD VTH HT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3 HD HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH4 CH HD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, CH2 rises past VTH
* The pmos copies the load diode and its sink is one of the tail's two units, so the stage
* flips where the first stage balances: the gate's threshold adds no offset.
XH5 CH2 CH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH6 CH2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, pmos pair: CL rises when VCTRL falls past VTL
XLT LT PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1 CL VCTRL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 LD VTL LT VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 CL LD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage, CL2 falls past VTL, with the same balance
XL5 CL2 CL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
CW8 NB VSS 3f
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
CW29 NG VSS 3f
CW30 VLOB VSS 2f
CW31 VHIB VSS 2f
CW32 CH2 VSS 3f
CW33 CL2 VSS 3f
CW34 AS VSS 1f
.ends rq_vmon
