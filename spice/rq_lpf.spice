* rq_lpf loop filter

.subckt rq_lpf VCTRL VSS
* zero resistor: 20 kOhm, 61 squares of res_high_po, matched to the pump's Rref
XR1 VCTRL NZ VSS sky130_fd_pr__res_high_po w=1 l=61
* integrating capacitor: 50 pF as 40 MIM units of 25 um x 25 um
XC1 NZ VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=40 m=40
* ripple capacitor: 1 pF, pole at 8 MHz before the VCTRL load
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* wire load estimates
CW1 VCTRL VSS 20f
CW2 NZ VSS 15f
.ends rq_lpf
