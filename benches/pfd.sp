pfd dead zone, reset pulse, pump currents and phase window
* signoff supplies the kit's models and standard cells and the project's cells

* timing: reference period, first edge, source edge
.param tp = {1u/fref_mhz}
.param t0 = 6n
.param te = 80p

* supply and bias
VDD VDD 0 {vdd}
XBIAS VDD 0 VDD NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP rq_bias

* reference and divided clock, each through a kit inverter
* After three settling cycles DIV follows REF by 0, +-1, +-2, +-3, 0, +-4, +-5, +-7, 0, +-10,
* +-20, +-50, 0 and +-1000 ps. The script reads each offset at the sources, whose ramps are
* exact, because the two inverters are alike and alike loaded.
* From cycle 27 on the phase window's two ramps follow, 32 cycles each: DIV 50 ps after REF
* and 50 ps a cycle later, then 50 ps before REF and 50 ps a cycle earlier, so that the long
* signal's pulse starts at the reset pulse plus 50 ps, under 0.7 times the trip. Each ramp is
* a source of its own in series with the pattern's, at 0 V outside its own cycles.
.param dt = 50p
.param o0 = 50p
.param nr = 32
VREFS REFS 0 pulse({vdd} 0 {t0-te/2} {te} {te} {tp/2-te} {tp})
VDIVS DIVP 0 pwl(
+ 0 {vdd} {t0+0*tp-te/2} {vdd} {t0+0*tp+te/2} 0 {t0+0*tp+tp/2-te/2} 0
+ {t0+0*tp+tp/2+te/2} {vdd} {t0+1*tp-te/2} {vdd} {t0+1*tp+te/2} 0 {t0+1*tp+tp/2-te/2} 0
+ {t0+1*tp+tp/2+te/2} {vdd} {t0+2*tp-te/2} {vdd} {t0+2*tp+te/2} 0 {t0+2*tp+tp/2-te/2} 0
+ {t0+2*tp+tp/2+te/2} {vdd} {t0+3*tp-te/2} {vdd} {t0+3*tp+te/2} 0 {t0+3*tp+tp/2-te/2} 0
+ {t0+3*tp+tp/2+te/2} {vdd} {t0+4*tp+1p-te/2} {vdd} {t0+4*tp+1p+te/2} 0 {t0+4*tp+tp/2+1p-te/2} 0
+ {t0+4*tp+tp/2+1p+te/2} {vdd} {t0+5*tp-1p-te/2} {vdd} {t0+5*tp-1p+te/2} 0 {t0+5*tp+tp/2-1p-te/2} 0
+ {t0+5*tp+tp/2-1p+te/2} {vdd} {t0+6*tp+2p-te/2} {vdd} {t0+6*tp+2p+te/2} 0 {t0+6*tp+tp/2+2p-te/2} 0
+ {t0+6*tp+tp/2+2p+te/2} {vdd} {t0+7*tp-2p-te/2} {vdd} {t0+7*tp-2p+te/2} 0 {t0+7*tp+tp/2-2p-te/2} 0
+ {t0+7*tp+tp/2-2p+te/2} {vdd} {t0+8*tp+3p-te/2} {vdd} {t0+8*tp+3p+te/2} 0 {t0+8*tp+tp/2+3p-te/2} 0
+ {t0+8*tp+tp/2+3p+te/2} {vdd} {t0+9*tp-3p-te/2} {vdd} {t0+9*tp-3p+te/2} 0 {t0+9*tp+tp/2-3p-te/2} 0
+ {t0+9*tp+tp/2-3p+te/2} {vdd} {t0+10*tp-te/2} {vdd} {t0+10*tp+te/2} 0 {t0+10*tp+tp/2-te/2} 0
+ {t0+10*tp+tp/2+te/2} {vdd} {t0+11*tp+4p-te/2} {vdd} {t0+11*tp+4p+te/2} 0 {t0+11*tp+tp/2+4p-te/2} 0
+ {t0+11*tp+tp/2+4p+te/2} {vdd} {t0+12*tp-4p-te/2} {vdd} {t0+12*tp-4p+te/2} 0 {t0+12*tp+tp/2-4p-te/2} 0
+ {t0+12*tp+tp/2-4p+te/2} {vdd} {t0+13*tp+5p-te/2} {vdd} {t0+13*tp+5p+te/2} 0 {t0+13*tp+tp/2+5p-te/2} 0
+ {t0+13*tp+tp/2+5p+te/2} {vdd} {t0+14*tp-5p-te/2} {vdd} {t0+14*tp-5p+te/2} 0 {t0+14*tp+tp/2-5p-te/2} 0
+ {t0+14*tp+tp/2-5p+te/2} {vdd} {t0+15*tp+7p-te/2} {vdd} {t0+15*tp+7p+te/2} 0 {t0+15*tp+tp/2+7p-te/2} 0
+ {t0+15*tp+tp/2+7p+te/2} {vdd} {t0+16*tp-7p-te/2} {vdd} {t0+16*tp-7p+te/2} 0 {t0+16*tp+tp/2-7p-te/2} 0
+ {t0+16*tp+tp/2-7p+te/2} {vdd} {t0+17*tp-te/2} {vdd} {t0+17*tp+te/2} 0 {t0+17*tp+tp/2-te/2} 0
+ {t0+17*tp+tp/2+te/2} {vdd} {t0+18*tp+10p-te/2} {vdd} {t0+18*tp+10p+te/2} 0 {t0+18*tp+tp/2+10p-te/2} 0
+ {t0+18*tp+tp/2+10p+te/2} {vdd} {t0+19*tp-10p-te/2} {vdd} {t0+19*tp-10p+te/2} 0 {t0+19*tp+tp/2-10p-te/2} 0
+ {t0+19*tp+tp/2-10p+te/2} {vdd} {t0+20*tp+20p-te/2} {vdd} {t0+20*tp+20p+te/2} 0 {t0+20*tp+tp/2+20p-te/2} 0
+ {t0+20*tp+tp/2+20p+te/2} {vdd} {t0+21*tp-20p-te/2} {vdd} {t0+21*tp-20p+te/2} 0 {t0+21*tp+tp/2-20p-te/2} 0
+ {t0+21*tp+tp/2-20p+te/2} {vdd} {t0+22*tp+50p-te/2} {vdd} {t0+22*tp+50p+te/2} 0 {t0+22*tp+tp/2+50p-te/2} 0
+ {t0+22*tp+tp/2+50p+te/2} {vdd} {t0+23*tp-50p-te/2} {vdd} {t0+23*tp-50p+te/2} 0 {t0+23*tp+tp/2-50p-te/2} 0
+ {t0+23*tp+tp/2-50p+te/2} {vdd} {t0+24*tp-te/2} {vdd} {t0+24*tp+te/2} 0 {t0+24*tp+tp/2-te/2} 0
+ {t0+24*tp+tp/2+te/2} {vdd} {t0+25*tp+1000p-te/2} {vdd} {t0+25*tp+1000p+te/2} 0 {t0+25*tp+tp/2+1000p-te/2} 0
+ {t0+25*tp+tp/2+1000p+te/2} {vdd} {t0+26*tp-1000p-te/2} {vdd} {t0+26*tp-1000p+te/2} 0 {t0+26*tp+tp/2-1000p-te/2} 0
+ {t0+26*tp+tp/2-1000p+te/2} {vdd})
VDIVL DIVL DIVP pulse(0 {-vdd} {t0+27*tp+o0-te/2} {te} {te} {tp/2-te} {tp+dt} {nr})
VDIVE DIVS DIVL pulse(0 {-vdd} {t0+(27+nr)*tp-o0-te/2} {te} {te} {tp/2-te} {tp-dt} {nr})
XINR REFS 0 0 VDD VDD REF sky130_fd_sc_hd__inv_1
XIND DIVS 0 0 VDD VDD DIV sky130_fd_sc_hd__inv_1

