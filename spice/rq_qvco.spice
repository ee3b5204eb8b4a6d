* rq_qvco capacitive-coupled quadrature VCO

.subckt rq_qvco VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT

* Capacitance per tank node, highest band (B = 000), VCTRL = VDD - 0.45 V, tt (qvco_tune's
* f_high_ghz is the measure of their sum):
*   core devices and coupling capacitors   0.50 pF  hand estimate
*   coupled loads (two buffers, divider)   0.10 pF  hand estimate
*   varactor minimum, four slices          0.30 pF  .ac of one slice, 4 x 75 fF
*   bank off-state                         0.25 pF  hand estimate
*   coil                                   0.05 pF  hand estimate
*   wiring                                 0.28 pF  drawn core's extraction, to every net
*   fixed tank capacitor                   0.35 pF
*   total                                  1.83 pF  (limit 2.18 pF)
* The wire loads CW1 to CW153 follow the drawn core's extraction (Magic, capacitance only): a
* coupling of 5 fF or more between two RF nets stays between them, and every other coupling
* loads its RF nets to VSS (a bias net's load is its total), so that the schematic predicts the
* drawing. `python3 layout/parasitics.py --wire-loads build/extracted/rq_qvco.spice
* build/layout/rq_qvco_nowires.spice` writes them after `make layout`; the extraction replaces
* them wherever signoff simulates the drawn core.
* Device voltages: every 1.8 V device stays within 1.95 V (row device_stress): off switches'
* terminals sit at VHALF, the core gates at 0.9 VDD, the tails at most 146 units a side.
* The coils are outside: X IP IN VDD rq_coil and X QP QN VDD rq_coil.
* A kit device repeated with m= also carries mult=, which its mismatch is scaled by.

* enable inverter
XENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail reference filter: 0.2 MOhm into 10 pF and the tails' gates (2 to 5 us), so that NB_TAIL's
* noise, 80 tail units a side, stays out of the tanks in lock; bypassed while HOLD is high, so that
* the bias settles within its 1 us and the charge of a band or code step is gone within a reference
* cycle while the sequence searches
XRTF1 NB_TAIL NTF1 VSS sky130_fd_pr__res_high_po w=1 l=205
XRTF2 NTF1 NTF2 VSS sky130_fd_pr__res_high_po w=1 l=205
XRTF3 NTF2 NTF VSS sky130_fd_pr__res_high_po w=1 l=205
XCTF NTF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=2 m=2
* w = 4: about 0.3 kOhm beside NB_TAIL's 2 kOhm diode (hand estimate)
XTBY NB_TAIL HOLD NTF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplitude code drivers, sized as the bank drivers: each second stage drives four drain switches
XAP0 AN0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN0 AN0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQ0 AD0 AN0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAR0 AD0 AN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAP1 AN1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN1 AN1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQ1 AD1 AN1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAR1 AD1 AN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAP2 AN2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 AN2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQ2 AD2 AN2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAR2 AD2 AN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAP3 AN3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN3 AN3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQ3 AD3 AN3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAR3 AD3 AN3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core gate bias: 0.90 VDD lifts the sources so that a core device's drain-source voltage at
* the top of the swing stays inside 1.95 V (0.78 VDD gave 2.18 V in band 111, qvco_tune at ff,
* schematic); the gate
* then pulls the device into triode at the bottom of the swing, which limits the amplitude
* EN switches the core gate bias, not the tails, so that the tails' gates stay on the filtered
* reference while the oscillator is off; 22 squares with the switch's 0.3 kOhm keep 0.90 VDD
XGBP VGT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRGT VGT VGB VSS sky130_fd_pr__res_high_po w=1 l=22
XRGB VGB VSS VSS sky130_fd_pr__res_high_po w=1 l=210
XGBN VGB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGB VGB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bank drivers
XBP0 BN0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN0 BN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP0 BD0 BN0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN0 BD0 BN0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 BN1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 BN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP1 BD1 BN1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN1 BD1 BN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 BN2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP2 BD2 BN2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN2 BD2 BN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off-switch bias: mid-rail, so an off switch's terminals ride 0.5 VDD plus the coupled swing
* (at VDD they reached 2.16 V gate to source, qvco_tune at tt, schematic); 0.64 MOhm, only
* junction leakage to feed
XRHT VDD VHALF VSS sky130_fd_pr__res_xhigh_po w=1 l=150
XRHB VHALF VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=150
XCHB VHALF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* switch terminal bias: VHALF when off, VSS when on
XHM0 VHALF BN0 BM0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM0 BM0 BD0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHM1 VHALF BN1 BM1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM1 BM1 BD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHM2 VHALF BN2 BM2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM2 BM2 BD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MOS capacitor bias, 0.77 VPTAT: the steep part of its C-V curve
* VPTAT comes from 24 kOhm and VB_VAR from a weak replica, so both ladders take 1.5 MOhm of
* xhigh_po; at 130 to 170 kOhm they pulled VPTAT 90 mV and VB_VAR 30 mV low.
XRPT VPTAT VPT2 VSS sky130_fd_pr__res_xhigh_po w=1 l=160
XRPB VPT2 VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=540
XCPT VPT2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* lower varactor slices' bias: taps at 0.75 and 0.66 VB_VAR (0.44 and 0.60 V below it at tt)
* A control step pushes the slices' gates, whose charge lands on the taps and leaves over the
* bias's own time constant: the loop then sees Kvco cut by the bias node's share,
* N Cv / (Cbias + N (Cc + Cv)) for N gates on it, about 3 % with 15 pF and four gates a tap
* (hand estimate).
* 700 squares of res_high_po (0.23 MOhm, 7.7 uA from VB_VAR at tt) settle VBV2 with 0.64 us and
* VBV3 with 0.76 us (43 and 51 kOhm Thevenin into 15 pF, hand estimates, not simulated), inside
* the sequence's 1 us of bias.
* res_high_po rather than xhigh_po: the latter's voltage term gives the ladder a false
* operating point with a tap hundreds of volts below VSS, which rq_bias's two-stage VB_VAR
* amplifier reached at ff.
XRVT VB_VAR VBV2 VSS sky130_fd_pr__res_high_po w=1 l=175
XRVM VBV2 VBV3 VSS sky130_fd_pr__res_high_po w=1 l=63
XRVB VBV3 VSS VSS sky130_fd_pr__res_high_po w=1 l=462
XCVB VBV2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=3 m=3
XCVC VBV3 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=3 m=3
XCVA VB_VAR VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4

* core I: 120 um, so gm stays above 2 w CS when hot in the lowest band
XMIP IP GIP SIP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN IN GIN SIN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tails: 25 uA units, 24 fixed, 4, 8 and 16 with B0..B2 and 6, 12, 24 and 48 with A0..A3 (0.60 to
* 3.55 mA a side), each group switched in its drain, so that a step moves no charge off the filtered
* gates but the units' own third of channel charge. The swing needed for 0.5 V a side at VMID runs
* from 39 units (ff, band 000) to 156 (ss, band 111) (hand runs, schematic), and the code's start
* value 1000 in band 000 gives 72 units, which keep ff's devices within 1.89 V (qvco_tune's
* startup_stress_v on the extraction, whole CI run of c4de874). l = 1 for the units' flicker, with
* about 0.6 V of headroom above their 0.25 V overdrive (hand estimate).
* Drain switches: w = 2 a finger, about one finger for six units, so that the largest group's 1.2 mA
* drops about 50 mV across its 16 um (hand estimate).
XTIP SIP NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTIPB0 TIPB0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPB0 SIP BD0 TIPB0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPB1 TIPB1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPB1 SIP BD1 TIPB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPB2 TIPB2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPB2 SIP BD2 TIPB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPA0 TIPA0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPA0 SIP AD0 TIPA0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPA1 TIPA1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPA1 SIP AD1 TIPA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPA2 TIPA2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPA2 SIP AD2 TIPA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIPA3 TIPA3 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=48 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWIPA3 SIP AD3 TIPA3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIN SIN NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTINB0 TINB0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINB0 SIN BD0 TINB0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINB1 TINB1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINB1 SIN BD1 TINB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINB2 TINB2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINB2 SIN BD2 TINB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINA0 TINA0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINA0 SIN AD0 TINA0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINA1 TINA1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINA1 SIN AD1 TINA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINA2 TINA2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINA2 SIN AD2 TINA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTINA3 TINA3 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=48 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWINA3 SIN AD3 TINA3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross coupling 0.52 pF and quadrature coupling 0.31 pF: m = 0.6
XCCIP IN GIP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCCIN IP GIN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCQIP QN GIP sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCQIN QP GIN sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XRGIP GIP VGB VSS sky130_fd_pr__res_high_po w=1 l=60
XRGIN GIN VGB VSS sky130_fd_pr__res_high_po w=1 l=60

