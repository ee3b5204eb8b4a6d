* rq_bias bias generator

.subckt rq_bias VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP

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

* gate references, 25 uA a unit
* The tail reference is two units of rq_qvco's 4/1 tail unit at 50 uA: half the impedance for its
* filter's bypass to settle a code step's charge in.
XPT NB_TAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNT NB_TAIL NB_TAIL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* window centre: half the current of 26.13 and 29.8 (46 uA less at tt), which put rq_bias over
* its 0.4 mA when hot; 59.1 rather than twice 29.8 keeps VMID within 1 mV of where it was (0.949 V)
XRMT DH VMID VSS sky130_fd_pr__res_high_po w=1 l=52.26
XRMB VMID VSS VSS sky130_fd_pr__res_high_po w=1 l=59.1
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ac-coupled pair gate biases
XRBT DH VB_BUF VSS sky130_fd_pr__res_high_po w=1 l=95.8
XRBB VB_BUF VSS VSS sky130_fd_pr__res_high_po w=1 l=121.9
XCB VB_BUF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRDT DH VB_DIV VSS sky130_fd_pr__res_high_po w=1 l=95.8
XRDB VB_DIV VSS VSS sky130_fd_pr__res_high_po w=1 l=121.9
XCD VB_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* amplitude detector's reference: VAMP is 0.758 of DH, 0.2 VDD above VB_BUF, which sets rq_amp's
* threshold at 0.541 V of swing at tt, 0.526 at ss and 0.561 at ff (amp bench, schematic). Both
* taps are ratios of one poly, so the resistors' corners and heat cancel. What drifts is VDD,
* since VAMP less VB_BUF scales with it (about -+23 mV of swing at -+5 %), against the followers'
* rectification loss, some nVt, which grows with heat (hot ss reads higher, cold ff lower).
* 230 squares as before: 24 uA at tt.
XRAT DH VAMP VSS sky130_fd_pr__res_high_po w=1 l=55.6
XRAB VAMP VSS VSS sky130_fd_pr__res_high_po w=1 l=174.4
XCA VAMP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactor replica: VB_VAR is TARGET plus the Vgs of this nfet_01v8 w=32 l=0.5 at 25 uA with
* its bulk at VSS, a varactor slice at its C-V centre. The source stays within 3 mV of TARGET
* wherever VB_VAR fits below VDD; at 1.71 V below about 60 C it would need more than VDD, so
* VB_VAR stops 6 to 9 mV below VDD and the source sits 51 mV below VMID at -40 C (was 64).
* Settles within 0.9 to 1.5 us of EN (was 2.7 us at tt); 30 nV/rtHz at 1 MHz at tt (was 36).
* Figures from benches/bias.sp, schematic.
XMR VDD VB_VAR RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 25 uA, degenerated and fed from a filtered gate: NG's flicker through this current was
* the largest part of VB_VAR's noise before
XMRS RS QUIET DEGEN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSD DEGEN VSS VSS sky130_fd_pr__res_high_po w=1 l=14
* 0.21 MOhm into 1.8 pF: 0.38 us. res_high_po, because QUIET has only gates beside it and
* xhigh_po's voltage term left it singular in gmin stepping (qvco_modes at ff, schematic)
XRF NG QUIET VSS sky130_fd_pr__res_high_po w=1 l=650
XCF QUIET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica target: the poly rises 1.0e-3/K and the xhigh_po stays flat (kit models), so the
* ratio 0.53 falls 0.41 mV/K at TARGET; 20 uA, Thevenin 24 kOhm
* TARGET is VMID at 27 C (2 mV above it at tt), so the slices' centres fall with heat and
* cancel most of the oscillator's fall: at the lock point, 10 K hotter, -24 ppm/K at tt (model
* bench, was -62); at fixed VCTRL -18, -18 and +21 ppm/K at tt, ss and ff (hand oscillator
* deck, was -60, -70 and -14)
XRTT DH TARGET sky130_fd_pr__res_generic_po w=2 l=1810
XRTB TARGET VSS VSS sky130_fd_pr__res_xhigh_po w=1 l=24
XCTT TARGET VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* error amplifier, first stage: RS against TARGET
* VB_VAR sits 6 to 180 mV below VDD, where any output device runs near or in triode; this
* stage's gain keeps RS on TARGET there.
XMAT TAIL NG VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.93 as=0.93 pd=7.18 ps=7.18
* 32 um a side: at 8 um its flicker and thermal noise led VB_VAR's
XMA1 MIRROR RS TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 STAGE TARGET TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 STAGE MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage: its gate swings to near VSS, so VB_VAR reaches within 6 mV of VDD (ss, 1.71 V)
XMO VB_VAR STAGE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 15 uA beside the ladder's 5 uA sets the output stage's gm
XMOS VB_VAR QUIET VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.70 as=0.70 pd=5.38 ps=5.38
* Miller 3.2 pF with 20 kOhm: without the resistor VB_VAR's noise peaked at 2 to 3 MHz
* (hand noise deck, tt, schematic)
XCMI STAGE ZERO sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRZ ZERO VB_VAR VSS sky130_fd_pr__res_high_po w=1 l=60
* with rq_qvco's 20 pF
XCV VB_VAR VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* output stage off with EN low
XMOO STAGE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
CW17 TAIL VSS 3f
CW18 MIRROR VSS 3f
CW19 STAGE VSS 5f
CW20 TARGET VSS 8f
CW21 QUIET VSS 3f
CW22 DEGEN VSS 3f
CW23 ZERO VSS 2f
CW24 VAMP VSS 10f
* operating point starts with VB_VAR near VDD, a guard: with an xhigh_po ladder on VB_VAR a plain
* op found a false solution, its tap hundreds of volts below VSS (full oscillator deck at ff,
* schematic). With rq_qvco's res_high_po ladder, benches/bias.sp finds the real point without
* this line at tt, ss and ff, 1.71 to 1.89 V, -40 to 125 C.
.nodeset v(VB_VAR)=1.7 v(RS)=0.9 v(STAGE)=0.7
.ends rq_bias
