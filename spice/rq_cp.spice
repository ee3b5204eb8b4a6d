* rq_cp charge pump

.subckt rq_cp VDD VSS UP UPB DN DNB OUT VC1 NB_CP VMID HOLD EN TRIM0 TRIM1

* control logic: HOLD, or EN low, turns the reference off and every current with it
XLEB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XLON HOLD ENB VSS VSS VDD VDD ON sky130_fd_sc_hd__nor2_1
XLOF ON VSS VSS VDD VDD OFF sky130_fd_sc_hd__inv_1
XLHB HOLD VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_1
XLT0 TRIM0 VSS VSS VDD VDD TRIM0B sky130_fd_sc_hd__inv_1
XLT1 TRIM1 VSS VSS VDD VDD TRIM1B sky130_fd_sc_hd__inv_1

* reference voltage, 13/18 of VDD
* Every resistor is the filter's 10 kOhm unit (w=1 l=29.6), so Icp = (13/18) VDD / Runit and
* Icp R stay set by VDD over process and temperature.
XRV1 VDD RV1 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV2 RV1 RV2 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV3 RV2 RV3 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV4 RV3 RV4 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV5 RV4 VREF VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV6 VREF RV6 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV7 RV6 RV7 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV8 RV7 RV8 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV9 RV8 RV9 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV10 RV9 RV10 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV11 RV10 RV11 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV12 RV11 RV12 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV13 RV12 RV13 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV14 RV13 RV14 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV15 RV14 RV15 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV16 RV15 RV16 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV17 RV16 RV17 VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRV18 RV17 VSS VSS sky130_fd_pr__res_high_po w=1 l=29.6

* reference leg, 65 uA into Rref (two units): 10 units of 6.5 uA, half the output at TRIM 01
XMRS RPS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRC X VBPC RPS RPS sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRREF1 X XR VSS sky130_fd_pr__res_high_po w=1 l=29.6
XRREF2 XR VSS VSS sky130_fd_pr__res_high_po w=1 l=29.6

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
XMNS NPS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC NGATE VBPC NPS NPS sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNRC NGATE VBNC NRD VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 mult=10 m=10 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMNR NRD NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=1 mult=10 m=10 ad=0.75 as=0.75 pd=5.78 ps=5.78
* about 21 uA into the VBNC diode
XMBNS VBNC PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBND VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shutdown
XMOP PGATE ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON NGATE OFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up sources: 6.5 uA units, 0.65 uA/um for a low Vdsat;
* 16 units, TRIM0 adds 4, TRIM1 adds 8
* (TRIM1 TRIM0 = 00, 01, 10, 11: 104, 130, 156, 182 uA, -20 %, 0, +20 %, +40 % of the default)
XMU0 PS PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU1 PS PG1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU2 PS PG2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The cascode's body sits at its source: without body effect, source, cascode and switch
* fit in the 0.45 V left below VDD at the top of the window.
XMUC PU VBPC PS PS sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=28 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58

* down sinks, same units
XMD0 NS NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=1 mult=16 m=16 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMD1 NS NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=1 mult=4 m=4 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMD2 NS NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=1 mult=8 m=8 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMDC PD VBNC NS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 mult=28 m=28 ad=0.75 as=0.75 pd=5.78 ps=5.78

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
* sized for the 182 uA of TRIM 11
XSU OUT UPB PU VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XSUD DUMP UP PU VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XSD OUT DN PD VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XSDD DUMP DNB PD VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78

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
* The followers give about 10 uA, so this capacitor holds DUMP through a long one-sided pulse.
XCDU DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* hold follower of VMID
* A symmetric OTA in unity gain, on only with HOLD: 100 uA tail, mirrors of 1:8 give 0.8 mA to
* slew C1's 100 pF by 1 V in 0.13 us, and Gm of about 6 mS a 17 ns settling constant. Low-Vt
* devices fit the input pair below VMID (0.88 V at 1.71 V) and the loads below VDD. Mirrors of
* l = 1 keep the offset from their unequal drain voltages to a few mV.
* The feedback is taken at VC1 itself, so the switch's drop and its Ron C1 stay inside the loop.
* Both filter nodes come within 10 mV of VMID 0.14 to 0.19 us after HOLD rises, from either
* rail, and stay 2.4 to 2.9 mV below it (pump bench at tt, ss and ff, schematic).
XHT HT NB_CP HTS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHTS HTS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH1 HA VMID HT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH2 HB VC1 HT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH3 HA HA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH4 HB HB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH5 HOLDV HA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 mult=16 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH6 HC HB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH7 HC HC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH8 HOLDV HC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 mult=16 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Park the mirrors off, and HOLDV at VMID, while HOLD is low.
XHOA HA HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOB HB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOC HC HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHON HOLDV HOLDB VMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOP HOLDV HOLD VMID VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold switches to both filter nodes
* Near mid-rail a standard nfet has 0.1 V of overdrive and the pfet none, so the gates are
* low-Vt: about 60 Ohm for C1's slewing current. They are held at -0.9 V Vgs when off.
XHN1 VC1 HOLD HOLDV VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHP1 VC1 HOLDB HOLDV VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHN OUT HOLD HOLDV VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP OUT HOLDB HOLDV VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
CW45 RV2 VSS 1f
CW46 RV3 VSS 1f
CW47 RV4 VSS 1f
CW48 RV6 VSS 1f
CW49 RV7 VSS 1f
CW50 RV8 VSS 1f
CW51 RV9 VSS 1f
CW52 RV10 VSS 1f
CW53 RV11 VSS 1f
CW54 RV12 VSS 1f
CW55 RV13 VSS 1f
CW56 RV14 VSS 1f
CW57 RV15 VSS 1f
CW58 RV16 VSS 1f
CW59 RV17 VSS 1f
CW60 XR VSS 1f
CW61 HT VSS 3f
CW62 HTS VSS 2f
CW63 HA VSS 5f
CW64 HB VSS 5f
CW65 HC VSS 5f
CW66 HOLDV VSS 15f
CW67 VC1 VSS 10f
.ends rq_cp