* source capacitor, MOS part: grows with VPTAT as the coil's Q falls with temperature
XCMIP SIP MIP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XMCIP VSS MIP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRMIP MIP VPT2 VSS sky130_fd_pr__res_high_po w=1 l=120
XCMIN SIN MIN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XMCIN VSS MIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRMIN MIN VPT2 VSS sky130_fd_pr__res_high_po w=1 l=120

* source capacitor, MIM part: 0.15 pF steps with B, so 2 w CS Rp holds across the bands
XKIP0 SIP KAI0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XKIN0 SIN KBI0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XKSI0 KAI0 BD0 KBI0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAI0 KAI0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBI0 KBI0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XKIP1 SIP KAI1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=2 m=2
XKIN1 SIN KBI1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=2 m=2
XKSI1 KAI1 BD1 KBI1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAI1 KAI1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBI1 KBI1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XKIP2 SIP KAI2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=4 m=4
XKIN2 SIN KBI2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=4 m=4
XKSI2 KAI2 BD2 KBI2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAI2 KAI2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBI2 KBI2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150

* fixed tank capacitor, 0.35 pF: 13.3 um squares, 100 fF less than with the three slices, whose
* fourth slice and larger fingers added about that much (band 010 fell 1.7 % at VMID with 18 x 5/0.5
* um slices, tt, schematic); 15.1 um had put the drawn core's bands where the schematic with its
* first wire estimates had them, and 18.7 um reached 3.22 GHz at ss, under tune_high
XFIP IP VSS sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
XFIN IN VSS sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

