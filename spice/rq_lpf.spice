* rq_lpf loop filter

.subckt rq_lpf VCTRL VC1 VSS
* zero resistor: one unit of w=1 l=29.6 res_high_po, 10.0 kOhm with its head in an
* operating-point run of the schematic at tt. rq_cp's Rref and reference ladder are made of
* the same unit, so Icp R follows VDD alone.
XR1 VCTRL VC1 VSS sky130_fd_pr__res_high_po w=1 l=29.6
* integrating capacitor: 100 pF as 79 MIM units of 25 um x 25 um, 1.265 pF each in an
* AC run of the schematic at tt
XC1 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=79 m=79
* ripple capacitor: 0.25 pF; the four varactor slices put 3.9 to 5.6 pF on VCTRL (model bench's
* step on the drawn core, whole CI run of deb8cb7), most of C2 already. With 1 pF the node held
* 6.8 pF at ss and the peaking reached 2.12 dB at 102 MHz (model bench on fa9e49e); with 0.25 pF
* the whole CI run read 1.73 dB there
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* wire load estimates
CW1 VCTRL VSS 20f
CW2 VC1 VSS 30f
.ends rq_lpf
