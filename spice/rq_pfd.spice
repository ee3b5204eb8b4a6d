* rq_pfd phase-frequency detector

.subckt rq_pfd VDD VSS REF DIV UP UPB DN DNB PHOK

* edge flip-flops
XFU REF VDD RB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1
XFD DIV VDD RB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1

* reset
* The flip-flops' own reset-to-Q and the NAND are the reset delay: 166 ps at ff, 224 ps at tt,
* 313 ps at ss. A further inverter pair would take ss past 350 ps.
XRN QU QD VSS VSS VDD VDD RB sky130_fd_sc_hd__nand2_2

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