* coarse bank: 0.18 pF steps, switch 73 um per step for Q 60
XBIP0 IP BAI0 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XBIN0 IN BBI0 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XSI0 BAI0 BD0 BBI0 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=17 m=17 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAI0 BAI0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBI0 BBI0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XBIP1 IP BAI1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=2 m=2
XBIN1 IN BBI1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=2 m=2
XSI1 BAI1 BD1 BBI1 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=34 m=34 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAI1 BAI1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBI1 BBI1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XBIP2 IP BAI2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=4 m=4
XBIN2 IN BBI2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=4 m=4
XSI2 BAI2 BD2 BBI2 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=68 m=68 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAI2 BAI2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBI2 BBI2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150

* varactors: four equal slices, AC-coupled, channel on VCTRL, so that Kvco holds over
* VMID +- 0.3 V, where the band search leaves the lock point. Each slice's large-signal C-V on
* the running tank (the frequency's slope over VCTRL less that of the same tank with the slice's
* channel on VDD, band 010 at tt, schematic) peaks at VMID - 0.40 (VBV3), - 0.25 (VBV2),
* + 0.15 (VB_VAR) and + 0.30 V (the low-threshold device on VB_VAR; a gate bias above VB_VAR
* would pass VDD). Each curve is skewed, its tail reaching 0.4 V further up than down, so the
* two lower slices sit further from VMID than the upper two; the sum holds 213 to 249 MHz/V over
* VMID +- 0.3 V at tt (band 010), 250 to 294 at ss (000) and 148 to 196 at ff (101), against 95
* to 281 at tt with the three slices before. The flat top follows the swing: ff's 0.85 V a side
* spreads each slice's curve, so Kvco there falls off towards +- 0.3 V.
* Cc 0.32 pF and 18 x 5.5/0.5 um: the branch's capacitance runs 183 to 75 fF (.ac, hand run).
* Rb 12.1 kOhm sets the bias pole 1/(2 pi Rb (Cc + Cv)) at 23.1, 16.3 and 17.9 MHz at tt, ss and
* ff, 16.4, 10.8 and 13.3 times the reference sweep's highest crossover, and each slice's Q from
* the same step ((f / pole) (1 - share) / share, the average over the cycle) at 53.9, 49.0 and
* 78.2, against the plan's 50 (model bench on the drawn core, whole CI run of deb8cb7; ss stands
* in signoff/pending). Alone, .ac at 3.2 GHz at the middle of its C-V (VMID - 0.35, - 0.22,
* + 0.16 and + 0.32 V at tt), a slice's Q is 81 to 84 at tt, 92 to 94 at ss and 72 to 75 at ff
* (hand runs). Larger fingers (7.5 um) raised the Q but put 6.3 pF on VCTRL and 2.5 dB of peaking
* at ss (model bench on the schematic, by hand).
XCVIP1 IP VIP1 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIP1 VCTRL VIP1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIP1 VIP1 VBV3 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIP2 IP VIP2 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIP2 VCTRL VIP2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIP2 VIP2 VBV2 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIP3 IP VIP3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIP3 VCTRL VIP3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIP3 VIP3 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIP4 IP VIP4 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIP4 VCTRL VIP4 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIP4 VIP4 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIN1 IN VIN1 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIN1 VCTRL VIN1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIN1 VIN1 VBV3 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIN2 IN VIN2 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIN2 VCTRL VIN2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIN2 VIN2 VBV2 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIN3 IN VIN3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIN3 VCTRL VIN3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIN3 VIN3 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVIN4 IN VIN4 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVIN4 VCTRL VIN4 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVIN4 VIN4 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36

