rq_bias varactor bias against temperature
* Run by hand from a run folder whose .spiceinit holds set num_threads=1, set ng_nomodcheck
* and set ngbehavior=hsa: ngspice -b PROJECT/benches/bias.sp. Other corners: change the
* section on the .lib line (ss, ff) and vdd (1.71, 1.89). Prints, at each temperature, the
* replica's source, its target, VMID, the source's distance from VMID, VB_VAR and the supply
* current; then at 27 C the noise on VB_VAR and the time from EN to the replica's source within
* 3 mV of its end.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rq_bias.spice
.param vdd=1.8
.csparam vdd = {vdd}

* supply, and EN through 1.3 kOhm as from the logic
VDD VDD 0 {vdd} ac 0
VEN ENS 0 pulse({vdd} {vdd} 100n 1n 1n 1 2)
XREN ENS EN 0 sky130_fd_pr__res_high_po w=1 l=4
XBIAS VDD 0 EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* VB_VAR's load in rq_qvco: the ladder to its 0.75 and 0.66 taps, their 15 pF and VB_VAR's
* 20 pF of MIM, eight slice gates through 11.7 kOhm
XRVT VB_VAR VBV2 0 sky130_fd_pr__res_high_po w=1 l=175
XRVM VBV2 VBV3 0 sky130_fd_pr__res_high_po w=1 l=63
XRVB VBV3 0 0 sky130_fd_pr__res_high_po w=1 l=462
XCVB VBV2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=3 m=3
XCVC VBV3 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=3 m=3
XCVA VB_VAR 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 mult=4 m=4
XRG1 VB_VAR G1 0 sky130_fd_pr__res_high_po w=1 l=36
XRG2 VB_VAR G2 0 sky130_fd_pr__res_high_po w=1 l=36
XRG3 VB_VAR G3 0 sky130_fd_pr__res_high_po w=1 l=36
XRG4 VB_VAR G4 0 sky130_fd_pr__res_high_po w=1 l=36
XRG5 VB_VAR G5 0 sky130_fd_pr__res_high_po w=1 l=36
XRG6 VB_VAR G6 0 sky130_fd_pr__res_high_po w=1 l=36
XRG7 VB_VAR G7 0 sky130_fd_pr__res_high_po w=1 l=36
XRG8 VB_VAR G8 0 sky130_fd_pr__res_high_po w=1 l=36
* each gate's coupling and varactor capacitance, about 0.45 pF
XCG1 G1 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG2 G2 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG3 G3 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG4 G4 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG5 G5 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG6 G6 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG7 G7 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCG8 G8 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* the pump's VMID follower gate and the top netlist's wires
CW1 VMID 0 30f
CW2 VB_VAR 0 20f

.control
echo "bias: operating point at each temperature"
* one operating point a temperature
foreach temperature -40 -10 27 60 95 125
  option temp = $temperature
  op
  let source_mv = 1000 * (v(xbias.rs) - v(vmid))
  let supply_ua = -1e6 * i(vdd)
  echo "bias: $temperature C"
  print v(xbias.rs) v(xbias.target) v(vmid) source_mv v(vb_var) supply_ua
  destroy all
end
echo "bias: noise on VB_VAR at 27 C"
option temp = 27
noise v(vb_var) vdd dec 1 10k 10meg
setplot noise1
print onoise_spectrum
echo "bias: EN rising at 100 ns, 27 C"
alter @ven[pulse] = [ 0 $&vdd 100n 1n 1n 1 2 ]
tran 2n 3u 0 2n
meas tran source_end find v(xbias.rs) at=3u
let distance = abs(v(xbias.rs) - source_end)
meas tran settled when distance=3m fall=last
let settle_us = (settled - 100n) * 1e6
print source_end settle_us
.endc
.end
