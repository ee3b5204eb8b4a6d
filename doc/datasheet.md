# Rhizo-Quad datasheet

Rhizo-Quad is a 3.2 GHz integer-N charge-pump PLL for SKY130 whose oscillator is a
capacitive-coupled quadrature LC VCO. It gives four CMOS phases, 0, 90, 180 and 270 deg, each into
a 20 fF sampler input of a four-way time-interleaved ADC. The analog blocks are hand-written SPICE
on the kit's devices; the controller rq_ctrl is SystemVerilog in the reference domain.

Every figure below names its source and the run that made it. The source is **schematic**
(ngspice on the cells' SPICE with junction areas and estimated wire loads), **model** (the
edge-by-edge loop model with parameters measured at the same corner on the extraction),
**settling run** or **transistor run** (the loop bench's two runs, described in the [design
notes](design-notes.md)), or **extraction** (the drawn QVCO core's capacitance extraction with
every other cell's schematic, which every oscillator and loop row simulates). Random jitter and phase noise are estimates from .noise
and the impulse sensitivity, since ngspice has no periodic noise analysis and its devices are
silent in transient.

## Operating range

| Quantity | Range |
|---|---|
| Supply VDD | 1.71 to 1.89 V (1.8 V +-5 %) |
| Junction temperature | -40 to 125 C |
| Reference | 98 to 102 MHz, CMOS levels, into two kit inverters (REF) |
| Division | 32, fixed |
| Output | 3.136 to 3.264 GHz, four phases, each into 20 fF |
| Oscillator reach, all eight bands | 2.77 to 3.56 GHz at tt, 2.64 to 3.42 at ss (1.71 V, 125 C), 2.92 to 3.72 at ff (1.89 V, -40 C); extraction, qvco_tune in the whole run of c4de874 |
| Corners signed off | tt (1.8 V, 27 C, 100 MHz), ss (1.71 V, 125 C, high R and C, 102 MHz), ff (1.89 V, -40 C, low R and C, 98 MHz) |

## Ports of rq_pll (spice/rq_pll.spice)

| Port | Direction | What |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| REF | in | reference clock |
| CK0, CK90, CK180, CK270 | out | the four phases, CMOS, each for a 20 fF load |
| DIVCK | out | the divided clock (output / 32), CMOS, for rq_ctrl's div_clk |
| VLO, VHI | out | VCTRL below 0.5 V or above VDD - 0.45 V, with 14.8 to 16.5 mV of hysteresis (schematic, vmon bench at tt, ss and ff on this revision's rq_vmon), for rq_ctrl's vlo and vhi |
| AMPHI | out | rq_amp's comparator, clocked by the buffered reference: high when the tank's single-ended swing is above its threshold, for rq_ctrl's amphi |
| B0, B1, B2 | in | band code; 000 is the highest band |
| A0, A1, A2, A3 | in | amplitude code: 6, 12, 24 and 48 tail units of 25 uA a side beside 24 fixed and 4, 8 and 16 with B0..B2 |
| EN | in | oscillator, buffers and dividers on |
| BIASEN | in | bias generator on; every current off when low |
| CPEN | in | charge pump on |
| HOLD | in | pump off and both filter nodes precharged to VMID from a follower; the tail reference's filter in rq_qvco shorted |
| TRIM0, TRIM1 | in | pump current code (01 by default) |

Each digital input is driven from rq_ctrl's sky130_fd_sc_hd outputs.

## Ports of rq_ctrl (rtl/rq_ctrl.sv)

| Port | Direction | What |
|---|---|---|
| clk_ref | in | the reference clock (the logic's clock) |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser in each domain |
| div_clk | in | DIVCK |
| vlo, vhi | in | the window monitor's outputs |
| amphi | in | rq_amp's comparator: high when the tank's single-ended swing is above its threshold; through a two-flop synchroniser |
| addr[3:0], wdata[7:0], wr | in | register writes, in the reference domain |
| rdata[7:0] | out | register read, combinational from addr |
| bias_en, vco_en, band[2:0], hold, cp_en, cp_trim[1:0] | out | to BIASEN, EN, B2..B0, HOLD, CPEN, TRIM1..TRIM0 |
| amp[3:0] | out | to A3..A0, the amplitude code (1000 from reset) |
| locked, cal_fail, lol | out | status |

## Registers

| Address | Register | Bits (reset value) |
|---|---|---|
| 0 | ctrl | [0] enable (1), [1] auto_relock (1), [2] band override (0), [5:3] band value (4), [7:6] cp_trim (01) |
| 1 | status, read only | [0] locked, [1] cal_fail, [2] lol, [5:3] band, [7:6] 0 |
| 2 | last D | D modulo 256, two's complement, at the end of each clean lock window |
| 3 | amplitude code, read only | [3:0] the code on amp[3:0] (1000), [7:4] 0 |

Sequence after reset, in reference cycles:

| State | Cycles | Outputs | What |
|---|---|---|---|
| BIAS | 104 | bias on, HOLD on | the bias settles |
| VCO | 64 | oscillator on, HOLD on, pump off; band 000 when a band search follows, else the kept band | amp = 1000 for 16 cycles, then the amplitude search: 4 steps of 10 cycles |
| SEARCH | 3 x 72 + 2 x 264 | HOLD on, pump off | band search: binary over 64-cycle windows, then the two boundary bands over 256-cycle windows |
| AMP | 40 | HOLD on, pump off, the chosen band | the amplitude search again, from 1000 |
| TRACK | from 512 | pump on, HOLD off | locked after four clean 128-cycle windows |
| LOCKED | | pump on | amp and band frozen |

The amplitude search sets each bit from the top at the start of its step and keeps it unless
amphi, through its synchroniser, is high at the step's end. It ends at the largest code whose
swing is at or below the detector's threshold; amphi stuck high gives 0000 and stuck low 1111, and
the sequence goes on. It is redone on every return to VCO: a relock, a band step, a reference gap.
locked rises when D, the divided count minus the reference count since TRACK, stays within +-1 for
four 128-cycle windows with VLO and VHI low. lol rises when D leaves +-1 or, once locked, moves by 2
(from -1 to +1 or back). VLO or VHI counts after 64 consecutive cycles: one band step toward the
window's centre, then cal_fail. A watchdog in the divided-clock domain turns the pump off with
HOLD on when the reference stops.

## Bias generator outputs (rq_bias)

| Output | What |
|---|---|
| NB_CML, NB_CP | gate of a diode nfet_01v8 w=4 l=0.5 at 25 uA (tt, 27 C), constant gm; a block takes N x 25 uA with N such devices, source at VSS |
| NB_TAIL | gate of two diode nfet_01v8 w=4 l=1 at 50 uA, for rq_qvco's tail units of w=4 l=1 at 25 uA each |
| VMID | 0.528 VDD from a res_high_po ladder (0.949 V at 1.8 V), Thevenin about 9.4 kOhm; drives gates only |
| VB_VAR | TARGET plus the Vgs of an nfet_01v8 replica (w=32 l=0.5 at 25 uA, bulk at VSS) of a varactor slice at its C-V centre; TARGET is VMID at 27 C and falls 0.41 mV/K. At 1.71 V below about 60 C VB_VAR stops 6 to 9 mV below VDD and the replica's source sits 51 mV below VMID at -40 C |
| VB_BUF, VB_DIV | 0.556 VDD (1.0 V at 1.8 V), Thevenin 17.8 kOhm, gate bias of the AC-coupled input pairs |
| VPTAT | 25 uA into 24 kOhm: 0.61 V at tt 27 C, 0.75 V at ss 125 C, 0.52 V at ff -40 C |
| VAMP | 0.758 of the divider header (about 1.35 V at 1.8 V), rq_amp's reference; Thevenin about 13.6 kOhm; drives gates only |

The figures in this table are schematic, from hand runs of benches/bias.sp at tt and 27 C unless
stated. Supply current is 0.337 mA at tt 27 C and 0.288 to 0.388 mA over tt, ss and ff, 1.71 to
1.89 V and -40 to 125 C. The replica's source settles within 0.9 to 1.5 us of BIASEN (both from
benches/bias.sp by hand on this revision's rq_bias, schematic).

## Amplitude detector (rq_amp)

Ports `VDD VSS IP IN QP QN CK EN AMPHI VB_BUF VAMP NB_CML` (spice/rq_amp.spice). Four followers,
each tank node through 18 fF of MIM, hold the tanks' peak on one node against a replica of the
same followers at VAMP; a StrongARM comparator with PMOS inputs decides on CK's rising edge and a
NOR latch holds AMPHI until the next. AMPHI is high when the single-ended swing, equal on all four
nodes, is above the threshold. With EN low the comparator rests in reset, the bleeds are off and
AMPHI is low.

Schematic, `make amp` (signoff sim of the amp bench at tt, ss and ff over eight fixed-seed
mismatch samples, build/amp) and the same bench without mismatch (build/amp_nom), on this
revision's rq_amp and rq_bias. The threshold is read from a quadrature 3.2 GHz ramp through
0.2 kOhm, 2 mV of swing a decision.

| Figure | tt | ss | ff |
|---|---|---|---|
| threshold, no mismatch | 0.541 V | 0.526 V | 0.561 V |
| threshold over eight samples | 0.539 to 0.563 V | 0.522 to 0.550 V | 0.559 to 0.583 V |
| its sigma over eight samples (offset in swing) | 7.8 mV | 8.7 mV | 7.9 mV |
| AMPHI after CK's rising edge | 1.75 to 1.97 ns | 1.64 to 1.89 ns | 1.76 to 2.01 ns |
| supply current, CK running | 12.5 to 14.1 uA | 13.0 to 14.3 uA | 12.7 to 14.7 uA |
| current with EN low | 3 nA | 12 to 16 nA | 2 nA |
| held node settled (2 mV) after 0.35 to 0.80 V of swing | 22.6 ns | 30.7 ns | 14.0 to 24.2 ns |
| the same after 0.80 to 0.35 V | 42.6 ns | 47.6 to 57.4 ns | 27.1 to 37.3 ns |
| CK cycles until AMPHI follows, up / down | 1 / 2 to 3 | 1 to 2 / 2 | 1 / 2 |

Load on each tank node at 3.2 GHz: 3.29 fF in parallel with 87 kOhm, equal on IP and QN, and
2 aF from one tank node to another through VB_BUF (.ac by hand at tt, schematic). The budget is
0.1 mA; every held node settles within six reference cycles, inside rq_ctrl's ten a search step.

## Amplitude code (rq_qvco, rq_amp, rq_ctrl)

The tail current of each of the four sides is 24 fixed units of 25 uA, 4, 8 and 16 more with
B0..B2, and 6, 12, 24 and 48 more with A0..A3. rq_ctrl searches A[3:0] from 1000 on AMPHI in band
000 when the oscillator starts, and again in the band that the search picks; it keeps the largest
code whose swing is at or below rq_amp's threshold. The tails' reference NB_TAIL reaches their
gates through 0.2 MOhm and 10 pF, shorted while HOLD is high.

From the whole CI run named under Figures at three corners (extraction; the codes and swings are
qvco_tune's, the lock band and the noise the model bench's):

| Figure | tt | ss | ff |
|---|---|---|---|
| rq_amp's threshold | 0.541 V | 0.526 V | 0.561 V |
| code found, bands 000 to 111 | 6 6 6 7 7 7 8 8 | 11 12 13 14 15 15 15 15 | 3 3 3 3 3 2 2 2 |
| lock band of the model's cold start at the corner's reference | 010 | 001 | 101 |
| code there | 0110 | 1100 | 0010 |
| single-ended swing there, VCTRL at VMID | 0.490 V | 0.501 V | 0.511 V |
| QVCO current there, coils included | 6.90 mA | 10.18 mA | 5.86 mA |
| smallest swing, every band at the window's ends and centre | 0.455 V | 0.375 V | 0.486 V |
| start-up gain, code 1000 in band 000 | 1.69 | 1.23 | 2.16 |
| largest device voltage at the start code, over the start-up run's last 4 ns | 1.80 V (0.63 V a side) | not reached: the swing had grown to 0.07 V a side in the 16 ns run | 1.89 V (0.84 V a side) |

The start-up gain is 1 plus the envelope's growth rate from a 0.1 mV kick over its decay rate with
EN low; the plan asks 1.45, which ss misses (signoff/pending).

Phase noise at 1 MHz by source, free-running, and the jitter each leaves in the closed loop over
10 kHz to 50 MHz (model bench; estimates from .noise and the impulse sensitivity):

| Source | tt | ss | ff |
|---|---|---|---|
| QVCO core devices | -120.5 dBc/Hz, 0.091 ps | -121.1, 0.080 | -123.7, 0.067 |
| QVCO tail devices | -126.6, 0.045 | -125.2, 0.050 | -131.0, 0.029 |
| QVCO varactors | -122.4, 0.073 | -121.6, 0.076 | -125.3, 0.055 |
| coils | -130.6, 0.029 | -128.7, 0.033 | -133.5, 0.021 |
| rq_bias on VB_VAR (slices' gates) | -114.7, 0.175 | -109.8, 0.282 | -117.9, 0.148 |
| rq_bias on NB_TAIL, through the tail filter | -134.5, 0.061 | -137.4, 0.051 | -140.7, 0.031 |
| rq_bias on VPTAT (the source capacitors' bias) | -126.8, 0.106 | -130.0, 0.073 | -126.6, 0.126 |
| pump (reset pulse's share) | 0.478 ps | 0.614 | 0.346 |
| filter resistor | 0.158 ps | 0.210 | 0.110 |
| reference and its buffer | 0.091 ps | 0.087 | 0.085 |
| dividers and PFD (floor) | 0.023 ps | 0.024 | 0.021 |
| sum (row jitter, earlier form) | 0.569 ps | 0.729 | 0.432 |

The pushing gains behind the bias rows come from twin runs at the lock point, one with a small
current drawn from the node's net: 119.8, 96.7 and 53.0 MHz/V on the tail filter's node NTF and
-48.0, -34.0 and -44.4 MHz/V on the PTAT tap VPT2 at tt, ss and ff.

## Supply current by block (tt unless stated)

| Block | Current | Source and run |
|---|---|---|
| rq_qvco, coils included | 7.70 to 7.93 mA in band 011 over eight mismatch samples (11.81 to 12.78 at ss, 5.35 to 5.63 at ff), at the code found in each | extraction, qvco_quad in the whole run of c4de874 |
| rq_buf, each | 1.14 to 1.30 mA at tt, 1.12 to 1.22 at ss, 1.16 to 1.35 at ff, over eight samples | schematic, driven by the extracted core, qvco_quad in the whole run of c4de874 |
| rq_div2 / dummy / rq_div16 | 0.75 / 0.43 / 0.09 mA | schematic, div in the whole run of 042f89f |
| rq_vmon | 31 uA | schematic, vmon (`make bench BENCH=vmon`) on the cells of e3373a6, the same rq_vmon |
| rq_amp | 12.5 to 14.1 uA over eight mismatch samples | schematic, amp bench (`make amp`) |
| rq_bias | 0.389 mA at 27 C (0.343 to 0.437 over -40 to 125 C and the three corners) | schematic, benches/bias.sp by hand on this revision's rq_bias |
| whole loop, locked, four 20 fF loads | 24.71 mW (28.75 at ss, 24.47 at ff) | transistor run of the loop bench in the whole run of c4de874, extraction |

## Figures at three corners

From the whole run of `.ci/run` on a clean clone of c4de874 (`signoff run` of
signoff/rhizo_quad.toml and signoff/rq_qvco.toml, 8 cores), which simulated the drawn QVCO
core's merged extraction in every oscillator and loop row. Rows with samples give the worst of
eight fixed-seed mismatch samples. Power is held at tt, and its figures at ss and ff are printed
in parentheses. A row marked "earlier form" was judged under its former definition, which the
locked limits have since reworded. A row marked "pending" is not yet built, so no run has made its
figure.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| tune_low, lowest band at the window's bottom | <= 3.136 GHz | 2.775 | 2.639 | 2.919 | extraction | qvco_tune |
| tune_high, highest band at the window's top | >= 3.264 GHz | 3.564 | 3.424 | 3.717 | extraction | qvco_tune |
| band_overlap | >= 25 % | 50.4 | 38.9 | 57.4 | extraction | qvco_tune |
| device_stress, any 1.8 V device in the running QVCO | <= 1.95 V | 1.824 | 1.740 | 1.906 | extraction | qvco_tune |
| tank_swing, smallest single-ended amplitude | >= 0.35 V | 0.455 | 0.375 | 0.486 | extraction | qvco_tune |
| quad_error, tank phases | <= 2.0 deg | 0.211 | 0.179 | 0.265 | extraction | qvco_quad |
| coupling_margin, sin 2phi - m | >= 0 | 0.259 | 0.309 | 0.195 | extraction | qvco_quad |
| i_leads_q, of eight starts | 8 | 8 | 8 | 8 | extraction | qvco_modes |
| ref_spur | <= -40 dBc | -83.9 | -78.1 | -84.0 | extraction | pump |
| pfd_dead_zone | <= 5 ps | 0 | 0 | 0 | schematic | pfd |
| div_top, the sweep's top | >= 4.0 GHz | 5.2 | 5.2 | 5.2 | schematic | div |
| div_bottom, the sweep's bottom | <= 2.6 GHz | 2.0 | 2.0 | 2.0 | schematic | div |
| jitter, 10 kHz to 50 MHz, estimate (earlier form) | <= 1.5 ps | 0.569 | 0.729 | 0.432 | model | model |
| bandwidth at the lock point | 1.5 to 3.0 MHz | 2.221 | 2.235 | 1.782 | model | model |
| peaking | <= 2.0 dB | 1.128 | 0.710 | 1.343 | model | model |
| bandwidth_span_low, 98 to 102 MHz | >= 1.5 MHz | 2.059 | 2.026 | 1.782 | model | model |
| bandwidth_span_high, 98 to 102 MHz | <= 3.0 MHz | 2.384 | 2.434 | 2.340 | model | model |
| peaking_span, 98 to 102 MHz | <= 2.0 dB | 1.184 | 0.740 | 1.343 | model | model |
| lock_time, cold start with rq_ctrl's RTL | <= 20 us | 14.72 | 14.68 | 15.25 | model and RTL | model |
| lock_typical, wander over the last 20 cycles | <= 20 ps | 0.017 |  |  | settling run | loop |
| lock_corners, the same at every corner | <= 20 ps | 0.017 | 0.669 | 0.662 | settling run | loop |
| lock_frequency | <= 100 ppm | 0.152 | 2.99 | 4.25 | settling run | loop |
| lock_count, ten cycles from lock (earlier form) | 0 edges | 0 | 0 | 0 | transistor run | loop |
| lock_sign, started 100 ps late (earlier form) | +1 | +1 | +1 | +1 | transistor run | loop |
| model_agreement, reference phase step (earlier form) | <= 20 % | 4.83 | 10.37 | 4.83 | model against settling run | loop |
| lock_correction, share of 10 Icp x 100 ps | 0.4 to 1.1 | pending | pending | pending | transistor runs | loop |
| power, locked, four 20 fF loads | <= 36 mW | 24.71 | (28.75) | (24.47) | transistor run | loop |
| logic_bench, failed cases | 0 | 0 | | | RTL against the model | logic |
| logic_cases | >= 7 | 29 |  |  | RTL against the model | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus | logic |
| flow_setup, worst of slow and fast, 5 % derate | >= 0 ns | 0.981 |  |  | routed logic | flow |
| flow_hold, worst of slow and fast, 5 % derate | >= 0 ns | 0.092 | | | routed logic | flow |
| flow_violations, router DRC | 0 | 0 | | | routed logic | flow |
| drawn_tune_high, the core alone | >= 3.264 GHz | 3.566 | 3.426 | 3.721 | extraction | qvco_alone |
| drawn_swing, the core alone | >= 0.35 V | 0.552 | 0.548 | 0.549 | extraction | qvco_alone |
| drawn_quad, the core alone, nominal devices | <= 0.5 deg | 0.020 | 0.030 | 0.029 | extraction | qvco_alone |
| jitter_stretch (stretch, earlier form) | <= 1.1 ps | 0.569 | 0.729 | 0.432 | model | model |
| pn_stretch (stretch), 1 MHz offset, estimate | <= -115 dBc/Hz | -119.92 |  |  | extraction | qvco_pn |
| out_quad_stretch (stretch), CMOS outputs | <= 2.0 deg | 4.72 | 5.53 | 4.52 | extraction | qvco_quad |

The loop's Kvco, the tuning curves' slope over VMID +- 0.3 V in the bands that the reference
sweep locks in (model bench on the extraction, same run):

| Corner | Bands | Kvco over VMID +- 0.3 V | Lock points, VCTRL - VMID | Bandwidth over 98 to 102 MHz |
|---|---|---|---|---|
| tt | 2, 3 | 201.8 to 258.3 MHz/V | -0.204 to +0.146 V | 2.059 to 2.384 MHz |
| ss | 1, 2 | 186.8 to 269.9 MHz/V | -0.213 to +0.188 V | 2.026 to 2.434 MHz |
| ff | 3, 4, 5 | 162.6 to 244.7 MHz/V | -0.230 to +0.171 V | 1.782 to 2.340 MHz |

## Not yet built, measured or met

| Item | What stands |
|---|---|
| lock_correction | A row not yet built, which stands in signoff/pending. |
| jitter and jitter_stretch | Passed in the earlier form, whose estimate leaves out the dividers, the PFD's flip-flops and the output buffers (it holds VB_VAR, the tail reference and VPTAT), until the full noise budget lands. |
| lock_count and lock_sign | Passed in the earlier form, from ten cycles of one transistor run started 100 ps late rather than the twin runs, until the twin runs land. |
| model_agreement | Passed in the earlier form, the model against the settling run rather than the twin transistor runs, until the twin runs land. |
| Kvco over VMID +- 0.3 V at ff, each varactor slice's Q at tt, the start-up gain at ss, the coarse bank's step at ss, VB_VAR's reach at 1.71 V and -40 C, the buffers' 1.2 mA | Short of their targets. Each stands in signoff/pending with its attempts, and the [design notes](design-notes.md) give the figures under Open items. |
| lock_sign | Holds by +118.5, +41.4 and +221.6 fC of net charge at tt, ss and ff (transistor run, extraction, whole run of c4de874), which still holds the tanks' start ([design notes](design-notes.md), Margin of lock_sign). |