* core Q: 120 um, so gm stays above 2 w CS when hot in the lowest band
XMQP QP GQP SQP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMQN QN GQN SQN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=24 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tails: 25 uA units, 24 fixed, 4, 8 and 16 with B0..B2 and 6, 12, 24 and 48 with A0..A3 (0.60 to
* 3.55 mA a side), each group switched in its drain, so that a step moves no charge off the filtered
* gates but the units' own third of channel charge. The swing needed for 0.5 V a side at VMID runs
* from 39 units (ff, band 000) to 156 (ss, band 111) (hand runs, schematic), and the code's start
* value 1000 in band 000 gives 72 units, which keep ff's devices within 1.89 V (qvco_tune's
* startup_stress_v on the extraction, whole CI run of c4de874). l = 1 for the units' flicker, with
* about 0.6 V of headroom above their 0.25 V overdrive (hand estimate).
* Drain switches: w = 2 a finger, about one finger for six units, so that the largest group's 1.2 mA
* drops about 50 mV across its 16 um (hand estimate).
XTQP SQP NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTQPB0 TQPB0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPB0 SQP BD0 TQPB0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPB1 TQPB1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPB1 SQP BD1 TQPB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPB2 TQPB2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPB2 SQP BD2 TQPB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPA0 TQPA0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPA0 SQP AD0 TQPA0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPA1 TQPA1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPA1 SQP AD1 TQPA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPA2 TQPA2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPA2 SQP AD2 TQPA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQPA3 TQPA3 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=48 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQPA3 SQP AD3 TQPA3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQN SQN NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTQNB0 TQNB0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNB0 SQN BD0 TQNB0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNB1 TQNB1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNB1 SQN BD1 TQNB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNB2 TQNB2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNB2 SQN BD2 TQNB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNA0 TQNA0 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNA0 SQN AD0 TQNA0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNA1 TQNA1 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=12 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNA1 SQN AD1 TQNA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNA2 TQNA2 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=24 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNA2 SQN AD2 TQNA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTQNA3 TQNA3 NTF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=48 m=48 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWQNA3 SQN AD3 TQNA3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross coupling 0.52 pF and quadrature coupling 0.31 pF: m = 0.6
XCCQP QN GQP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCCQN QP GQN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCQQP IP GQP sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XCQQN IN GQN sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
XRGQP GQP VGB VSS sky130_fd_pr__res_high_po w=1 l=60
XRGQN GQN VGB VSS sky130_fd_pr__res_high_po w=1 l=60

