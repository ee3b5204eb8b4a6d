Rhizo-Quad QVCO core alone: its highest band's frequency, swing and quadrature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rq_bias.spice
.include ../spice/rq_coil.spice
.include ../spice/rq_qvco.spice
.include ../spice/rq_buf.spice
.include ../spice/rq_div2.spice
.include ../spice/rq_divdummy.spice
.include ../spice/rq_amp.spice

* The drawn core (its extraction, the one cell that signoff/rq_qvco.toml supplies) with its
* coils as pi models outside it, biased by rq_bias, and as its load the inputs of the four
* buffers and of the divider and its dummy; the deck includes those cells' schematics itself. Band 000 with VCTRL at the top of the pump's window (VDD - 0.45 V): the row
* drawn_tune_high. The buffers drive their 20 fF sampler inputs and the divider the first TSPC
* gate, so each input sees the swing and the Miller load that it sees in the loop.

.csparam vdd = {vdd}
.option method=trap
* KLU in place of Sparse: the same solution in less CPU
.option klu

* amplitude code and HOLD: benches/qvco_alone.py sets them to the code that the calibration
* reaches in band 000 (its trials with VCTRL at VMID and HOLD high), then measures with HOLD low
* (the tail filter in) as in the locked loop; a hand run of this deck takes the search's start code
.param a0=0 a1=0 a2=0 a3=1 hold=0

* supply
VSUP VSUP 0 {vdd}

* enable high, band code 000, amplitude code and HOLD through 1.3 kOhm of kit resistor, as from
* the logic
VEN ENS 0 {vdd}
XREN ENS EN 0 sky130_fd_pr__res_high_po w=1 l=3
XRB0 0 B0 0 sky130_fd_pr__res_high_po w=1 l=3
XRB1 0 B1 0 sky130_fd_pr__res_high_po w=1 l=3
XRB2 0 B2 0 sky130_fd_pr__res_high_po w=1 l=3
VA0 A0S 0 {a0 * vdd}
VA1 A1S 0 {a1 * vdd}
VA2 A2S 0 {a2 * vdd}
VA3 A3S 0 {a3 * vdd}
VHOLD HOLDS 0 {hold * vdd}
XRA0 A0S A0 0 sky130_fd_pr__res_high_po w=1 l=3
XRA1 A1S A1 0 sky130_fd_pr__res_high_po w=1 l=3
XRA2 A2S A2 0 sky130_fd_pr__res_high_po w=1 l=3
XRA3 A3S A3 0 sky130_fd_pr__res_high_po w=1 l=3
XRHOLD HOLDS HOLD 0 sky130_fd_pr__res_high_po w=1 l=3

* control voltage at the window's top through 0.1 kOhm of kit resistor, with the pump's 40 fF of
* wiring; the loop filter's capacitors hold it in the loop, a stiff source does here
VCTL CTLS 0 {vdd - 0.45}
XRC CTLS VCTRL 0 sky130_fd_pr__res_high_po w=5 l=1.5
CW2 VCTRL 0 40f

* bias
XBIAS VSUP 0 EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* the core and its coils
XVCO VSUP 0 IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VSUP rq_coil
XLQ QP QN VSUP rq_coil

* the amplitude detector on the four tank nodes as in the loop, its clock held low through a kit
* resistor
XAMP VSUP 0 IP IN QP QN CKA EN AMPHI VB_BUF VAMP NB_CML rq_amp
XRCK CKA 0 0 sky130_fd_pr__res_high_po w=1 l=3
CW3 VAMP 0 10f

* its other load: four buffers into 20 fF, the divider on I and its dummy on Q
XB0 VSUP 0 IP IN CK0 VB_BUF NB_CML rq_buf
XB180 VSUP 0 IN IP CK180 VB_BUF NB_CML rq_buf
XB90 VSUP 0 QP QN CK90 VB_BUF NB_CML rq_buf
XB270 VSUP 0 QN QP CK270 VB_BUF NB_CML rq_buf
XC0 CK0 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC90 CK90 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC180 CK180 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC270 CK270 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XD2 VSUP 0 IP IN DIV2 VB_DIV NB_CML rq_div2
XDD VSUP 0 QP QN VB_DIV NB_CML rq_divdummy
XL16 DIV2 0 0 VSUP VSUP DIVL sky130_fd_sc_hd__inv_1
CW1 DIV2 0 10f

* start both tanks off balance, so the run skips the growth from rest
.ic v(IP)={vdd+0.05} v(IN)={vdd-0.05} v(QP)={vdd+0.05} v(QN)={vdd-0.05}

.control
* 30 ns at 100 steps of a 3.9 GHz cycle, kept from 20 ns; the script reads the last 4 ns, so a
* core whose swing decays after its start shows it, and the tanks' phases have settled
let step = 1 / (100 * 3.9e9)
set tstep = $&step
tran $tstep 30n 20n $tstep
wrdata alone v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
