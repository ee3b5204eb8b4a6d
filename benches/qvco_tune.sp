Rhizo-Quad QVCO tuning bench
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

* supply
VSUP VSUP 0 {vdd}

* enable and band code through 1.3 kOhm of kit resistor
VEN ENS 0 {vdd}
XREN ENS EN 0 sky130_fd_pr__res_high_po w=1 l=3
VB0 B0S 0 0
VB1 B1S 0 0
VB2 B2S 0 0
XRB0 B0S B0 0 sky130_fd_pr__res_high_po w=1 l=3
XRB1 B1S B1 0 sky130_fd_pr__res_high_po w=1 l=3
XRB2 B2S B2 0 sky130_fd_pr__res_high_po w=1 l=3

* amplitude code and HOLD, likewise; HOLD low, as in lock, so the tail filter is in
VA0 A0S 0 0
VA1 A1S 0 0
VA2 A2S 0 0
VA3 A3S 0 0
XRA0 A0S A0 0 sky130_fd_pr__res_high_po w=1 l=3
XRA1 A1S A1 0 sky130_fd_pr__res_high_po w=1 l=3
XRA2 A2S A2 0 sky130_fd_pr__res_high_po w=1 l=3
XRA3 A3S A3 0 sky130_fd_pr__res_high_po w=1 l=3
VHOLD HOLDS 0 0
XRHO HOLDS HOLD 0 sky130_fd_pr__res_high_po w=1 l=3

* control voltage through 0.1 kOhm of kit resistor into the loop filter
VCTL CTLS 0 pulse(0.95 0.95 8n 100p 100p 1 2)
XRC CTLS VCTRL 0 sky130_fd_pr__res_high_po w=5 l=1.5
XLPF VCTRL VC1 0 rq_lpf
* current probe: the oscillator's share of the step's charge
VPROBE VCTRL VCTRLV 0

* bias
XBIAS VSUP 0 EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* oscillator and its coils
* the oscillator and its coils on their own ammeter, for the QVCO's current
VQVCO VSUP VDDQ 0
XVCO VDDQ 0 IP IN QP QN VCTRLV B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT rq_qvco
XLI IP IN VDDQ rq_coil
XLQ QP QN VDDQ rq_coil

* next stages: four buffers into 20 fF, the divider on I and its dummy on Q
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
* the TSPC chain's first clock input
XL16 DIV2 0 0 VSUP VSUP DIVL sky130_fd_sc_hd__inv_1
* the amplitude detector, its clock held low: a load on the tanks as in the loop
XRCK 0 CKA 0 sky130_fd_pr__res_high_po w=1 l=3
XAMP VSUP 0 IP IN QP QN CKA EN AMPHI VB_BUF VAMP NB_CML rq_amp

* top-level wire loads
CW1 DIV2 0 10f
CW2 VCTRL 0 40f

* start both tanks with a coil current, so the run skips the growth from rest
.ic v(IP)={vdd+0.05} v(IN)={vdd-0.05} v(QP)={vdd+0.05} v(QN)={vdd-0.05}

* every terminal of the oscillator's 1.8 V devices, for their stress, which benches/qvco_tune.py
* lists from the netlist in place of @TERMINALS@, with the step's vectors
.save v(vmid) v(vctrl) i(vprobe) i(vqvco) v(vb_var) v(xvco.vbv2) v(xvco.vbv3) @TERMINALS@

.control
set wr_singlescale
set wr_vecnames
set stress = ( v(vctrl) i(vqvco) @TERMINALS@ )
* the amplitude code of each band, 000 first, as rq_ctrl's search reaches it against rq_amp's
* threshold (benches/qvco_tune.py finds them and writes them in place of @CODES@)
set codes = ( @CODES@ )
* the pump's rails, which benches/qvco_tune.py measures and writes in place of @RAILS@
set rails = ( @RAILS@ )
* benches/qvco_tune.py runs the bands in two processes side by side: bands with B2 = @B2@ here,
* and the VCTRL step when @STEP@ is 1
let dostep = @STEP@