* source capacitor, MOS part: grows with VPTAT as the coil's Q falls with temperature
XCMQP SQP MQP sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XMCQP VSS MQP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRMQP MQP VPT2 VSS sky130_fd_pr__res_high_po w=1 l=120
XCMQN SQN MQN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XMCQN VSS MQN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 mult=10 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRMQN MQN VPT2 VSS sky130_fd_pr__res_high_po w=1 l=120

* source capacitor, MIM part: 0.15 pF steps with B, so 2 w CS Rp holds across the bands
XKQP0 SQP KAQ0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XKQN0 SQN KBQ0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XKSQ0 KAQ0 BD0 KBQ0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAQ0 KAQ0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBQ0 KBQ0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XKQP1 SQP KAQ1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=2 m=2
XKQN1 SQN KBQ1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=2 m=2
XKSQ1 KAQ1 BD1 KBQ1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAQ1 KAQ1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBQ1 KBQ1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XKQP2 SQP KAQ2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=4 m=4
XKQN2 SQN KBQ2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=4 m=4
XKSQ2 KAQ2 BD2 KBQ2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKAQ2 KAQ2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150
XKBQ2 KBQ2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150

* fixed tank capacitor, 0.35 pF: 13.3 um squares, 100 fF less than with the three slices, whose
* fourth slice and larger fingers added about that much (band 010 fell 1.7 % at VMID with 18 x 5/0.5
* um slices, tt, schematic); 15.1 um had put the drawn core's bands where the schematic with its
* first wire estimates had them, and 18.7 um reached 3.22 GHz at ss, under tune_high
XFQP QP VSS sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3
XFQN QN VSS sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3

* coarse bank: 0.18 pF steps, switch 73 um per step for Q 60
XBQP0 QP BAQ0 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XBQN0 QN BBQ0 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XSQ0 BAQ0 BD0 BBQ0 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=17 m=17 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAQ0 BAQ0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBQ0 BBQ0 BM0 VSS sky130_fd_pr__res_high_po w=1 l=150
XBQP1 QP BAQ1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=2 m=2
XBQN1 QN BBQ1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=2 m=2
XSQ1 BAQ1 BD1 BBQ1 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=34 m=34 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAQ1 BAQ1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBQ1 BBQ1 BM1 VSS sky130_fd_pr__res_high_po w=1 l=150
XBQP2 QP BAQ2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=4 m=4
XBQN2 QN BBQ2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4 mult=4 m=4
XSQ2 BAQ2 BD2 BBQ2 VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 mult=68 m=68 ad=1.247 as=1.247 pd=9.18 ps=9.18
XRAQ2 BAQ2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150
XRBQ2 BBQ2 BM2 VSS sky130_fd_pr__res_high_po w=1 l=150

