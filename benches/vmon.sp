rq_vmon thresholds, hysteresis, start and supply current
* signoff supplies the kit's models and standard cells and the project's cells

* EN rises at 0.5 us with four monitors' control nodes held 12 to 25 mV from a trip level:
* below the window, above it, and inside it near each edge, so that from a cold start every
* flag must come right with each threshold settled to within that margin. From 6.5 us the
* first two see ramps of 10 mV/us across their threshold and back: the comparators' delay of
* about 0.1 us moves a trip by about 1 mV.
.param enable = 0.5u
.param edge = 0.1n
.param lead = 6.5u

* supplies: the first two monitors' own, for their current
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VDDH VDDH 0 {vdd}

* EN from a kit inverter, as the logic drives it
VENS ENS 0 pwl(0 {vdd} {enable} {vdd} {enable+edge} 0)
XEN ENS 0 0 VDD VDD EN sky130_fd_sc_hd__inv_1

* control nodes: below the window, above it, and inside it near each edge
VL VL 0 pwl(0 0.485 {lead} 0.485 {lead+7.5u} 0.56 {lead+18.5u} 0.45)
VH VH 0 pwl(0 {vdd-0.44} {lead} {vdd-0.44} {lead+6.5u} {vdd-0.505} {lead+17.5u} {vdd-0.395})
VA VA 0 0.54
VB VB 0 {vdd-0.487}
* each control node as in the loop: the filter's 10 kOhm unit to the ramp, C2 and the
* oscillator's measured 3.26 pF, as kit MIM
XRL VL VCL 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRH VH VCH 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRA VA VCA 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRB VB VCB 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCL2 VCL 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCH2 VCH 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCA2 VCA 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCB2 VCB 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLV VCL 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3
XCHV VCH 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3
XCAV VCA 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3
XCBV VCB 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3

* monitors
XMONL VDDL 0 VCL EN VLO1 VHI1 rq_vmon
XMONH VDDH 0 VCH EN VLO2 VHI2 rq_vmon
XMONA VDD 0 VCA EN VLO3 VHI3 rq_vmon
XMONB VDD 0 VCB EN VLO4 VHI4 rq_vmon

* the logic's synchroniser inputs
XSL1 VLO1 0 0 VDD VDD SL1 sky130_fd_sc_hd__inv_1
XSH1 VHI1 0 0 VDD VDD SH1 sky130_fd_sc_hd__inv_1
XSL2 VLO2 0 0 VDD VDD SL2 sky130_fd_sc_hd__inv_1
XSH2 VHI2 0 0 VDD VDD SH2 sky130_fd_sc_hd__inv_1
XSL3 VLO3 0 0 VDD VDD SL3 sky130_fd_sc_hd__inv_1
XSH3 VHI3 0 0 VDD VDD SH3 sky130_fd_sc_hd__inv_1
XSL4 VLO4 0 0 VDD VDD SL4 sky130_fd_sc_hd__inv_1
XSH4 VHI4 0 0 VDD VDD SH4 sky130_fd_sc_hd__inv_1

* KLU in place of Sparse: the same solution in less CPU
.option klu

.control
tran 1n 25u 0 2n
let supply_low = -i(vddl)
let supply_high = -i(vddh)
wrdata vmon_wave.txt v(en) v(vcl) v(vlo1) v(vhi1) v(vch) v(vhi2) v(vlo2) supply_low supply_high v(vlo3) v(vhi3) v(vlo4) v(vhi4)
.endc
.end