* control window and its centre from the bias
op
let vcentre = v(vmid)
let vlow = 0.5
let vhigh = vdd - 0.45
let quarter = (vlow + vcentre) / 2
let threequarter = (vcentre + vhigh) / 2
set points = ( $&vlow $&quarter $&vcentre $&threequarter $&vhigh )
set centre = $&vcentre
echo "qvco_tune: window $&vlow to $&vhigh V, centre $&vcentre V"

* each band at the window's ends and centre, the middle bands at five points, then at the
* pump's rails
* A list variable's index counts from 1.
* A run is 10 ns at 50 steps a cycle; the frequency and stress are read over its last 4 ns.
foreach b2 @B2@
  foreach b1 0 1
    foreach b0 0 1
      let level0 = $b0 * vdd
      let level1 = $b1 * vdd
      let level2 = $b2 * vdd
      alter vb0 dc = $&level0
      alter vb1 dc = $&level1
      alter vb2 dc = $&level2
      let code = 4 * $b2 + 2 * $b1 + $b0
      let index = code + 1
      set entry = $&index
      set amplitude = $codes[$entry]
      let a = $amplitude
      let a3 = floor(a / 8)
      let a2 = floor((a - 8 * a3) / 4)
      let a1 = floor((a - 8 * a3 - 4 * a2) / 2)
      let a0 = a - 8 * a3 - 4 * a2 - 2 * a1
      let level0 = a0 * vdd
      let level1 = a1 * vdd
      let level2 = a2 * vdd
      let level3 = a3 * vdd
      alter va0 dc = $&level0
      alter va1 dc = $&level1
      alter va2 dc = $&level2
      alter va3 dc = $&level3
      let step = 1 / (50 * (3.9e9 - 0.12e9 * code))
      set tstep = $&step
      set indices = ( 1 3 5 )
      if code = 3 | code = 4
        set indices = ( 1 2 3 4 5 )
      end
      foreach k $indices
        set vc = $points[$k]
        alter @vctl[pulse] = [ $vc $vc 8n 100p 100p 1 2 ]
        echo "qvco_tune: band $b2$b1$b0 at $vc V, amplitude code $amplitude"
        tran $tstep 10n 0 $tstep
        wrdata tune_{$b2}{$b1}{$b0}_{$k} $stress
      end
      foreach k 1 2
        set vc = $rails[$k]
        alter @vctl[pulse] = [ $vc $vc 8n 100p 100p 1 2 ]
        echo "qvco_tune: band $b2$b1$b0 at the pump's rail $vc V, amplitude code $amplitude"
        tran $tstep 10n 0 $tstep
        wrdata rails_{$b2}{$b1}{$b0}_{$k} $stress
      end
    end
  end
end

* VCTRL capacitance and gain: a 50 mV step at 16 ns in band 011 at the centre, once the start
* has settled, then 24 ns at 100 steps a cycle, so that each cycle's period reads the gain
if dostep = 1
alter vb0 dc = $&vdd
alter vb1 dc = $&vdd
alter vb2 dc = 0
set amplitude = $codes[4]
let a = $amplitude
let a3 = floor(a / 8)
let a2 = floor((a - 8 * a3) / 4)
let a1 = floor((a - 8 * a3 - 4 * a2) / 2)
let a0 = a - 8 * a3 - 4 * a2 - 2 * a1
let level0 = a0 * vdd
let level1 = a1 * vdd
let level2 = a2 * vdd
let level3 = a3 * vdd
alter va0 dc = $&level0
alter va1 dc = $&level1
alter va2 dc = $&level2
alter va3 dc = $&level3
let vstep = $centre + 0.05
alter @vctl[pulse] = [ $centre $&vstep 16n 100p 100p 1 2 ]
let step = 1 / (100 * 3.5e9)
set tstep = $&step
echo "qvco_tune: 50 mV step on VCTRL"
tran $tstep 40n 0 $tstep
wrdata step_011 v(ip) v(in) v(vctrl) i(vprobe) v(vb_var) v(xvco.vbv2) v(xvco.vbv3)
end
rusage time
.endc
.end
