Rhizo-Quad divider bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rq_bias.spice
.include ../spice/rq_div2.spice
.include ../spice/rq_divdummy.spice
.include ../spice/rq_div16.spice

.csparam vdd = {vdd}
* tank swing per side, peak: benches/div.py sets rq_amp's threshold and 0.35 V, the swings that
* the calibration leaves
.param amp = 0.55
.csparam amp = {amp}
.option method=trap
* KLU in place of Sparse: the same solution in less CPU (qvco_quad printed the same figures to seven
* digits in 58 % of the time, hand runs at tt, schematic)
.option klu

* supplies, one a block
VBIAS VDDB 0 {vdd}
VDIV2 VDD2 0 {vdd}
VDUMMY VDDD 0 {vdd}
VDIV16 VDD16 0 {vdd}
VLOAD VDDL 0 {vdd}

* bias
XBIAS VDDB 0 VDDB NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* tank stand-in
* The tank sits at VDD and swings amp a side. About 190 Ohm of kit resistor stands in
* for the source impedance of a tank half near resonance.
VTP TP 0 sin({vdd} {amp} 3.2e9 0 0 0)
VTN TN 0 sin({vdd} {amp} 3.2e9 0 0 180)
XRTP TP RP 0 sky130_fd_pr__res_high_po w=3 l=0.5
XRTN TN RN 0 sky130_fd_pr__res_high_po w=3 l=0.5
XRQP TP RQP 0 sky130_fd_pr__res_high_po w=3 l=0.5
XRQN TN RQN 0 sky130_fd_pr__res_high_po w=3 l=0.5
* ammeters for the input load
VMIP RP INP 0
VMIN RN INN 0
VMQP RQP QP 0
VMQN RQN QN 0

* divider on I, dummy on Q
XDIV2 VDD2 0 INP INN DIV2 VB_DIV NB_CML rq_div2
XDUMMY VDDD 0 QP QN VB_DIV NB_CML rq_divdummy
XDIV16 VDD16 0 DIV2 DIVCK rq_div16

* load with the PFD flip-flop clock
XLOAD DIVCK VDDL VDDL 0 0 VDDL VDDL LOADQ sky130_fd_sc_hd__dfrtp_1

* top-level wire loads
CW1 DIV2 0 10f
CW2 DIVCK 0 15f

.control
* sweep the input, 160 cycles at 40 steps a cycle: 80 steps read the same division at every
* frequency, the delay within 0.5 ps and the loads within 0.03 fF (tt, hand runs)
* The figures f_min_ghz and f_max_ghz can reach no further than the ends of this list.
foreach f 2.0e9 2.6e9 3.2e9 4.0e9 4.6e9 5.2e9
  echo "div: input $f Hz"
  alter @vtp[sin] = [ $&vdd $&amp $f 0 0 0 ]
  alter @vtn[sin] = [ $&vdd $&amp $f 0 0 180 ]
  let tstep = 1/(40*$f)
  let tstop = 160/$f
  tran $&tstep $&tstop 0 $&tstep
  wrdata div_$f v(inp) v(inn) v(xdiv2.qp) v(xdiv2.qn) v(div2) v(xdiv16.c2) v(xdiv16.c3) v(xdiv16.c4) v(divck) i(vdiv2) i(vdiv16) i(vdummy) i(vmip) i(vmin) v(qp) v(qn) i(vmqp) i(vmqn)
  rusage time
  destroy all
end
.endc
.end
