Rhizo-Quad QVCO quadrature bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rq_bias.spice
.include ../spice/rq_coil.spice
.include ../spice/rq_qvco.spice
.include ../spice/rq_buf.spice
.include ../spice/rq_div2.spice
.include ../spice/rq_divdummy.spice
.include ../spice/rq_lpf.spice
.include ../spice/rq_amp.spice

.csparam vdd = {vdd}
.option method=trap
* KLU in place of Sparse: the same solution in less CPU (qvco_quad printed the same figures to seven
* digits in 58 % of the time, hand runs at tt, schematic)
.option klu

* supplies: oscillator with its coils, buffers, the rest
VQ VDDQ 0 {vdd}
VBUF VDDB 0 {vdd}
VDD VDD 0 {vdd}

* amplitude code and HOLD: benches/qvco_quad.py sets them to the code that the calibration reaches
* in band 011, with HOLD low (the tail filter in) as in the locked loop, or HOLD high in the
* search's trials; a hand run of this deck takes the search's start code
.param a0=0 a1=0 a2=0 a3=1 hold=0

* enable, band 011, amplitude code and HOLD through 1.3 kOhm of kit resistor
VEN ENS 0 {vdd}
XREN ENS EN 0 sky130_fd_pr__res_high_po w=1 l=3
VB0 B0S 0 {vdd}
VB1 B1S 0 {vdd}
VB2 B2S 0 0
XRB0 B0S B0 0 sky130_fd_pr__res_high_po w=1 l=3
XRB1 B1S B1 0 sky130_fd_pr__res_high_po w=1 l=3
XRB2 B2S B2 0 sky130_fd_pr__res_high_po w=1 l=3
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

* control voltage held at the window centre, as the pump holds it during band search, with the filter
XRC VMID VCTRL 0 sky130_fd_pr__res_high_po w=1 l=3
XLPF VCTRL VC1 0 rq_lpf

* bias
XBIAS VDD 0 EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* oscillator and its coils
XVCO VDDQ 0 IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDDQ rq_coil
XLQ QP QN VDDQ rq_coil

* the amplitude detector on the four tank nodes as in the loop, its clock held low through a kit
* resistor
XAMP VDD 0 IP IN QP QN CKA EN AMPHI VB_BUF VAMP NB_CML rq_amp
XRCK CKA 0 0 sky130_fd_pr__res_high_po w=1 l=3

* next stages: four buffers into 20 fF, the divider on I and its dummy on Q
XB0 VDDB 0 IP IN CK0 VB_BUF NB_CML rq_buf
XB180 VDDB 0 IN IP CK180 VB_BUF NB_CML rq_buf
XB90 VDDB 0 QP QN CK90 VB_BUF NB_CML rq_buf
XB270 VDDB 0 QN QP CK270 VB_BUF NB_CML rq_buf
XC0 CK0 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC90 CK90 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC180 CK180 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XC270 CK270 0 sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15
XD2 VDD 0 IP IN DIV2 VB_DIV NB_CML rq_div2
XDD VDD 0 QP QN VB_DIV NB_CML rq_divdummy
* the TSPC chain's first clock input
XL16 DIV2 0 0 VDD VDD DIVL sky130_fd_sc_hd__inv_1

* top-level wire loads
CW1 DIV2 0 10f
CW2 VCTRL 0 40f
CW3 VAMP 0 10f

* start both tanks with a coil current, so the run skips the growth from rest
.ic v(IP)={vdd+0.05} v(IN)={vdd-0.05} v(QP)={vdd+0.05} v(QN)={vdd-0.05}
.save i(vq) i(vbuf) v(ip) v(in) v(qp) v(qn) v(ck0) v(ck90) v(ck180) v(ck270) v(xvco.gip) v(xvco.gin)
+ v(xvco.gqp) v(xvco.gqn) v(xvco.sip) v(xvco.sin) v(xvco.sqp) v(xvco.sqn)

.control
* 20 ns at 100 steps a cycle of 3.5 GHz, kept from 12 ns; 200 steps a cycle read the same (schematic)
* quad_err_deg, coupling_margin and phi to the printed digit at tt, ss and ff (one sample each)
echo "qvco_quad: band 011 at the window centre"
tran 2.86p 20n 12n 2.86p
wrdata quad v(ip) v(in) v(qp) v(qn) v(ck0) v(ck90) v(ck180) v(ck270) v(xvco.gip) v(xvco.gin)
+ v(xvco.gqp) v(xvco.gqn) v(xvco.sip) v(xvco.sin) v(xvco.sqp) v(xvco.sqn)
meas tran iq avg i(vq) from=16n to=20n
meas tran ib avg i(vbuf) from=16n to=20n
let qvco_ma = -iq * 1e3
let buf_ma = -ib * 1e3 / 4
print qvco_ma buf_ma
rusage time
.endc
.end