* varactors: four equal slices, AC-coupled, channel on VCTRL, so that Kvco holds over
* VMID +- 0.3 V, where the band search leaves the lock point. Each slice's large-signal C-V on
* the running tank (the frequency's slope over VCTRL less that of the same tank with the slice's
* channel on VDD, band 010 at tt, schematic) peaks at VMID - 0.40 (VBV3), - 0.25 (VBV2),
* + 0.15 (VB_VAR) and + 0.30 V (the low-threshold device on VB_VAR; a gate bias above VB_VAR
* would pass VDD). Each curve is skewed, its tail reaching 0.4 V further up than down, so the
* two lower slices sit further from VMID than the upper two; the sum holds 213 to 249 MHz/V over
* VMID +- 0.3 V at tt (band 010), 250 to 294 at ss (000) and 148 to 196 at ff (101), against 95
* to 281 at tt with the three slices before. The flat top follows the swing: ff's 0.85 V a side
* spreads each slice's curve, so Kvco there falls off towards +- 0.3 V.
* Cc 0.32 pF and 18 x 5.5/0.5 um: the branch's capacitance runs 183 to 75 fF (.ac, hand run).
* Rb 12.1 kOhm sets the bias pole 1/(2 pi Rb (Cc + Cv)) at 23.1, 16.3 and 17.9 MHz at tt, ss and
* ff, 16.4, 10.8 and 13.3 times the reference sweep's highest crossover, and each slice's Q from
* the same step ((f / pole) (1 - share) / share, the average over the cycle) at 53.9, 49.0 and
* 78.2, against the plan's 50 (model bench on the drawn core, whole CI run of deb8cb7; ss stands
* in signoff/pending). Alone, .ac at 3.2 GHz at the middle of its C-V (VMID - 0.35, - 0.22,
* + 0.16 and + 0.32 V at tt), a slice's Q is 81 to 84 at tt, 92 to 94 at ss and 72 to 75 at ff
* (hand runs). Larger fingers (7.5 um) raised the Q but put 6.3 pF on VCTRL and 2.5 dB of peaking
* at ss (model bench on the schematic, by hand).
XCVQP1 QP VQP1 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQP1 VCTRL VQP1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQP1 VQP1 VBV3 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQP2 QP VQP2 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQP2 VCTRL VQP2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQP2 VQP2 VBV2 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQP3 QP VQP3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQP3 VCTRL VQP3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQP3 VQP3 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQP4 QP VQP4 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQP4 VCTRL VQP4 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQP4 VQP4 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQN1 QN VQN1 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQN1 VCTRL VQN1 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQN1 VQN1 VBV3 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQN2 QN VQN2 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQN2 VCTRL VQN2 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQN2 VQN2 VBV2 VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQN3 QN VQN3 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQN3 VCTRL VQN3 VCTRL VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQN3 VQN3 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36
XCVQN4 QN VQN4 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
XVQN4 VCTRL VQN4 VCTRL VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.5 mult=18 m=18 ad=1.595 as=1.595 pd=11.58 ps=11.58
XRVQN4 VQN4 VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=36

