rq_vmon thresholds and hysteresis
* signoff supplies the kit's models and standard cells and the project's cells

* Each monitor sees a triangle of 11 us a side, 10 mV/us, across one threshold: the
* comparators' delay of about 0.1 us moves a trip by about 1 mV.
.param ramp = 11u
.param lead = 1u

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VL VL 0 pwl(0 0.45 {lead} 0.45 {lead+ramp} 0.56 {lead+2*ramp} 0.45)
VH VH 0 pwl(0 {vdd-0.505} {lead} {vdd-0.505} {lead+ramp} {vdd-0.395} {lead+2*ramp} {vdd-0.505})
* each control node as in the loop: the filter's 10 kOhm unit to the ramp, C2 and the
* oscillator's measured 3.26 pF, as kit MIM
XRL VL VCL 0 sky130_fd_pr__res_high_po w=1 l=29.6
XRH VH VCH 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCL2 VCL 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCH2 VCH 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLV VCL 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3
XCHV VCH 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3
XMONL VDD 0 VCL EN VLO1 VHI1 rq_vmon
XMONH VDD 0 VCH EN VLO2 VHI2 rq_vmon
* the logic's synchroniser inputs
XSL VLO1 0 0 VDD VDD SL sky130_fd_sc_hd__inv_1
XSH VHI2 0 0 VDD VDD SH sky130_fd_sc_hd__inv_1

.control
tran 1n 23u 0 2n
wrdata vmon_wave.txt v(vcl) v(vlo1) v(vch) v(vhi2)
.endc
.end
