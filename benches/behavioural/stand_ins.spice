* behavioural stand-ins for the loop's cells

* These replace a cell of the same name and ports in benches/lock.py's hand runs (--stand-in), so
* that the loop closes on behaviour first and one cell at a time is swapped for its transistors.
* They are never part of the product or of a sign-off run.

.subckt rq_bias VDD VSS EN NB_TAIL NB_CML NB_CP VMID VB_VAR VB_BUF VB_DIV VPTAT VAMP
BTAIL NB_TAIL VSS V = 0.62*V(EN)/{vdd}
BCML NB_CML VSS V = 0.62*V(EN)/{vdd}
BCP NB_CP VSS V = 0.62*V(EN)/{vdd}
BMID VMID VSS V = (V(VDD)/2 + 0.05)*V(EN)/{vdd}
BVAR VB_VAR VSS V = 1.4*V(EN)/{vdd}
BBUF VB_BUF VSS V = 1.0*V(EN)/{vdd}
BDIV VB_DIV VSS V = 1.0*V(EN)/{vdd}
BPTAT VPTAT VSS V = 0.6*V(EN)/{vdd}
BAMP VAMP VSS V = 1.2*V(EN)/{vdd}
.ends rq_bias

.subckt rq_coil A B CT i0=0
* the stand-in oscillator drives its nodes, so the coil is open
RA A CT 1e9
RB B CT 1e9
.ends rq_coil

.subckt rq_qvco VDD VSS IP IN QP QN VCTRL B0 B1 B2 A0 A1 A2 A3 EN HOLD NB_TAIL VB_VAR VPTAT
+ fcentre=3.2e9 kvco=215e6 step=0.03 amplitude=0.6 vmid=0.95 cvar=1p
* phase in cycles: frequency integrated on 1 F
BPH VSS PH I = (time > 0)*({fcentre}*(1 + {step}*(3.5 - (V(B0) + 2*V(B1) + 4*V(B2))/{vdd}))
+ + {kvco}*(V(VCTRL) - {vmid}))
CPH PH VSS 1
RPH PH VSS 1e15
* tank voltages, I leading Q
BIP IP VSS V = V(VDD) + {amplitude}*sin(2*pi*V(PH))
BIN IN VSS V = V(VDD) - {amplitude}*sin(2*pi*V(PH))
BQP QP VSS V = V(VDD) - {amplitude}*cos(2*pi*V(PH))
BQN QN VSS V = V(VDD) + {amplitude}*cos(2*pi*V(PH))
CVAR VCTRL VSS {cvar}
.ends rq_qvco

.subckt rq_buf VDD VSS INP INN OUT VB_BUF NB_CML
BOUT OUT VSS V = V(VDD)*0.5*(1 + tanh(20*(V(INP) - V(INN))))
.ends rq_buf

.subckt rq_div2 VDD VSS INP INN OUT VB_DIV NB_CML
BIN DIFF VSS V = V(INP) - V(INN)
AIN [DIFF] [CK] clock_in
AONE ONE one
ATOG ONE CK NULL NULL Q QB toggle
AOUT [Q] [OUT] rail_out
.model clock_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model one d_pullup(load=0)
.model toggle d_tff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends rq_div2

.subckt rq_divdummy VDD VSS INP INN VB_DIV NB_CML
RP INP VSS 1e9
RN INN VSS 1e9
.ends rq_divdummy

.subckt rq_div16 VDD VSS CK OUT
AIN [CK] [C0] clock_in
AONE ONE one
A1 ONE C0 NULL NULL Q1 Q1B toggle
A2 ONE Q1B NULL NULL Q2 Q2B toggle
A3 ONE Q2B NULL NULL Q3 Q3B toggle
A4 ONE Q3B NULL NULL Q4 Q4B toggle
AOUT [Q4] [OUT] rail_out
.model clock_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model one d_pullup(load=0)
.model toggle d_tff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends rq_div16

.subckt rq_pfd VDD VSS REF DIV UP UPB DN DNB PHOK
AIN [REF DIV] [R D] clock_in
AONE ONE one
AUP ONE R NULL CLR QU QUB flop
ADN ONE D NULL CLR QD QDB flop
ARST [QU QD] BOTH both
ADLY BOTH CLR reset_delay
AOUT [QU QUB QD QDB] [UP UPB DN DNB] rail_out
* PHOK: UP or DN 1 ns late, sampled as both fall
AACT [QU QD] ACT either
ALATE ACT LATE window_delay
AEND ACT ACTB inverter
AWIN LATE ACTB NULL NULL LONG PHOKD flop
APHOK [PHOKD] [PHOK] rail_out
.model either d_or(rise_delay=30e-12 fall_delay=30e-12)
.model window_delay d_buffer(rise_delay=1e-9 fall_delay=1e-9)
.model inverter d_inverter(rise_delay=30e-12 fall_delay=30e-12)
.model clock_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model one d_pullup(load=0)
.model flop d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=30e-12 fall_delay=30e-12 ic=0)
.model both d_and(rise_delay=30e-12 fall_delay=30e-12)
.model reset_delay d_buffer(rise_delay=120e-12 fall_delay=30e-12)
.model rail_out dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
.ends rq_pfd

.subckt rq_cp VDD VSS UP UPB DN DNB OUT VC1 NB_CP VMID HOLD EN TRIM0 TRIM1
* 130 uA at TRIM 01; the other codes -20, +20 and +40 %
BPUMP VSS OUT I = (V(EN)/{vdd})*(1 - V(HOLD)/{vdd})*130e-6*(0.8 + 0.2*V(TRIM0)/{vdd}
+ + 0.4*V(TRIM1)/{vdd})*(V(UP) - V(DN))/{vdd}
* HOLD: a VMID follower slewing at 0.8 mA, 5 mS, into both filter nodes
BHOLD VSS OUT I = (V(HOLD)/{vdd})*max(-0.8e-3, min(0.8e-3, 5e-3*(V(VMID) - V(OUT))))
BHOLD1 VSS VC1 I = (V(HOLD)/{vdd})*max(-0.8e-3, min(0.8e-3, 5e-3*(V(VMID) - V(VC1))))
.ends rq_cp

.subckt rq_vmon VDD VSS VCTRL EN VLO VHI
* flags assert at 0.5 V and VDD - 0.45 V and release 15 mV inside the window; each threshold
* follows its flag through a 1 ps lag
BLO VLO VSS V = (V(EN)/{vdd})*V(VDD)*0.5*(1 + tanh(500*(0.5 + 0.015*V(LOLAG)/V(VDD) - V(VCTRL))))
BHI VHI VSS V = (V(EN)/{vdd})*V(VDD)*0.5*(1 + tanh(500*(V(VCTRL) - V(VDD) + 0.45 + 0.015*V(HILAG)/V(VDD))))
RLO VLO LOLAG 1k
CLO LOLAG VSS 1f
RHI VHI HILAG 1k
CHI HILAG VSS 1f
.ends rq_vmon

.subckt rq_lpf VCTRL VC1 VSS
R1 VCTRL VC1 10k
C1 VC1 VSS 100p
C2 VCTRL VSS 1p
.ends rq_lpf

.subckt rq_amp VDD VSS IP IN QP QN CK EN AMPHI VB_BUF VAMP NB_CML
* the stand-in oscillator's amplitude is fixed; AMPHI stays low
BAMPHI AMPHI VSS V = 0
.ends rq_amp
