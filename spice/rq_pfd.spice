* rq_pfd phase-frequency detector

.subckt rq_pfd VDD VSS REF DIV UP UPB DN DNB PHOK

* edge flip-flops
XFU REF VDD RB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1
XFD DIV VDD RB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1

* reset
* RESET_B must stay low until a flip-flop's master has cleared, or with its clock still high Q
* rises again and the detector fires over and over. With the cells as laid out that takes 306 ps
* at tt and 463 ps at ss, 1.71 V and -40 C (benches/reset_minimum.py), longer than the
* flip-flop's reset-to-Q and one gate. So RESET_B falls one gate after both Q are high, which
* keeps the overlap of UP and DN, and with it the pump's noise and spur, short, and rises only
* once a copy of the request delayed by three inverters has gone too. The pulse is 1.76 to 2.1
* times the minimum over process, supply and temperature (pfd_pulses bench, whole CI run of
* eb93c37, schematic with the kit's cells as laid out).
* a21oi_2: NOR of both Q high and the delayed copy, a sharp edge into both RESET_B pins
XRB QU QD XD VSS VSS VDD VDD RB sky130_fd_sc_hd__a21oi_2
* the delayed copy: a nand2_1 and inv_1s, each driving one gate, since only their delay counts
XRN QU QD VSS VSS VDD VDD RN sky130_fd_sc_hd__nand2_1
XRD1 RN VSS VSS VDD VDD RD1 sky130_fd_sc_hd__inv_1
XRD2 RD1 VSS VSS VDD VDD RD2 sky130_fd_sc_hd__inv_1
XRD3 RD2 VSS VSS VDD VDD XD sky130_fd_sc_hd__inv_1

* output drivers
* The pump's switches conduct only within 0.3 V of a rail, so every switch gate is driven by an
* inv_4 or inv_2 for sharp edges. UP follows UPB and DNB follows DN: each pump current reaches OUT
* before it leaves its dump and leaves OUT before it returns there.
XOU1 QU VSS VSS VDD VDD UA sky130_fd_sc_hd__inv_2
XOU2 UA VSS VSS VDD VDD UC sky130_fd_sc_hd__inv_2
XOU3 UC VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_4
XOU4 UPB VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2
XOD1 QD VSS VSS VDD VDD DM sky130_fd_sc_hd__inv_2
XOD2 DM VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_4
XOD3 DN VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2

* phase window
* ACT is high while UP or DN is; it taps the drivers' first stages so that neither the reset
* path nor the pump's switches carry its load.
XWA UA DM VSS VSS VDD VDD ACT sky130_fd_sc_hd__nand2_2
XWB ACT VSS VSS VDD VDD ACTB sky130_fd_sc_hd__inv_1
* ACT delayed by the RC of res_high_po and MIM: 0.69 R C is about 0.95 ns, set so that UP or DN
* of about 1 ns trips at tt. The RC tracks the resistor and capacitor corners alone, within
* about -+25 % over ss and ff, where a chain of kit delay cells would spread 2.8 to 1.
XWR ACT LATE VSS sky130_fd_pr__res_high_po w=0.35 l=9.7
XWC LATE VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XWD LATE VSS VSS VDD VDD LATEB sky130_fd_sc_hd__inv_1
* PHOK latched as ACT falls, once a comparison: low when ACT outlasted the RC. LATEB rises a
* whole RC after ACT falls, so the flip-flop's hold is met.
XWF ACTB LATEB VSS VSS VDD VDD PHOK sky130_fd_sc_hd__dfxtp_1

* wire load estimates
CW1 QU VSS 3f
CW2 QD VSS 3f
CW3 RB VSS 4f
CW18 RN VSS 1f
CW19 RD1 VSS 1f
CW20 RD2 VSS 1f
CW21 XD VSS 2f
CW4 REF VSS 4f
CW5 DIV VSS 4f
CW6 UP VSS 5f
CW7 UPB VSS 5f
CW8 DN VSS 5f
CW9 DNB VSS 5f
CW10 DM VSS 3f
CW11 UA VSS 3f
CW12 UC VSS 2f
CW13 ACT VSS 3f
CW14 ACTB VSS 2f
CW15 LATE VSS 2f
CW16 LATEB VSS 2f
CW17 PHOK VSS 3f
.ends rq_pfd
