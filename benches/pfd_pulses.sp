pfd pulses: UP and DN pulses in each comparison over the divided clock's offsets
* signoff supplies the kit's models and standard cells and the project's cells

* timing: reference period, first edge, source edge, offset step
.param tp = {1u/fref_mhz}
.param t0 = 6n
.param te = 100p
.param st = 25p

* supply and bias
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* reference as rq_pll takes it: a kit inverter for the source's driver, then rq_pll's buffer,
* its wire and rq_amp's clock input, the detector resting at the tanks' DC
VREFS REFS 0 pulse({vdd} 0 {t0-te/2} {te} {te} {tp/2-te} {tp})
XRD REFS 0 0 VDD VDD REF sky130_fd_sc_hd__inv_1
XREF1 REF 0 0 VDD VDD REFB sky130_fd_sc_hd__inv_2
XREF2 REFB 0 0 VDD VDD REFI sky130_fd_sc_hd__inv_4
CWREF REFI 0 10f
XAMP VDD 0 VDD VDD VDD VDD REFI VDD AMPHI VB_BUF VAMP NB_CML rq_amp

* divided clock through a kit inverter pair, as rq_div16's output drives it, and its wire
* Three aligned cycles, then the source 250 ps early to 250 ps late in 25 ps steps, then 1 ns
* each way. The chains' delays differ, so the script reads each offset at the detector's inputs.
.param o1 = {-10*st}
VDIVS DIVS 0 pwl(
+ 0 0 {t0+0*tp-te/2} 0 {t0+0*tp+te/2} {vdd} {t0+0*tp+tp/2-te/2} {vdd} {t0+0*tp+tp/2+te/2} 0
+ {t0+1*tp-te/2} 0 {t0+1*tp+te/2} {vdd} {t0+1*tp+tp/2-te/2} {vdd} {t0+1*tp+tp/2+te/2} 0
+ {t0+2*tp-te/2} 0 {t0+2*tp+te/2} {vdd} {t0+2*tp+tp/2-te/2} {vdd} {t0+2*tp+tp/2+te/2} 0
+ {t0+3*tp+o1+0*st-te/2} 0 {t0+3*tp+o1+0*st+te/2} {vdd} {t0+3*tp+tp/2-te/2} {vdd} {t0+3*tp+tp/2+te/2} 0
+ {t0+4*tp+o1+1*st-te/2} 0 {t0+4*tp+o1+1*st+te/2} {vdd} {t0+4*tp+tp/2-te/2} {vdd} {t0+4*tp+tp/2+te/2} 0
+ {t0+5*tp+o1+2*st-te/2} 0 {t0+5*tp+o1+2*st+te/2} {vdd} {t0+5*tp+tp/2-te/2} {vdd} {t0+5*tp+tp/2+te/2} 0
+ {t0+6*tp+o1+3*st-te/2} 0 {t0+6*tp+o1+3*st+te/2} {vdd} {t0+6*tp+tp/2-te/2} {vdd} {t0+6*tp+tp/2+te/2} 0
+ {t0+7*tp+o1+4*st-te/2} 0 {t0+7*tp+o1+4*st+te/2} {vdd} {t0+7*tp+tp/2-te/2} {vdd} {t0+7*tp+tp/2+te/2} 0
+ {t0+8*tp+o1+5*st-te/2} 0 {t0+8*tp+o1+5*st+te/2} {vdd} {t0+8*tp+tp/2-te/2} {vdd} {t0+8*tp+tp/2+te/2} 0
+ {t0+9*tp+o1+6*st-te/2} 0 {t0+9*tp+o1+6*st+te/2} {vdd} {t0+9*tp+tp/2-te/2} {vdd} {t0+9*tp+tp/2+te/2} 0
+ {t0+10*tp+o1+7*st-te/2} 0 {t0+10*tp+o1+7*st+te/2} {vdd} {t0+10*tp+tp/2-te/2} {vdd} {t0+10*tp+tp/2+te/2} 0
+ {t0+11*tp+o1+8*st-te/2} 0 {t0+11*tp+o1+8*st+te/2} {vdd} {t0+11*tp+tp/2-te/2} {vdd} {t0+11*tp+tp/2+te/2} 0
+ {t0+12*tp+o1+9*st-te/2} 0 {t0+12*tp+o1+9*st+te/2} {vdd} {t0+12*tp+tp/2-te/2} {vdd} {t0+12*tp+tp/2+te/2} 0
+ {t0+13*tp+o1+10*st-te/2} 0 {t0+13*tp+o1+10*st+te/2} {vdd} {t0+13*tp+tp/2-te/2} {vdd} {t0+13*tp+tp/2+te/2} 0
+ {t0+14*tp+o1+11*st-te/2} 0 {t0+14*tp+o1+11*st+te/2} {vdd} {t0+14*tp+tp/2-te/2} {vdd} {t0+14*tp+tp/2+te/2} 0
+ {t0+15*tp+o1+12*st-te/2} 0 {t0+15*tp+o1+12*st+te/2} {vdd} {t0+15*tp+tp/2-te/2} {vdd} {t0+15*tp+tp/2+te/2} 0
+ {t0+16*tp+o1+13*st-te/2} 0 {t0+16*tp+o1+13*st+te/2} {vdd} {t0+16*tp+tp/2-te/2} {vdd} {t0+16*tp+tp/2+te/2} 0
+ {t0+17*tp+o1+14*st-te/2} 0 {t0+17*tp+o1+14*st+te/2} {vdd} {t0+17*tp+tp/2-te/2} {vdd} {t0+17*tp+tp/2+te/2} 0
+ {t0+18*tp+o1+15*st-te/2} 0 {t0+18*tp+o1+15*st+te/2} {vdd} {t0+18*tp+tp/2-te/2} {vdd} {t0+18*tp+tp/2+te/2} 0
+ {t0+19*tp+o1+16*st-te/2} 0 {t0+19*tp+o1+16*st+te/2} {vdd} {t0+19*tp+tp/2-te/2} {vdd} {t0+19*tp+tp/2+te/2} 0
+ {t0+20*tp+o1+17*st-te/2} 0 {t0+20*tp+o1+17*st+te/2} {vdd} {t0+20*tp+tp/2-te/2} {vdd} {t0+20*tp+tp/2+te/2} 0
+ {t0+21*tp+o1+18*st-te/2} 0 {t0+21*tp+o1+18*st+te/2} {vdd} {t0+21*tp+tp/2-te/2} {vdd} {t0+21*tp+tp/2+te/2} 0
+ {t0+22*tp+o1+19*st-te/2} 0 {t0+22*tp+o1+19*st+te/2} {vdd} {t0+22*tp+tp/2-te/2} {vdd} {t0+22*tp+tp/2+te/2} 0
+ {t0+23*tp+o1+20*st-te/2} 0 {t0+23*tp+o1+20*st+te/2} {vdd} {t0+23*tp+tp/2-te/2} {vdd} {t0+23*tp+tp/2+te/2} 0
+ {t0+24*tp-1n-te/2} 0 {t0+24*tp-1n+te/2} {vdd} {t0+24*tp+tp/2-te/2} {vdd} {t0+24*tp+tp/2+te/2} 0
+ {t0+25*tp+1n-te/2} 0 {t0+25*tp+1n+te/2} {vdd} {t0+25*tp+tp/2-te/2} {vdd} {t0+25*tp+tp/2+te/2} 0
+ {t0+26*tp-te/2} 0 {t0+26*tp+te/2} {vdd} {t0+26*tp+tp/2-te/2} {vdd} {t0+26*tp+tp/2+te/2} 0)
XDV1 DIVS 0 0 VDD VDD DIVB sky130_fd_sc_hd__inv_1
XDV2 DIVB 0 0 VDD VDD DIVCK sky130_fd_sc_hd__inv_2
CWDIV DIVCK 0 15f

* detector, pump at its default code, filter and the oscillator's load on VCTRL
XPFD VDD 0 REFI DIVCK UP UPB DN DNB PHOK rq_pfd
XPHL PHOK 0 0 VDD VDD PHOKL sky130_fd_sc_hd__buf_1
CWPHOK PHOK 0 15f
XCP VDD 0 UP UPB DN DNB VCTRL VC1 NB_CP VMID 0 VDD VDD 0 rq_cp
XLPF VCTRL VC1 0 rq_lpf
* 5.6 pF, the varactor slices' largest load on VCTRL (model bench at tt, 5.63 pF, whole CI run
* of eb93c37, extraction), as kit MIM
XCV VCTRL 0 sky130_fd_pr__cap_mim_m3_1 w=52.9 l=52.9

* VCTRL near the lock points, 0.528 VDD
.ic v(VCTRL)={0.528*vdd} v(VC1)={0.528*vdd}

.control
tran 5p 290n 0 20p
wrdata pulses_wave.txt v(REFI) v(DIVCK) v(UP) v(DN) v(XPFD.RB) v(PHOK)
.endc
.end