* detector, pump at its default code (130 uA), filter
XPFD VDD 0 REF DIV UP UPB DN DNB PHOK rq_pfd
* PHOK into rq_ctrl's synchroniser, and its route
XPHL PHOK 0 0 VDD VDD PHOKL sky130_fd_sc_hd__buf_1
CPHW PHOK 0 15f
XCP VDD 0 UP UPB DN DNB OUT VC1 NB_CP VMID 0 VDD VDD 0 rq_cp
* current probe of 0 V, a measurement only
VPROBE OUT VCTRL 0
XLPF VCTRL VC1 0 rq_lpf
* the oscillator's measured 3.26 pF on VCTRL, as kit MIM
XCV VCTRL 0 sky130_fd_pr__cap_mim_m3_1 w=40.3 l=40.3

* start the filter at the window centre
.ic v(VCTRL)=0.95 v(VC1)=0.95

* A charge of 0.13 fC per 1 ps step must stand out of the integration error, hence the tight
* relative tolerance.
.options reltol=1e-5
* KLU in place of Sparse: the same solution in less CPU (qvco_quad printed the same figures to seven
* digits in 58 % of the time, hand runs at tt, schematic)
.option klu

.control
tran 1p 950n 0 50p
wrdata pfd_wave.txt i(vprobe) v(REFS) v(DIVS) v(XPFD.RB) v(VCTRL) v(UP) v(DN) v(PHOK)
.endc
.end
