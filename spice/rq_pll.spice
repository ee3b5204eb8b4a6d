* rq_pll top netlist

.subckt rq_pll VDD VSS REF CK0 CK90 CK180 CK270 DIVCK PHOK AMPHI VLO VHI B0 B1 B2 A0 A1 A2 A3 EN BIASEN
+ CPEN HOLD TRIM0 TRIM1 iq=0

* reference buffer
XREF1 REF VSS VSS VDD VDD REFB sky130_fd_sc_hd__inv_2
XREF2 REFB VSS VSS VDD VDD REFI sky130_fd_sc_hd__inv_4

* bias
XBIAS VDD VSS BIASEN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* oscillator and its coils
XVCO VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDD rq_coil
* iq presets the Q coil's current for a bench's start in quadrature
XLQ QP QN VDD rq_coil i0={iq}

* amplitude detector, clocked by the buffered reference
XAMP VDD VSS IP IN QP QN REFI EN AMPHI VB_BUF VAMP NB_CML rq_amp

* output buffers
XB0 VDD VSS IP IN CK0 VB_BUF NB_CML rq_buf
XB180 VDD VSS IN IP CK180 VB_BUF NB_CML rq_buf
XB90 VDD VSS QP QN CK90 VB_BUF NB_CML rq_buf
XB270 VDD VSS QN QP CK270 VB_BUF NB_CML rq_buf

* feedback divider, with the dummy load on Q
XD2 VDD VSS IP IN DIV2 VB_DIV NB_CML rq_div2
XDD VDD VSS QP QN VB_DIV NB_CML rq_divdummy
XD16 VDD VSS DIV2 DIVCK rq_div16

* phase detector, pump, filter, monitor
XPFD VDD VSS REFI DIVCK UP UPB DN DNB PHOK rq_pfd
XCP VDD VSS UP UPB DN DNB VCTRL VC1 NB_CP VMID HOLD CPEN TRIM0 TRIM1 rq_cp
XLPF VCTRL VC1 VSS rq_lpf
XMON VDD VSS VCTRL EN VLO VHI rq_vmon

* top-level wire loads, estimated from the floorplan
CW1 REFI VSS 10f
CW2 DIVCK VSS 15f
CW3 DIV2 VSS 10f
CW4 VCTRL VSS 40f
CW5 UP VSS 5f
CW6 DN VSS 5f
CW7 UPB VSS 5f
CW8 DNB VSS 5f
CW9 VMID VSS 30f
CW10 NB_TAIL VSS 30f
CW11 NB_CML VSS 40f
CW12 VB_BUF VSS 30f
CW13 VB_DIV VSS 20f
CW14 VB_VAR VSS 20f
CW15 VC1 VSS 20f
CW16 AMPHI VSS 5f
CW17 VAMP VSS 10f
CW18 PHOK VSS 15f
.ends rq_pll
