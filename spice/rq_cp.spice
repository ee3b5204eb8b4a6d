* rq_cp charge pump

.subckt rq_cp VDD VSS UP UPB DN DNB OUT NB_CP VMID HOLD EN TRIM0 TRIM1

* control logic: HOLD, or EN low, turns the reference off and every current with it
XLEB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XLON HOLD ENB VSS VSS VDD VDD ON sky130_fd_sc_hd__nor2_1
XLOF ON VSS VSS VDD VDD OFF sky130_fd_sc_hd__inv_1
XLHB HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_1
XLT0 TRIM0 VSS VSS VDD VDD TRIM0B sky130_fd_sc_hd__inv_1
XLT1 TRIM1 VSS VSS VDD VDD TRIM1B sky130_fd_sc_hd__inv_1

* reference voltage, 7/9 of VDD
* Every resistor is the filter's 20 kOhm unit (w=1 l=61), so Icp = (7/9) VDD / Rref and Icp R
* keep their ratio over process and temperature.
XRV1 VDD RV1 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV2 RV1 VREF VSS sky130_fd_pr__res_high_po w=1 l=61
XRV3 VREF RV3 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV4 RV3 RV4 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV5 RV4 RV5 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV6 RV5 RV6 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV7 RV6 RV7 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV8 RV7 RV8 VSS sky130_fd_pr__res_high_po w=1 l=61
XRV9 RV8 VSS VSS sky130_fd_pr__res_high_po w=1 l=61

* reference leg, 70 uA into Rref: 14 units, as the output at TRIM 01
XMRS RPS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=14 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRC X VBPC RPS RPS sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=14 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRREF X VSS VSS sky130_fd_pr__res_high_po w=1 l=61

* error amplifier, X against VREF
XMAT TA NB_CP TS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAS TS ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 PGATE VREF TA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 AD X TA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 AD AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 PGATE AD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole
XCPG VDD PGATE sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pmos cascode bias
XMBPD VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPN VBPC NB_CP BPS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPS BPS ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos reference and cascode bias
XMNS NPS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=14 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC NGATE VBPC NPS NPS sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=14 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRC NGATE VBNC NRD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR NRD NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=14 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNS VBNC PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBND VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
XMOP PGATE ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON NGATE OFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up sources: 5 uA units, wide for a low Vdsat; 11 units, TRIM0 adds 3, TRIM1 adds 6
* (TRIM1 TRIM0 = 00, 01, 10, 11: 55, 70, 85, 100 uA)
XMU0 PS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=11 m=11 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMU1 PS PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=3 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMU2 PS PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=6 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The cascode's body sits at its source: without body effect, source, cascode and switch
* fit in the 0.36 V left below VDD at the top of the window.
XMUC PU VBPC PS PS sky130_fd_pr__pfet_01v8 w=8 l=0.5 mult=20 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* down sinks, same units
XMD0 NS NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=11 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 NS NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 NS NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC PD VBNC NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=20 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim gate switches
XT1P PG1 TRIM0B PGATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N PG1 TRIM0 PGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1O PG1 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P PG2 TRIM1B PGATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N PG2 TRIM1 PGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2O PG2 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P NG1 TRIM0B NGATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N NG1 TRIM0 NGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3O NG1 TRIM0B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4P NG2 TRIM1B NGATE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N NG2 TRIM1 NGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4O NG2 TRIM1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches: each current flows to OUT or to DUMP, never stops
XSU OUT UPB PU VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSUD DUMP UP PU VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSD OUT DN PD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDD DUMP DNB PD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump follower of OUT
* Two transconductors, nmos-input for the top of the window and pmos-input for the bottom,
* drive DUMP together, so PU and PD stay at OUT's voltage over the whole window and no charge
* is shared when a current is switched.
XFNT FNT NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN1 FND OUT FNT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN2 DUMP DUMP FNT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN3 FND FND VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN4 DUMP FND VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPT FPT PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFP1 FPD OUT FPT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFP2 DUMP DUMP FPT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFP3 FPD FPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFP4 DUMP FPD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCDU DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold gate to VMID
XHN OUT HOLD VMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP OUT HOLDB VMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
CW1 VREF VSS 5f
CW2 X VSS 5f
CW3 PGATE VSS 30f
CW4 NGATE VSS 20f
CW5 VBPC VSS 10f
CW6 VBNC VSS 10f
CW7 PS VSS 5f
CW8 NS VSS 5f
CW9 PU VSS 3f
CW10 PD VSS 3f
CW11 OUT VSS 10f
CW12 TA VSS 2f
CW13 AD VSS 2f
CW14 RPS VSS 3f
CW15 NPS VSS 3f
CW16 NRD VSS 3f
CW17 ON VSS 3f
CW18 OFF VSS 3f
CW19 PG1 VSS 5f
CW20 PG2 VSS 5f
CW21 NG1 VSS 5f
CW22 NG2 VSS 5f
CW23 UP VSS 3f
CW24 UPB VSS 3f
CW25 DN VSS 3f
CW26 DNB VSS 3f
CW27 DUMP VSS 8f
CW28 FNT VSS 2f
CW29 FND VSS 2f
CW30 FPT VSS 2f
CW31 FPD VSS 2f
CW32 HOLD VSS 3f
CW33 HOLDB VSS 3f
CW34 ENB VSS 2f
CW35 TRIM0B VSS 2f
CW36 TRIM1B VSS 2f
CW37 TS VSS 1f
CW38 BPS VSS 1f
CW39 EN VSS 3f
CW40 TRIM0 VSS 3f
CW41 TRIM1 VSS 3f
CW42 NB_CP VSS 10f
CW43 VMID VSS 5f
CW44 RV1 VSS 1f
CW45 RV3 VSS 1f
CW46 RV4 VSS 1f
CW47 RV5 VSS 1f
CW48 RV6 VSS 1f
CW49 RV7 VSS 1f
CW50 RV8 VSS 1f
.ends rq_cp