* wire loads from the drawn core's extraction (see the top of this cell)
CW1 IP VSS 90.3f
CW2 IN VSS 90.1f
CW3 QP VSS 90.1f
CW4 QN VSS 90.2f
CW5 VCTRL VSS 192.9f
CW6 B0 VSS 8.8f
CW7 B1 VSS 28.5f
CW8 B2 VSS 35.0f
CW9 A0 VSS 12.7f
CW10 A1 VSS 24.9f
CW11 A2 VSS 37.8f
CW12 A3 VSS 39.4f
CW13 EN VSS 17.4f
CW14 HOLD VSS 20.1f
CW15 NB_TAIL VSS 45.5f
CW16 VB_VAR VSS 1230.1f
CW17 VPTAT VSS 46.5f
CW18 ENB VSS 14.3f
CW19 NTF1 VSS 2.5f
CW20 NTF2 VSS 2.5f
CW21 NTF VSS 1102.4f
CW22 AN0 VSS 16.2f
CW23 AD0 VSS 84.1f
CW24 AN1 VSS 15.9f
CW25 AD1 VSS 76.1f
CW26 AN2 VSS 15.9f
CW27 AD2 VSS 79.2f
CW28 AN3 VSS 15.5f
CW29 AD3 VSS 95.8f
CW30 VGT VSS 26.5f
CW31 VGB VSS 268.9f
CW32 BN0 VSS 18.2f
CW33 BD0 VSS 160.8f
CW34 BN1 VSS 18.0f
CW35 BD1 VSS 195.0f
CW36 BN2 VSS 17.1f
CW37 BD2 VSS 206.0f
CW38 VHALF VSS 110.5f
CW39 BM0 VSS 133.8f
CW40 BM1 VSS 144.3f
CW41 BM2 VSS 128.1f
CW42 VPT2 VSS 212.0f
CW43 VBV2 VSS 1003.3f
CW44 VBV3 VSS 985.6f
CW45 GIP VSS 24.9f
CW46 SIP VSS 59.9f
CW47 GIN VSS 25.0f
CW48 SIN VSS 59.9f
CW49 TIPB0 VSS 4.4f
CW50 TIPB1 VSS 8.7f
CW51 TIPB2 VSS 15.2f
CW52 TIPA0 VSS 6.1f
CW53 TIPA1 VSS 11.7f
CW54 TIPA2 VSS 22.4f
CW55 TIPA3 VSS 46.1f
CW56 TINB0 VSS 4.4f
CW57 TINB1 VSS 8.7f
CW58 TINB2 VSS 15.2f
CW59 TINA0 VSS 6.1f
CW60 TINA1 VSS 11.7f
CW61 TINA2 VSS 22.4f
CW62 TINA3 VSS 46.1f
CW63 MIP VSS 62.1f
CW64 MIN VSS 62.3f
CW65 KAI0 VSS 9.6f
CW66 KBI0 VSS 10.2f
CW67 KAI1 VSS 11.8f
CW68 KBI1 VSS 12.5f
CW69 KAI2 VSS 16.2f
CW70 KBI2 VSS 17.0f
CW71 BAI0 VSS 10.4f
CW72 BBI0 VSS 10.4f
CW73 BAI1 VSS 17.3f
CW74 BBI1 VSS 17.2f
CW75 BAI2 VSS 30.6f
CW76 BBI2 VSS 30.5f
CW77 VIP1 VSS 23.0f
CW78 VIP2 VSS 23.2f
CW79 VIP3 VSS 23.2f
CW80 VIP4 VSS 23.2f
CW81 VIN1 VSS 23.0f
CW82 VIN2 VSS 23.2f
CW83 VIN3 VSS 23.2f
CW84 VIN4 VSS 23.2f
CW85 GQP VSS 24.9f
CW86 SQP VSS 59.9f
CW87 GQN VSS 25.0f
CW88 SQN VSS 59.9f
CW89 TQPB0 VSS 4.4f
CW90 TQPB1 VSS 8.7f
CW91 TQPB2 VSS 15.2f
CW92 TQPA0 VSS 6.1f
CW93 TQPA1 VSS 11.7f
CW94 TQPA2 VSS 22.4f
CW95 TQPA3 VSS 46.1f
CW96 TQNB0 VSS 4.4f
CW97 TQNB1 VSS 8.7f
CW98 TQNB2 VSS 15.2f
CW99 TQNA0 VSS 6.1f
CW100 TQNA1 VSS 11.7f
CW101 TQNA2 VSS 22.4f
CW102 TQNA3 VSS 46.1f
CW103 MQP VSS 62.1f
CW104 MQN VSS 62.3f
CW105 KAQ0 VSS 9.6f
CW106 KBQ0 VSS 10.2f
CW107 KAQ1 VSS 11.8f
CW108 KBQ1 VSS 12.5f
CW109 KAQ2 VSS 16.2f
CW110 KBQ2 VSS 17.0f
CW111 BAQ0 VSS 10.4f
CW112 BBQ0 VSS 10.4f
CW113 BAQ1 VSS 17.3f
CW114 BBQ1 VSS 17.2f
CW115 BAQ2 VSS 30.6f
CW116 BBQ2 VSS 30.5f
CW117 VQP1 VSS 23.0f
CW118 VQP2 VSS 23.2f
CW119 VQP3 VSS 23.2f
CW120 VQP4 VSS 23.2f
CW121 VQN1 VSS 23.0f
CW122 VQN2 VSS 23.2f
CW123 VQN3 VSS 23.2f
CW124 VQN4 VSS 23.2f
CW125 IP SIP 22.0f
CW126 IP VIP1 15.2f
CW127 IP VIP2 15.3f
CW128 IP VIP3 15.3f
CW129 IP VIP4 15.2f
CW130 IN SIN 22.0f
CW131 IN VIN1 15.2f
CW132 IN VIN2 15.3f
CW133 IN VIN3 15.3f
CW134 IN VIN4 15.2f
CW135 QP SQP 22.0f
CW136 QP VQP1 15.2f
CW137 QP VQP2 15.3f
CW138 QP VQP3 15.3f
CW139 QP VQP4 15.2f
CW140 QN SQN 22.0f
CW141 QN VQN1 15.2f
CW142 QN VQN2 15.3f
CW143 QN VQN3 15.3f
CW144 QN VQN4 15.2f
CW145 GIP IN 22.9f
CW146 GIP QN 14.1f
CW147 GIP SIP 5.4f
CW148 GIN IP 22.9f
CW149 GIN QP 14.1f
CW150 GIN SIN 5.4f
CW151 MIP SIP 126.2f
CW152 MIN SIN 126.2f
CW153 KAI0 SIP 7.2f
CW154 KBI0 SIN 7.2f
CW155 KAI1 SIP 15.7f
CW156 KAI1 KBI1 6.2f
CW157 KBI1 SIN 15.7f
CW158 KAI2 SIP 31.1f
CW159 KAI2 KBI2 12.2f
CW160 KBI2 SIN 31.1f
CW161 BAI0 IP 8.7f
CW162 BAI0 BBI0 13.8f
CW163 BBI0 IN 8.7f
CW164 BAI1 IP 17.7f
CW165 BAI1 BBI1 27.6f
CW166 BBI1 IN 17.7f
CW167 BAI2 IP 35.2f
CW168 BAI2 BBI2 55.2f
CW169 BBI2 IN 35.2f
CW170 GQP IP 14.1f
CW171 GQP QN 22.9f
CW172 GQP SQP 5.4f
CW173 GQN IN 14.1f
CW174 GQN QP 22.9f
CW175 GQN SQN 5.4f
CW176 MQP SQP 126.2f
CW177 MQN SQN 126.2f
CW178 KAQ0 SQP 7.2f
CW179 KBQ0 SQN 7.2f
CW180 KAQ1 SQP 15.7f
CW181 KAQ1 KBQ1 6.2f
CW182 KBQ1 SQN 15.7f
CW183 KAQ2 SQP 31.1f
CW184 KAQ2 KBQ2 12.2f
CW185 KBQ2 SQN 31.1f
CW186 BAQ0 QP 8.7f
CW187 BAQ0 BBQ0 13.8f
CW188 BBQ0 QN 8.7f
CW189 BAQ1 QP 17.7f
CW190 BAQ1 BBQ1 27.6f
CW191 BBQ1 QN 17.7f
CW192 BAQ2 QP 35.2f
CW193 BAQ2 BBQ2 55.2f
CW194 BBQ2 QN 35.2f
.ends rq_qvco
