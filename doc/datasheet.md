# Rhizo-Quad datasheet

Rhizo-Quad is a 3.2 GHz integer-N charge-pump PLL for SKY130 whose oscillator is a
capacitive-coupled quadrature LC VCO. It gives four CMOS phases, 0, 90, 180 and 270 deg, each into
a 20 fF sampler input of a four-way time-interleaved ADC. The analog blocks are hand-written SPICE
on the kit's devices; the controller rq_ctrl is SystemVerilog in the reference domain.

Every figure below names its source and the run that made it. The source is **schematic**
(ngspice on the cells' SPICE with junction areas and estimated wire loads, and the kit's standard
cells as laid out, extracted for capacitance), **model** (the
edge-by-edge loop model with parameters measured at the same corner on the extraction),
**settling run** or **twin runs** (the loop bench's runs, described in the [design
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
| Oscillator reach, all eight bands | 2.77 to 3.56 GHz at tt, 2.64 to 3.42 at ss (1.71 V, 125 C), 2.92 to 3.72 at ff (1.89 V, -40 C); extraction, qvco_tune in the whole run of `.ci/run` named in the README |
| Corners signed off | tt (1.8 V, 27 C, 100 MHz), ss (1.71 V, 125 C, high R and C, 102 MHz), ff (1.89 V, -40 C, low R and C, 98 MHz) |

## Ports of rq_pll (spice/rq_pll.spice)

| Port | Direction | What |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| REF | in | reference clock |
| CK0, CK90, CK180, CK270 | out | the four phases, CMOS, each for a 20 fF load |
| DIVCK | out | the divided clock (output / 32), CMOS, for rq_ctrl's div_clk |
| VLO, VHI | out | VCTRL below 0.5 V or above VDD - 0.45 V, with 14.8 to 16.5 mV of hysteresis (schematic, vmon bench at tt, ss and ff on this revision's rq_vmon), for rq_ctrl's vlo and vhi |
| PHOK | out | rq_pfd's phase window: low for a reference cycle when UP or DN lasted longer than about 1 ns in it (1.05, 1.52 and 0.75 ns at tt, ss and ff; schematic, pfd bench in the whole run of `.ci/run` named in the README), latched as each comparison ends, for rq_ctrl's phok |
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
| phok | in | PHOK, through a two-flop synchroniser |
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
| 1 | status, read only | [0] locked, [1] cal_fail, [2] lol, [5:3] band, [6] no divided clock, [7] 0 |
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
locked rises when D, the divided count minus the reference count since TRACK (never cleared,
sampled on clk_ref's falling edge), stays within +-1 over four 128-cycle windows, PHOK holds
through them, and VLO and VHI are low. lol rises when D moves by 2, or PHOK fails in two windows
running; a single PHOK failure starts no search. VLO or VHI counts after 64 consecutive cycles:
one band step toward the window's centre, then cal_fail.

Every state that does not track turns the pump off with HOLD on, so that VCTRL rests at VMID:

| State | Cause | Pump, HOLD | Held until |
|---|---|---|---|
| cal_fail | the target is out of reach, or a second band step is needed | off, on | enable cleared or reset |
| no divided clock (status bit 6) | no divided edge for 16 reference cycles once the search has begun | off, on | enable cleared or reset |
| reference loss | 16 divided cycles without a reference edge, counted in the divided-clock domain from a Gray count of reference edges; that domain clears locked and raises lol itself | off, on | the reference returns; the search then starts again from band 000 |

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

## Phase detector (rq_pfd)

Two kit flip-flops (sky130_fd_sc_hd__dfrtp_1) take REF and DIV with D at VDD. Once both Q are
high, an a21oi_2 pulls RESET_B low one gate later, and it lets RESET_B rise only when a copy of
that request, delayed by three inverters, has gone too. The reset therefore lasts long enough to
clear each flip-flop's master while its clock is still high, and UP and DN, which end with Q,
overlap only for one gate's reset path. UP and DN reach the pump's switches through inv_2 and
inv_4 stages, and PHOK is described under the ports of rq_pll.

| Figure | tt | ss | ff |
|---|---|---|---|
| RESET_B low, inputs aligned | 571 ps | 785 ps | 434 ps |
| UP and DN overlap, inputs aligned | 278 ps | 416 ps | 190 ps |
| UP / DN width at which PHOK falls | 1.052 / 1.122 ns | 1.522 / 1.543 ns | 0.746 / 0.766 ns |
| Dead zone | 0 ps | 0 ps | 0 ps |
| Icp up / down from 1 ns offsets | 127.6 / 130.4 uA | 100.4 / 105.2 uA | 158.6 / 162.9 uA |
| Reference spur, locked, with the oscillator's gain | -79.8 dBc | -72.0 dBc | -83.7 dBc |

The figures come from the pfd bench (schematic) and, for the spur, the pump bench (extraction),
both in the whole run of `.ci/run` named in the README. In the same run the pfd_pulses bench
read each corner's process at -40, 27 and 125 C and at 1.71 and 1.89 V: RESET_B stays low 437
to 820 ps, and with the divided clock from about 290 ps early to 210 ps late at the detector's
inputs and 1 ns each way, every comparison gives exactly one UP and one DN pulse. A dfrtp_1 as
laid out needs RESET_B low for 306 ps at tt, 1.8 V, 27 C and 463 ps at ss, 1.71 V, -40 C to
clear with its clock high (`make reset-minimum`, by hand, to 4 ps; halving its time step moved
the figures by at most 2 ps), and the pulse is 1.76 to 2.1 times that minimum at the eight points
that bench reads.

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

From the whole run of `.ci/run` named in the README (extraction; the codes and swings are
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

Phase noise at 1 MHz by source, free-running, and the jitter each leaves at the CMOS outputs in
the closed loop over 10 kHz to 50 MHz (model bench on the extraction, in the whole run of
`.ci/run` named in the README; estimates from .noise and the impulse sensitivity). The QVCO's
terms hold its whole spectrum, flicker included; the edge terms are each stage's noise over the
slope at its crossing.

| Source | tt | ss | ff |
|---|---|---|---|
| QVCO core devices | -121.4 dBc/Hz, 0.080 ps | -120.1, 0.089 | -123.8, 0.067 |
| QVCO tail devices | -126.6, 0.045 | -125.3, 0.050 | -130.3, 0.032 |
| QVCO varactors | -122.4, 0.069 | -121.6, 0.072 | -125.3, 0.054 |
| coils | -130.5, 0.029 | -128.6, 0.034 | -133.6, 0.021 |
| rq_bias on VB_VAR (slices' gates) | -114.7, 0.174 | -109.8, 0.282 | -117.6, 0.154 |
| rq_bias on NB_TAIL, through the tail filter | -133.9, 0.065 | -136.8, 0.054 | -140.0, 0.034 |
| rq_bias on VPTAT (the source capacitors' bias) | -126.7, 0.107 | -129.9, 0.074 | -126.5, 0.128 |
| pump, its output noise over the share of the cycle it conducts (0.038 / 0.055 / 0.027) | 0.408 ps | 0.619 | 0.260 |
| PFD flip-flops, reset and drivers, 726 / 1252 / 411 fs an edge | 0.542 ps | 0.935 | 0.285 |
| filter resistor | 0.158 ps | 0.210 | 0.110 |
| reference | 0.090 ps | 0.086 | 0.084 |
| reference buffer, 45 / 77 / 31 fs an edge | 0.023 ps | 0.039 | 0.015 |
| rq_div2, 202 / 290 / 161 fs an edge | 0.064 ps | 0.093 | 0.041 |
| rq_div16's four TSPC stages, 142 to 378 fs an edge | 0.077, 0.080, 0.137, 0.173 ps | 0.123, 0.131, 0.270, 0.334 | 0.051, 0.049, 0.072, 0.091 |
| output buffer into 20 fF, 148 / 184 / 136 fs an edge | 0.039 ps | 0.063 | 0.033 |
| sum, root sum of squares (row jitter) | 0.788 ps | 1.282 | 0.489 |

The pushing gains behind the bias rows come from twin runs at the lock point, one with a small
current drawn from the node's net: 127.4, 103.8 and 57.2 MHz/V on the tail filter's node NTF,
-48.3, -34.4 and -44.7 MHz/V on the PTAT tap VPT2, and -175.3, -227.0 and -154.7 MHz/V from the
slices' mean gate at tt, ss and ff.

## Supply current by block (tt unless stated)

| Block | Current | Source and run |
|---|---|---|
| rq_qvco, coils included | 7.70 to 7.93 mA in band 011 over eight mismatch samples (11.81 to 12.78 at ss, 5.35 to 5.63 at ff), at the code found in each | extraction, qvco_quad in the whole run of `.ci/run` named in the README |
| rq_buf, each | 1.14 to 1.30 mA at tt, 1.12 to 1.22 at ss, 1.16 to 1.35 at ff, over eight samples | schematic, driven by the extracted core, qvco_quad in the same run |
| rq_div2 / dummy / rq_div16 | 0.74 / 0.42 / 0.09 mA | schematic, div in the same run |
| rq_vmon | 31 uA | schematic, vmon (`make bench BENCH=vmon`) on the cells of e3373a6, the same rq_vmon |
| rq_amp | 12.5 to 14.1 uA over eight mismatch samples | schematic, amp bench (`make amp`) |
| rq_bias | 0.389 mA at 27 C (0.343 to 0.437 over -40 to 125 C and the three corners) | schematic, benches/bias.sp by hand on this revision's rq_bias |
| whole loop, locked, four 20 fF loads | 24.75 mW (28.77 at ss, 24.54 at ff) | the loop bench's on-time twin run in the same run, extraction |

## Figures at three corners

The README's Results table gives every row of the specification at tt, ss and ff, from one whole
run of `.ci/run`, with the source and bench of each figure. The loop's Kvco over VMID +- 0.3 V in
the bands that the reference sweep locks in, from the model bench in the same run:

| Corner | Bands | Kvco over VMID +- 0.3 V | Bandwidth over 98 to 102 MHz |
|---|---|---|---|
| tt | 2, 3 | 201.9 to 259.2 MHz/V | 2.046 to 2.382 MHz |
| ss | 1, 2 | 185.4 to 268.4 MHz/V | 1.971 to 2.424 MHz |
| ff | 3, 4, 5 | 161.7 to 246.3 MHz/V | 1.768 to 2.339 MHz |

## Not yet built, measured or met

| Item | What stands |
|---|---|
| jitter_stretch (stretch) | 1.282 ps at ss against 1.1 ps (model bench, estimate); met at tt and ff. It gates nothing. |
| amp_decision | rq_amp decides 2.723 ns after CK at tt and -40 C and 4.352 ns at ss and -40 C, against 2.5 ns (amp bench, schematic). It stands in signoff/pending. |
| swing_drift, stress_drift | Not built: the code found at the other temperature end and the tracking while locked. They stand in signoff/pending. |
| Stress with VCTRL at the pump's rails | 1.977 V at tt and 2.075 V at ff (qvco_tune's stress_rails_v, extraction), above 1.95 V, in TRACK's 64 cycles before VLO or VHI acts. |
| Kvco over VMID +- 0.3 V at ff, each varactor slice's Q at tt, the start-up gain at ss, the coarse bank's step at ss, VB_VAR's reach at 1.71 V and -40 C, the buffers' 1.2 mA, rq_bias's 0.4 mA | Short of their targets. Each stands in signoff/pending with its attempts, and the [design notes](design-notes.md) give the figures under Open items. |
| The buffers' quadrature, enable and reading time; amp_fail; the code's reserve; the count of restarts by gap; the detector's cycles; the crossings | Parts of the plan not built yet, each in signoff/pending. |
