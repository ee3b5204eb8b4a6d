# Rhizo-Quad design notes

## Sources of the figures

Each section names the run behind its figures. Most name the whole run of `.ci/run` on a clean
clone of eb93c37, the one named in the README, which simulated every bench of
signoff/rhizo_quad.toml and signoff/rq_qvco.toml at tt, ss and ff on the drawn core, with every
row in its present form and the kit's standard cells as laid out. Figures from earlier runs took
the kit's standard cells from the kit's plain SPICE, without junction areas or wiring, and name
their commits. Sections that give figures of the core with three slices say so and name their
runs.

"Extraction" is ngspice with the drawn QVCO core's capacitance extraction (Magic, its fingers
merged by layout/merge_fingers.py) and every other cell's schematic; every oscillator and loop
row simulates it. "Schematic" is ngspice on the cells' SPICE with junction areas and estimated
wire loads, and the kit's standard cells extracted from their layouts for capacitance (`make
cells`); rq_qvco's wire loads follow its extraction. "Model" is the edge-by-edge loop model
(model/) with its parameters measured by the model bench at the same corner, on the extraction.
"Settling run" is the loop with the oscillator and dividers replaced by one phase integrator
fitted at that corner and every other block on transistors. "Twin runs" are two runs of 30
reference cycles of the whole loop on transistors with the extracted core, from one preset, on
time and 100 ps late (section Settling run and twin runs). Jitter and
phase noise are estimates from .noise and the impulse sensitivity, because ngspice has no
periodic noise analysis and its devices are silent in transient. Rows with samples give the
worst of eight fixed-seed mismatch samples.

## Design figures at the lock point

These were printed beside the rows by the model bench at each corner (extraction) in the whole
run of `.ci/run` named in the README, and the phase margin is the model's. The loop's pump and
its R and C1 were kept; C2 fell from 1 to 0.25 pF,
since the four slices put 3.9 to 5.6 pF on VCTRL and with 1 pF the peaking at ss reached 2.12 dB.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Lock point | band 2 at 0.777 V | band 1 at 1.088 V | band 5 at 0.987 V | extraction |
| VMID | 0.948 V | 0.901 V | 0.995 V | schematic |
| Kvco at the lock point, from the tuning curves | 232 MHz/V | 248 MHz/V | 173 MHz/V | extraction |
| Static gain of a VCTRL step, against an unstepped twin run from the same start | 229 MHz/V | 241 MHz/V | 170 MHz/V | extraction |
| Immediate share of that step | 0.74 | 0.79 | 0.71 | extraction |
| Varactor bias pole | 22.8 MHz | 16.0 MHz | 19.1 MHz | extraction |
| Each slice's Q from that step, (f / pole) (1 - share) / share | 49.2 | 55.0 | 67.3 | extraction |
| Immediate gain, which the model uses | 172 MHz/V | 195 MHz/V | 123 MHz/V | extraction |
| VCTRL load | 5.63 pF | 3.65 pF | 4.61 pF | extraction |
| C2, fitted to rq_lpf's admittance | 0.28 pF | 0.31 pF | 0.25 pF | schematic |
| Icp up and down | 126 and 133 uA | 98 and 102 uA | 159 and 164 uA | schematic |
| UP and DN overlap in the bench's aligned cycles | 383 ps | 540 ps | 274 ps | schematic |
| Divider delay | 824 ps | 1136 ps | 628 ps | schematic |
| Phase margin | 55.1 deg | 60.1 deg | 60.9 deg | model |

The pump's leakage is 4.5 to 27.7 nA (schematic). The model bench's own lock point takes the
corner's reference (100, 102 and 98 MHz); the reference sweep above gives the loop over the whole
range. Alone, at the middle of its C-V, .ac at 3.2 GHz at its own tap gives each slice a Q of 81
to 84 at tt, 92 to 94 at ss and 72 to 75 at ff (hand runs, schematic); the step's figure is the
slices' average over the tank's cycle.

The jitter estimate holds every block's noise, each source's phase noise at the CMOS outputs
integrated from 10 kHz to 50 MHz and the sources added as uncorrelated. It comes from the model
bench (benches/pll.py model, benches/characterise.py) at each corner in the whole run of
`.ci/run` named in the README, on the extraction with the kit's cells as laid out, and like every
random jitter here it is an estimate from .noise and the impulse sensitivity. The PFD leads at
every corner, with the pump beside it. With the cells as laid out the PFD's edge jitter at tt
rose from 498 to 726 fs, most of it in the flip-flops' own internal nodes, and the pump conducts
for a longer overlap.

| Source | tt | ss | ff |
|---|---|---|---|
| Reference crystal | 0.090 ps | 0.086 ps | 0.084 ps |
| Reference buffer | 0.023 ps | 0.039 ps | 0.015 ps |
| PFD (flip-flops, reset and drivers) | 0.542 ps | 0.935 ps | 0.285 ps |
| Pump | 0.408 ps | 0.619 ps | 0.260 ps |
| Filter resistor R | 0.158 ps | 0.210 ps | 0.110 ps |
| rq_div2 | 0.064 ps | 0.093 ps | 0.041 ps |
| rq_div16, TSPC stage 1 | 0.077 ps | 0.123 ps | 0.051 ps |
| rq_div16, TSPC stage 2 | 0.080 ps | 0.131 ps | 0.049 ps |
| rq_div16, TSPC stage 3 | 0.137 ps | 0.270 ps | 0.072 ps |
| rq_div16, TSPC stage 4 | 0.173 ps | 0.334 ps | 0.091 ps |
| QVCO core | 0.080 ps | 0.089 ps | 0.067 ps |
| QVCO varactors | 0.069 ps | 0.072 ps | 0.054 ps |
| QVCO tail | 0.045 ps | 0.050 ps | 0.032 ps |
| QVCO coils | 0.029 ps | 0.034 ps | 0.021 ps |
| QVCO other devices | 0.007 ps | 0.008 ps | 0.005 ps |
| VB_VAR, from rq_bias | 0.174 ps | 0.282 ps | 0.154 ps |
| NB_TAIL, from rq_bias | 0.065 ps | 0.054 ps | 0.034 ps |
| VPTAT, from rq_bias | 0.107 ps | 0.074 ps | 0.128 ps |
| Output buffer (rq_buf into 20 fF) | 0.039 ps | 0.063 ps | 0.033 ps |
| Total (row jitter, at most 1.5 ps) | 0.788 ps | 1.282 ps | 0.489 ps |

Each source is taken as follows.

- The pump's output noise current comes from .noise over 10 kHz to 100 MHz at the lock point's
  VCTRL, once with both currents on and once with both off. In lock it conducts for the overlap's
  share d of each period (0.038, 0.055 and 0.027), so the model takes d of its white
  noise and d^2 of its flicker, which is slow beside the reference: the charge that slow noise
  gives in a period is d times its current over the whole period. The on state's white density
  is 2.40, 2.52 and 2.46 x 1e-22 A^2/Hz at tt, ss and ff.
- The reference buffer, the PFD, rq_div2, each TSPC stage of rq_div16 and an output buffer give
  edge jitter. The bench traces the edge back from the stage's output through every node that
  crosses while the node it drives is in its transition (of the gates in series on a path, only
  the one that crossed last), freezes the chain at each such crossing (every net held at its
  transient value, the chain's own nets through 1 GH so that they stay free at the offsets of
  .noise), and divides the node's .noise by its slope there. A node counts only its own stage's
  devices, and it gathers 1 - exp(-2 T / tau) of its stationary white noise over its transition
  T, tau being C / g read off its spectrum. Each stage's white jitter an edge is given below; its
  flicker part goes in as a timing density. The reference buffer, PFD and dividers act once a
  reference period on the reference side, through the jitter transfer; the buffer's edges add
  at the output, once a cycle, unfiltered. The PFD's rising edges of UP and DN and their falling
  edges after the reset count, but not the reset itself, which is common to both.
- The QVCO's spectrum by group comes from the impulse sensitivity (kicks at 200 steps a cycle)
  and every device's .noise at 16 bias points of the cycle, at 10 kHz and 1 MHz and the carrier,
  each device's flicker carried along its own slope to the offsets, two a decade from 10 kHz to
  100 MHz. rq_bias's noise on VB_VAR, NB_TAIL and VPTAT goes through the measured pushing gains.
- The filter resistor's 4kTR and the reference crystal, as the architecture states it (Loop,
  jitter budget), are as before.

| White edge jitter an edge | tt | ss | ff |
|---|---|---|---|
| Reference buffer | 45 fs | 77 fs | 31 fs |
| PFD, the four paths together | 726 fs | 1252 fs | 411 fs |
| rq_div2 | 202 fs | 290 fs | 161 fs |
| TSPC stages 1 to 4 | 143, 142, 202, 216 fs | 210, 217, 362, 378 fs | 157, 144, 159, 186 fs |
| Output buffer, at 3.2 GHz | 148 fs | 184 fs | 136 fs |

VB_VAR's term is rq_bias's own noise at the slices' mean gate, from .noise at the lock point's
bias, taken to frequency through the gain from that mean gate. That gain was measured by twin
runs with VB_VAR loaded until its gates move 5 to 40 mV. The figures below are the model
bench's in the same run, on the extraction.

| Figure | tt | ss | ff |
|---|---|---|---|
| Noise on VB_VAR, 1 MHz | 29.2 nV/rtHz | 40.1 nV/rtHz | 23.6 nV/rtHz |
| Noise at the slices' mean gate, 1 MHz | 14.8 nV/rtHz | 20.2 nV/rtHz | 12.1 nV/rtHz |
| Flicker share of it | 38 % | 29 % | 48 % |
| Gain from the mean gate to frequency | -175 MHz/V | -227 MHz/V | -155 MHz/V |
| Its phase noise free-running at 1 MHz | -114.7 dBc/Hz | -109.8 dBc/Hz | -117.6 dBc/Hz |
| Drift at the lock point, 10 K hotter | -34.4 ppm/K | -17.9 ppm/K | -22.5 ppm/K |

The mean gate's noise is about half of VB_VAR's, likely because half the gates sit on the ladder's taps,
whose 15 pF filter VB_VAR's noise at 1 MHz.
The QVCO's phase noise at 1 MHz by source at each corner's lock point, free-running, comes from
the same model bench runs (extraction).

| QVCO source, 1 MHz | tt | ss | ff |
|---|---|---|---|
| Core | -121.4 dBc/Hz | -120.1 dBc/Hz | -123.8 dBc/Hz |
| Varactors | -122.4 dBc/Hz | -121.6 dBc/Hz | -125.3 dBc/Hz |
| Tail | -126.6 dBc/Hz | -125.3 dBc/Hz | -130.3 dBc/Hz |
| Coil | -130.5 dBc/Hz | -128.6 dBc/Hz | -133.6 dBc/Hz |
| VB_VAR, from rq_bias | -114.7 dBc/Hz | -109.8 dBc/Hz | -117.6 dBc/Hz |

qvco_pn gives -119.76 dBc/Hz in all at band 011 and VMID (row pn_stretch; signoff sim at tt on
commit ab0a41d, extraction) with the kicks at 200 steps a cycle. The same bench run by hand with
`--steps 400` gave -119.75 dBc/Hz, and the tank node's ISF an rms of 0.1753 against 0.1752, so
halving the kick run's step moves the figure by 0.01 dB.

doc/plots/pn_sources_tt.png draws the phase noise at the outputs by source at tt from that run's
parameters (`python3 benches/plot_noise.py RUN/spec/model/tt/params_tt.json
doc/plots/pn_sources_tt.png`).

## Bandwidth over the reference range

The model bench sweeps the reference from 98 to 102 MHz in 0.25 MHz steps (benches/pll.py model,
benches/sweep.py). At each reference a cold start of rq_ctrl's RTL against the model, in Icarus
under cocotb, gives the band that the search picks and VCTRL once the loop is locked and its
phase settled (the mean of VCTRL once a cycle from then to the run's end); the loop's figures
come from kvco_at there, the band's nine-point tuning curve's slope times the VCTRL step's
immediate share. The figures below come from the model bench in the whole run of `.ci/run` on a
clean clone of deb8cb7, with the drawn core's merged extraction; doc/plots/sweep_tt.png draws
tt's from that run's folder (`python3 benches/plot_sweep.py RUN_FOLDER/spec/model/tt`), and
doc/plots/tuning_tt.png the same run's qvco_tune curves at tt. At tt:

| Reference | Band | VCTRL | VCTRL - VMID | Kvco, curve / loop | Bandwidth | Peaking | Lock |
|---|---|---|---|---|---|---|---|
| 98.00 MHz | 3 | 0.9061 V | -0.0430 V | 220 / 159 MHz/V | 2.132 MHz | 1.110 dB | 14.61 us |
| 98.25 MHz | 3 | 0.9420 V | -0.0070 V | 225 / 162 MHz/V | 2.170 MHz | 1.113 dB | 14.58 us |
| 98.50 MHz | 3 | 0.9771 V | +0.0280 V | 232 / 167 MHz/V | 2.236 MHz | 1.125 dB | 14.54 us |
| 98.75 MHz | 3 | 1.0112 V | +0.0621 V | 235 / 170 MHz/V | 2.262 MHz | 1.132 dB | 14.81 us |
| 99.00 MHz | 3 | 1.0453 V | +0.0962 V | 232 / 167 MHz/V | 2.233 MHz | 1.124 dB | 14.79 us |
| 99.25 MHz | 3 | 1.0798 V | +0.1308 V | 232 / 167 MHz/V | 2.236 MHz | 1.124 dB | 14.43 us |
| 99.50 MHz | 3 | 1.1144 V | +0.1654 V | 229 / 165 MHz/V | 2.204 MHz | 1.117 dB | 14.39 us |
| 99.75 MHz | 2 | 0.7733 V | -0.1758 V | 225 / 162 MHz/V | 2.172 MHz | 1.112 dB | 14.36 us |
| 100.00 MHz | 2 | 0.8088 V | -0.1403 V | 227 / 164 MHz/V | 2.187 MHz | 1.114 dB | 14.56 us |
| 100.25 MHz | 2 | 0.8437 V | -0.1054 V | 231 / 166 MHz/V | 2.221 MHz | 1.120 dB | 14.28 us |
| 100.50 MHz | 2 | 0.8782 V | -0.0708 V | 233 / 168 MHz/V | 2.236 MHz | 1.123 dB | 14.46 us |
| 100.75 MHz | 2 | 0.9124 V | -0.0367 V | 236 / 170 MHz/V | 2.269 MHz | 1.131 dB | 14.21 us |
| 101.00 MHz | 2 | 0.9458 V | -0.0032 V | 242 / 174 MHz/V | 2.319 MHz | 1.148 dB | 14.34 us |
| 101.25 MHz | 2 | 0.9782 V | +0.0292 V | 251 / 181 MHz/V | 2.391 MHz | 1.178 dB | 14.32 us |
| 101.50 MHz | 2 | 1.0098 V | +0.0608 V | 255 / 183 MHz/V | 2.422 MHz | 1.194 dB | 14.33 us |
| 101.75 MHz | 2 | 1.0413 V | +0.0922 V | 253 / 182 MHz/V | 2.411 MHz | 1.188 dB | 14.31 us |
| 102.00 MHz | 2 | 1.0729 V | +0.1238 V | 255 / 184 MHz/V | 2.423 MHz | 1.194 dB | 14.25 us |

At each corner, with the reference, band and VCTRL of each extreme:

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz (bandwidth_span_low, >= 1.5) | 2.1316 MHz: 98.00 MHz, band 3, 0.9061 V | 2.1349 MHz: 98.25 MHz, band 2, 1.0919 V | 1.6780 MHz: 98.50 MHz, band 4, 0.7673 V |
| bw_max_mhz (bandwidth_span_high, <= 3.0) | 2.4231 MHz: 102.00 MHz, band 2, 1.0729 V | 2.5787 MHz: 102.00 MHz, band 0, 0.7476 V | 2.2353 MHz: 100.25 MHz, band 4, 1.0602 V |
| peaking_max_db (peaking_span, <= 2.0) | 1.1940 dB: 101.50 MHz, band 2, 1.0098 V | 1.7280 dB: 102.00 MHz, band 0, 0.7476 V | 1.3295 dB: 98.50 MHz, band 4, 0.7673 V |
| Bands over the range | 3, 2 | 2, 1, 0 | 5, 4, 3 |
| Lock points, VCTRL - VMID | -0.176 to +0.165 V | -0.188 to +0.190 V | -0.229 to +0.178 V |
| Kvco over VMID +- 0.3 V in those bands (kvco_span) | 193 to 255 MHz/V | 201 to 307 MHz/V | 149 to 233 MHz/V |
| Highest crossover; the varactor pole over it | 1.407 MHz; 16.4 | 1.504 MHz; 10.8 | 1.352 MHz; 13.3 |
| Lock time over the range | 14.21 to 14.81 us | 14.11 to 14.99 us | 14.07 to 14.78 us |
| The model's nearest f(VMID) picks another band | nowhere | nowhere | at 98.50 MHz (band 5) |

Four equal varactor slices on one ladder (spice/rq_qvco.spice) hold the slope: their
large-signal C-V curves, each measured by hand on the running tank as the tuning slope less that
of the same tank with that slice's channel on VDD (band 010 at tt, schematic, 25 points 0.05 V
apart, 10 ns each), peak at VMID - 0.40, - 0.25, + 0.15 and + 0.30 V. Each curve's tail runs
0.4 V longer upwards than downwards, so the two lower slices sit further from VMID than the
upper two. The bank step between the bands that the sweep uses is 2.8 % at tt, 3.3 % at ss and
2.5 % at ff, and over all eight bands at most 3.1, 3.4 and 3.1 % (f(VMID), model bench): half a
step takes at most 0.23 V of VCTRL, so every lock point stays within VMID +- 0.3 V. At ss the
step is above the plan's 3 %, and the sweep's lock points there stay within 0.19 V of VMID. At ff at 98.50 MHz the target sits
0.2 % below the geometric middle of bands 4 and 5, within the search's 256-cycle count, and
rq_ctrl keeps the faster band 4, which locks 0.229 V below VMID; that reference gives ff's least
bandwidth.

The model bench took 7.4 to 7.7 minutes a corner in that run: the blocks' measurements 6.6 to
6.9 minutes (the four tuning parts at nine points a band 2.8 to 3.4 minutes), the cold start at
the corner's own reference 0.1 minutes and the sweep's 17 cold starts 0.3 to 0.6 minutes, four
side by side, 50 to 53 s of CPU.

## Settling run and twin runs

The settling run is the loop with the oscillator and both dividers as one phase integrator
fitted at the corner (the lock band's curve, the VCTRL step's share and pole, the VCTRL load and
the divider delay). It is started 0.2 ns late, stepped 0.5 ns one R C1 later, and run four R C1
past the step. It gives wander_ps and freq_err_ppm.

The twin runs (benches/twins.py) put every block on transistors, the buffers with their 20 fF
loads included, and start both runs from one preset. The band and VCTRL come from the lock point
of the bench's own fit. A 40 ns pre-run with the pump off checks the frequency, and VCTRL moves
along the fit's slope until the frequency at the preset lies within 300 ppm of 32 fref, with
three pre-runs at most. The tanks' start lifts VCTRL over the pre-run's window, so the frequency
that the window reads is taken back to the preset VCTRL along the same slope. Every closed-loop
run starts from an operating point solved with the filter's nodes held at the preset, so the
pump's own nodes start where that VCTRL puts them. The two runs differ only in the reference
source: the on-time run puts the buffered reference edge the locked offset before the divided
clock's edge in the pre-run, and the late run's edges all come 100 ps earlier. The locked offset
is where an aligned cycle's net charge, (Iup - Idn) Treset + Ileak / fref from the blocks'
measurements, is cancelled, so the twins need nothing from the settling run. The settling run
and the preset start side by side, the on-time run follows the preset, and the late run follows
the settling run, so no more than two ngspice runs go at once. The blocks' measurements run two
at a time as well. Each run lasts 30 reference cycles at 50 steps a VCO cycle, trapezoidal, and
solves with KLU, which gave the same divided edges as Sparse within 1e-19 s over an 80 ns
pre-run at tt in 98 s of CPU against 167 s (hand run, extraction).

A 0 V source between rq_cp's OUT and VCTRL, placed in the bench's copy of rq_pll (the cells are
unchanged), measures the pump's output current. Over the first ten cycles its charge in the late
run less that in the on-time run gives correction_sign, and as a share of 10 Icp x 100 ps it
gives correction_share. Icp is the up current from the blocks' measurements, since a late
divided clock lengthens the UP pulses. The late run's phase error less the on-time run's is the
transistors' response to a 100 ps step. The loop model runs the same pair from the same band,
preset VCTRL and first phase errors, and agree_pct is the largest difference of the two responses
over the 30 cycles, as a share of the step. count_err and power_mw come from the on-time run.
doc/plots/twins_tt.png draws both runs and both responses at tt (`python3 benches/plot_twins.py
RUN_FOLDER/twins/track.dat doc/plots/twins_tt.png`).

The figures below come from the loop bench in the whole run of `.ci/run` named in the README,
with the drawn core's merged extraction. Its minutes are those of the loaded CI machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| count_err over 30 cycles (lock_count) | 0 | 0 | 0 |
| correction_sign (lock_sign) | +1 | +1 | +1 |
| correction_share (lock_correction) | 0.902 | 0.738 | 0.918 |
| agree_pct (model_agreement) | 3.48 % | 9.64 % | 1.95 % |
| power_mw, on-time run (power) | 24.75 mW | 28.77 mW | 24.54 mW |
| wander_ps, settling run (lock_typical, lock_corners) | 0.025 ps | 0.965 ps | 0.749 ps |
| freq_err_ppm, settling run (lock_frequency) | 0.248 ppm | 0.825 ppm | 2.935 ppm |
| Pump charge over ten cycles, on time / late | +13.4 / +127.1 fC | -30.3 / +42.4 fC | +1.1 / +146.8 fC |
| Charge difference, against 10 Icp x 100 ps | +113.7 / 126.1 fC | +72.7 / 98.5 fC | +145.7 / 158.8 fC |
| Icp up and down; mismatch | 126.1, 133.0 uA; -5.3 % | 98.5, 102.0 uA; -3.5 % | 158.8, 164.1 uA; -3.3 % |
| UP and DN overlap, as the blocks' measurement reads it | 383 ps | 542 ps | 273 ps |
| Locked offset from the pump; the settling run's | 19.3; 12.1 ps | 19.4; 52.7 ps | 7.5; 6.0 ps |
| Preset: band, VCTRL | 2, 0.7844 V | 1, 1.0981 V | 5, 0.9941 V |
| Preset frequency error at the preset; over the window | +9; +201 ppm | +80; +309 ppm | -12; -186 ppm |
| On-time run's largest distance from the locked offset | 54.7 ps | 38.9 ps | 23.0 ps |
| Step left at cycle 10, transistors / model | 55.2 / 55.8 ps | 60.5 / 54.5 ps | 54.9 / 53.0 ps |
| Fitted bandwidth, transistors / model | 1.908 / 1.851 MHz | 1.491 / 1.818 MHz | 1.670 / 1.700 MHz |
| Fitted damping, transistors / model | 0.562 / 0.621 | 0.672 / 0.770 | 0.657 / 0.734 |
| Model's linear loop at the preset: Kvco, bandwidth, peaking | 168 MHz/V, 2.17 MHz, 1.12 dB | 185 MHz/V, 2.12 MHz, 0.72 dB | 133 MHz/V, 1.92 MHz, 1.29 dB |

The fits are a second-order type-II loop with a pure delay, fitted to each response's 31 points,
so they describe the response's shape over 300 ns rather than the loop's small-signal bandwidth.
Every ngspice run is single-threaded, but on the loaded CI machine a run's wall time exceeds its
CPU time: the settling run at tt took 7.6 minutes of wall for 4.3 of CPU.

correction_share lies above the 0.74 to 0.85 that an edge-level model of the plan gives at tt
and ff (0.902 and 0.918), and at its bottom at ss (0.738). At tt and ff the line through each
cycle's charge against its phase error has a slope 9 and 10 % above the up current measured
with 1 ns offsets (137.1 and 174.8 uA, both runs), so the pump delivers more charge per
picosecond near lock than that Icp. The model takes the 1 ns figure, so its response is a
little slower than the transistors' at tt. Before
7448aa9 the operating point could leave the PFD's DN flip-flop set, so that a run began with DN
on: at ss on cde9e01 the on-time run strayed 314 ps from the locked offset, and on the merge with
PHOK (3be030f) tt strayed 306 ps and agree_pct read 23.1 %. With the PFD's reset held while the
start is solved, every corner strays 23 to 55 ps in the run named in the README ([design
failures](failures.md), Twin runs).

Halving the twins' largest time step, from 50 to 100 steps a VCO cycle, was checked once at tt
(`python3 benches/loop.py --halved PARAMS_JSON`, by hand in the loop bench's environment on
cde9e01, with the parameters that the loop bench wrote at tt; both pairs from one preset).

| Figure | 50 steps | 100 steps | Change |
|---|---|---|---|
| correction_share | 0.9305 | 0.9357 | +0.0052 |
| agree_pct | 4.53 % | 3.09 % | -1.44 points |
| Fitted bandwidth | 1.984 MHz | 1.940 MHz | -0.045 MHz |
| Fitted damping | 0.573 | 0.596 | +0.023 |
| Charge difference | 117.59 fC | 118.24 fC | +0.66 fC |
| CPU, on-time and late run | 298 and 284 s | 700 and 655 s | |

The pair at 100 steps ran from the preset found at 50 steps. Its oscillator runs about 0.08 %
faster, since the trapezoidal method slows an LC tank less at the finer step, so its on-time run
strayed to -144 ps, against -34 ps at 50 steps. The two responses still differ by at most 2 ps
at any cycle. The share and the fitted bandwidth moved by 0.6 and 2.3 %, and agree_pct by 1.4
points of the 20 % limit, so the figures at 50 steps hold.

The settling run was checked the same way on 1d72fb6 (extraction of the core with three
varactor slices; not repeated on four), from 500 to 250 ps of largest time step:

| Corner | wander_ps, 500 / 250 ps | freq_err_ppm, 500 / 250 ps | locked offset, ps | CPU, s |
|---|---|---|---|---|
| tt | 0.0006 / 0.0007 | 0.0035 / 0.0026 | 13.893 / 13.893 | 179 / 196 |
| ss | 0.992 / 1.139 | 5.81 / 4.13 | 24.74 / 24.38 | 238 / 256 |
| ff | 0.610 / 1.351 | 4.05 / 11.07 | 11.65 / 9.19 | 138 / 149 |

At tt both figures moved by less than a thousandth of their limits, so they are settled there.
At ss and ff the loop wanders irregularly over its last microsecond at both steps, and the last
20 cycles catch a different stretch of it: the single 20-cycle figure moves by up to 0.74 ps and
7.0 ppm, under 4 % and 8 % of the limits, while both steps stay far inside 20 ps and 100 ppm. The
size of the wander is settled there, and the single figure is not.

## Margin of lock_sign

lock_sign rests on the difference of the pump's output charge over the first ten cycles of the
twin runs, late less on time: +117.6, +85.0 and +148.9 fC at tt, ss and ff (the loop bench runs
above, extraction), 93, 87 and 94 % of ten full corrections, so the sign would need the whole
correction to vanish before it turned. The charge is read through the ammeter at the pump's
output, so VCTRL's swing through C2 and the varactors does not enter it. The tanks' start does
enter each run's own charge (-12.2 and +105.4 fC at tt, +393.3 and +478.3 fC at ss), and it
cancels in the difference, since both runs share it. The earlier ten-cycle run read the net
charge from VCTRL and VC1 and held the tanks' start: +54.9, +451.9 and +236.3 fC on the
extraction (whole run of deb8cb7), and on the schematic KLU's round-off in place of Sparse's
turned +21.9 and +25.1 fC at ss and ff into -147 and +187 fC (design review, T5).

## The whole loop on transistors

`make lock` runs the whole loop on transistors at typical (transistor run) with the drawn core's
merged extraction. It last ran to its end on 802d3f9, whose drawing, cells and benches are
1d72fb6's, with three varactor slices; it has not been run on the four. Band 2 was preset at 0.8077 V, the VCTRL that its pre-runs' windows read (279 MHz/V
between them), and the reference was stepped 0.5 ns late at 0.3 us and run 1 us past the step.
doc/plots/lock_tt.png is its phase error and VCTRL.

| Figure over the last 20 cycles | On the extraction (802d3f9) | On the schematic (4b48f9e) |
|---|---|---|
| Wander | 6.50 ps | 3.94 ps |
| Frequency error | 61.1 ppm | 38.5 ppm |
| VCTRL at the end, from the preset | 0.1 mV (0.8078 V) | 2.5 mV (0.897 V) |
| Power | 25.09 mW | 25.1 mW |
| ngspice CPU | 1330 s | 4128 s |

The run ends one R C1 after the step with the phase error still falling (+27 ps at the end), so
its wander is not the settled figure that the settling run gives. The loop model, with its
parameters from the model bench at tt on the same extraction (make lock's own model bench run),
is up to 20.1 % of the step away after the step when started from the run's start, and up to
25.1 % when started from the run's state one cycle before the step (14.7 and 19.3 % on the
schematic). Before the step it is up to 197 ps away: in the run's first 40 ns the tanks' start
kicks VCTRL about 40 mV up, which the model does not show, and the run has not recovered from it
by the step (-157 ps there). The lock point sits 0.16 V below VMID, where the slices' Kvco
changes fastest (60 MHz/V at VMID - 0.3 V, 189 MHz/V at the lock point from the curves): VCTRL
swings 0.75 to 0.81 V after the step, the transistors' gain changes along that swing, and the
model's one immediate gain (139 MHz/V) does not, which is the likeliest cause of the wider
disagreement. The four slices now hold the slope at 193 to 255 MHz/V over VMID +- 0.3 V at tt.

## Amplitude code and tail reference

The tails are 25 uA units of w=4 l=1, 24 fixed, 4, 8 and 16 on the band bits and 6, 12, 24 and 48
on the amplitude code A[3:0] (0.60 to 3.65 mA a side). Each switched group turns on and off in its
drain, its gates staying on the filtered reference NTF, so that a step moves only the units' own
third of channel charge off NTF rather than charging discharged gates from it. The units were
sized from hand runs of the schematic oscillator with every tail scaled from NB_TAIL (tails at
l=0.5 then, 20 ns at VMID, the swing read over the last 3 ns). They gave the units a side that
0.5 V a side needs:

| Band | ff | tt | ss |
|---|---|---|---|
| 000 | 39 | 58 | 88 |
| 011 | 44 | 71 | 116 |
| 111 | 53 | 89 | 156 |

A linear code spanning ff to ss has its middle, the search's first trial, near 105 units in band
111, where ff's drains pass 1.95 V (100 units in band 000 at ff reached 2.09 V between drain and
source, 98 in band 100 1.96 V, in the same hand runs). The band bits therefore add a little (4 a
band) and the code adds 6 a step, so that code 1000 gives 72 units in band 000, where ff's drains
stay at 1.91 V, and code 1111 reaches the row's 0.35 V at ss in band 111 (0.419 V at VMID in qvco_tune's search at ss on the extraction, whole CI run of c4de874). The
sequence starts the oscillator in band 000 at code 1000, the band of least tank loss. The AMP
state's first trial, 1000 in the chosen band, gives ff 88 units in band 100 (1.89 V between a core
drain and source, hand run, schematic), 92 in band 101, ff's highest lock band, and 100 in band
111; the trial's stress in bands 101 to 111 at ff has not been measured. qvco_tune's
startup_stress_v is read over the last 4 ns of a 16 ns start from a 0.1 mV kick, so it is the start
code's settled stress only where the swing has grown by then (0.63 and 0.84 V a side at tt and
ff); at ss the swing had reached 0.07 V, and that figure is not one.

The start-up gain at that start, qvco_tune's startup_gain (1 plus the envelope's growth rate from
a 0.1 mV kick over its decay rate with EN low), is 1.23 at ss on the extraction, against the
plan's 1.45. Hand runs at ss put the rate's dependence on the tail current near the square root
(the growth rate at 56, 88, 98 and 128 units in band 100: -0.08, +0.30, +0.38 and +0.57 per ns,
against a decay of 1.5 per ns), so 1.45 needs about 1.5 times the start's current, which takes
ff's start past 1.95 V. The figure stands in signoff/pending.

NB_TAIL reaches the tails' gates through 0.2 MOhm of res_high_po into 10 pF of MIM and the gates
(NTF), shorted by an nfet while HOLD is high. While the loop is open the bias settles within its
1 us and a band or code step's charge leaves through NB_TAIL's diode, now two units at 50 uA for
half the impedance. Once HOLD falls in TRACK, the filter keeps NB_TAIL's noise out of the tanks. EN
switches the core gates' bias (VGB to VSS when low) rather than the tails, so that the tails' gates
stay on NTF while the oscillator is off. The model bench's twin runs, with NB_TAIL and VPTAT loaded
by a small current and not, give their pushing gains at the lock point: +105.8 MHz/V on NTF and
-45.5 MHz/V on the PTAT tap VPT2, with rq_bias's noise there 2.24 and 13.45 nV/rtHz at 1 MHz
(model bench at tt on the extraction, a hand run of signoff sim on the revision that added them).

## Controller

rq_ctrl runs in the reference domain. After reset it enables the bias for 104 reference cycles.
It then starts the oscillator with HOLD on and the pump off for 64 cycles, while the VMID
follower precharges both filter nodes. When a band search follows, the oscillator runs in band 000
there: the highest band has the least tank loss, so the start code's 72 tail units a side give ss
the most start-up margin while ff's drains stay inside 1.95 V (hand runs at schematic level). The
amplitude code starts at 1000; after 16 cycles a binary search takes 10 cycles a bit: each bit is
set at the start of its step and kept unless amphi, through a two-flop synchroniser, is high at
its end. The 16 + 4 x 10 cycles fit inside the 64. The band search is binary over 64-cycle
windows, followed by the two boundary bands over 256-cycle windows, and counts the divided clock
against the reference. A state AMP then searches the code again from 1000 in the chosen band for
40 cycles, HOLD on and the pump off. In TRACK the pump runs and HOLD is off. The code is frozen in
TRACK and LOCKED and searched again on every return to VCO (relock, band step, reference gap).

| Step | Reference cycles | At 100 MHz |
|---|---|---|
| BIAS | 104 | 1.04 us |
| VCO: start, amplitude code | 64 (16 + 4 x 10 used) | 0.64 us |
| SEARCH | 3 x 72 + 2 x 264 = 744 | 7.44 us |
| AMP: amplitude code again | 40 | 0.40 us |
| TRACK to locked | at least 4 x 128 = 512 once PHOK holds | 5.12 us and the acquisition |
| Total to locked | at least 1464 | 14.64 us and the acquisition |

### Lock detection

Lock is judged on D, the divided count less the reference count since TRACK began, which is never
cleared. The divided count crosses into the reference domain as a 4-bit Gray code sampled on
clk_ref's falling edge. While PHOK holds, every divided edge lies within about 1 ns of a rising
reference edge, so the sample is taken at least 3.9 ns from any change of the count and D reads
exactly, without the crossing's +-1. locked rises when, for four 128-cycle windows running, D stays
within +-1 of its value when the windows began without moving from -1 to +1, PHOK holds in every
cycle, and VLO and VHI stay low. Anything else starts the windows again. Once locked, lol rises
when D moves by 2 or when PHOK fails in two windows running. A single failure of PHOK does not
start a new search. VLO or VHI counts only after 64 consecutive cycles. In TRACK it moves the band
one step toward the window's centre, once, and a second trip gives cal_fail.

PHOK comes from rq_pfd. ACT, high while UP or DN is, drives 9.7 um of res_high_po into 98 fF of
MIM, and a flip-flop clocked as ACT falls takes the RC's inverted output. PHOK therefore falls for
the next cycle when UP or DN outlasted the RC, and it is latched once a comparison. The pfd bench
ramps the offset 50 ps a cycle after its dead-zone pattern, first with REF leading and then DIV,
from 50 ps off (schematic, the kit's cells as laid out, in the whole run of `.ci/run` named in the
README):

| Figure | tt | ss | ff |
|---|---|---|---|
| UP width at which PHOK falls | 1.052 ns | 1.522 ns | 0.746 ns |
| DN width at which PHOK falls | 1.122 ns | 1.543 ns | 0.766 ns |
| PHOK changes other than as a comparison ends | 0 | 0 | 0 |
| RESET_B low, inputs aligned | 571 ps | 785 ps | 434 ps |
| UP and DN overlap, inputs aligned | 278 ps | 416 ps | 190 ps |
| UP / DN width with the inputs aligned | 388 / 412 ps | 563 / 590 ps | 278 / 303 ps |
| Phase error at which PHOK falls, REF / DIV leading | 0.66 / 0.71 ns | 0.96 / 0.95 ns | 0.47 / 0.46 ns |
| Dead zone | 0 ps | 0 ps | 0 ps |

About half of the trip is the RC, and the rest is the NAND, the inverter after the RC and the
flip-flop's setup, so the trip follows the gates' corner as well as the resistor's and the
capacitor's. The longest UP or DN of a locked cycle is its width with the inputs aligned and the
locked offset, under 0.65 ns at every corner. ACT taps the output drivers' first stages, so neither the reset path nor
the pump's switches carry its load. The co-simulation gives the RTL a PHOK from the model's own
UP and DN (model/edges.py, PhaseWindow), which falls when either outlasts 1.052 ns, the trip at
tt, at every corner, so at ff the model's window is wider than the circuit's.

### PFD reset

RESET_B comes from an a21oi_2 of both Q high and a copy of that request delayed by a nand2_1 and
three inverters. It falls one gate after the later flip-flop's Q rises, as the NAND did before,
and rises only once the delayed copy has gone, so that the flip-flops stay in reset until each
master has cleared. A dfrtp_1 as laid out, its clock high and D at VDD, needs RESET_B low for the
widths below to stay clear once the clock stays high (`make reset-minimum`, benches/reset_minimum.py,
by hand on f7eeeed's cells: a bisection of the source's pulse width to 4 ps, RESET_B from a kit
inv_2 into two flip-flops' pins, read at VDD / 2). Halving its time step (1 ps steps, 5 ps at
most) moved the figures by 2 ps at ss, 1.71 V, -40 C and by none at tt. The pulse is RESET_B's
shortest low time in the pfd_pulses bench at the same point, and at tt, 1.8 V the pfd bench's,
both in the run named in the README.

| Process, supply, temperature | Minimum | Pulse | Ratio |
|---|---|---|---|
| tt, 1.8 V, 27 C | 306 ps | 571 ps | 1.87 |
| tt, 1.71 V, -40 C | 359 ps | 648 ps | 1.80 |
| ss, 1.71 V, -40 C | 463 ps | 817 ps | 1.76 |
| ss, 1.71 V, 125 C | 426 ps | 788 ps | 1.85 |
| ss, 1.89 V, -40 C | 353 ps | 641 ps | 1.82 |
| ff, 1.89 V, -40 C | 230 ps | 437 ps | 1.90 |
| ff, 1.89 V, 125 C | 217 ps | 456 ps | 2.10 |
| ff, 1.71 V, 125 C | 253 ps | 520 ps | 2.06 |

The kit's Liberty gives dfrtp_1 a minimum RESET_B pulse of 0.18 ns at tt and 0.42 ns at ss, -40 C
and 1.60 V for a 10 ps edge; the simulated minimum at tt lies above it, since it is the time the
master needs with its clock high. The UP and DN overlap is what the pump conducts in lock; it
depends on which input comes later, since UP's drivers run two stages longer than DN's. The model
bench reads it in cycles whose divided edge reaches the detector about 120 to 145 ps after the
reference (383, 540 and 274 ps at tt, ss and ff), longer than with the inputs aligned, so the
pump's share of the jitter estimate is on the high side. The model takes UP's width as the phase
error plus that overlap, so its PHOK window at tt is 0.67 ns of phase error, beside the circuit's
0.66 ns with REF leading and 0.71 ns with DIV leading.

### Watchdog and fault states

The watchdog runs in the divided-clock domain on a 4-bit Gray count of reference edges, sampled
through two flip-flops. A sample taken on a reference edge reads the count before or after that
edge, never an older one, so aligned edges cannot read as a stopped reference, as the earlier
parity toggle could. After 16 divided cycles without a change of the count, the divided-clock
domain itself clears locked, turns the pump off and sets HOLD, since the reference domain has
stopped with its clock. Once the reference returns, the flag falls after 8 changes of the count;
by then the reference domain has seen it, and the sequence searches the band again from band 000,
whether auto_relock is set or not. Both Gray buses are timed with one period of data path in the
flow's constraints, not cut.

Every state that does not track turns the pump off with HOLD on, so VCTRL rests at VMID:

| State | Cause | Status | Until |
|---|---|---|---|
| cal_fail | the target lies beyond the oscillator's reach, or a second band step is needed | cal_fail (bit 1) | enable cleared or reset |
| No divided clock | no divided edge for 16 reference cycles once the search has begun | bit 6 | enable cleared or reset |
| Reference loss | 16 divided cycles without a reference edge | locked low, lol | the reference returns, then a new search |

cal_fail means that the target is outside the oscillator's reach, which is 87 to 111 MHz of
reference at typical (qvco_tune's range at tt divided by 32, schematic). lol and cal_fail hold
until enable is cleared or reset. A loop whose pump is dead never locks, because its frequency
error carries the phase through PHOK's window, while D may stay within +-1 for longer. At tt the
model's window is about -+0.67 ns (the trip less the 0.38 ns overlap), so an error of 0.086 %
crosses it in about 160 cycles, under the 512 that lock needs (an estimate from the error; in
dead_pump_near_band PHOK fell twice in 3000 cycles of TRACK as the leakage moved the error from
0.086 to 0.045 %, in the logic bench of the run named in the README). An error under about 0.03 % stays inside the window for four windows, so such
a loop would read as locked until PHOK failed in two windows running.

### Logic bench

The logic bench runs its cases on tests/cases/params_tt.json, which the model bench wrote at tt:
`signoff sim signoff/rhizo_quad.toml model --corner tt --out build/sim_model_tt` on commit f7eeeed,
copied from the run folder's spec/model/tt/params_tt.json unchanged. Its source field names the
generator, that rq_qvco was simulated extracted and that the kit's cells were taken as laid out. Against the typed-in set it replaces, the
varactor pole is 22.8 MHz (3 MHz typed) and HOLD's time constant 15.9 ns (60 ns typed). The three
references lock in bands 3, 2 and 2 at 98, 100 and 102 MHz.

`make logic` runs 39 cases of rq_ctrl against the loop model and the reset test (0 failed,
1 listed miss, 0 unknown outputs, 49 s of simulator CPU, in the run named in the README). The
cold starts lock in 15.29, 15.27 and 14.87 us at 98, 100 and 102 MHz. amp_search_chosen_band is a
listed miss: the measured set gives bands 000 and 010 the same code, 0110, and 100 MHz picks band
010, so the case cannot tell the two searches apart. amp_search_chosen_band_98mhz makes the same
checks in band 011. The cases added for the lock detector, the watchdog and the fault states are listed below.

| Case | What it checks | Result |
|---|---|---|
| aligned_edges_200us | pump currents made equal and leakage nil; once the phase is within 0.5 ps, 200 us with each divided edge played 1 ps early, on time or 1 ps late at random: no loss flagged, locked held, D unchanged | passed: 6714, 6638 and 6648 edges early, on time and late |
| watchdog_aligned_and_offset | clocks played directly, aligned, 1 ps apart in random order, 300 ps either way, half a period apart and 40 % fast, 1000 cycles each: no loss flagged; the reference stopped: flagged at the 16th divided edge | passed: 16 in each |
| offset_through_zero | locked, the leakage ramped so that the offset runs from +0.45 to -0.47 ns over 100 us: locked held, no lol, D unchanged | passed, PHOK never fell |
| phok_fails_once_and_twice | one reference edge 1.5 ns late: no lol; two such edges 1.5 windows apart: lol | passed |
| dead_pump_near_band, dead_pump_100mhz | the pump dead, the target 0.086 % from the band's f(VMID), and 100 MHz: locked never rises over 3000 cycles of TRACK | passed |
| dead_divider | no divided edge: status bit 6, pump off, HOLD on, VCTRL at VMID, no cal_fail | passed, status 0x60 |
| divider_dies_locked | the divided clock stops while locked: lol, then status bit 6, pump off and HOLD on | passed, status 0x64 |
| reference_loss, reference_loss_without_auto_relock | locked falls within 16 divided edges of the last reference edge with the pump off and HOLD on; the returning reference is searched again and locks | passed, at the 16th edge |

Each of these new cases fails against the previous rq_ctrl (commit af620fc, with a phok port added
and left unused) in a run by hand: the aligned edges flagged 10 losses in 200 us, the dead pump
locked, the dead divider gave no status bit, the offset through zero moved D, the watchdog on
played clocks flagged the loss at the 10th edge, and the returning reference was not searched
again without auto_relock.

The model bench's cold start (model/cosim.py) locks in 15.27, 14.90 and 15.95 us at tt, ss and ff
in the run named in the README, under the 20 us row. Holding PHOK over the windows adds the time
from TRACK until the phase error stays inside PHOK's trip: at 100 MHz TRACK began 9.62 us after
reset and locked rose 5.56 us later, 0.44 us more than the four windows (model bench at tt on
commit e43654d, with the earlier PFD).

The model drives amphi high when the oscillator is on and the code is above amp_codes[band], the
code at or below the threshold, and its swing settles within a reference cycle. The parameter
file's amp_codes, 6, 6, 6, 7, 7, 7, 8, 8 for bands 000 to 111, are the model bench's own searches
at tt. The registers, among them the amplitude code at address 3, are listed in the
[datasheet](datasheet.md). The amplitude cases:

| Case | What it checks | Result |
|---|---|---|
| amp_search_start_up | band 000 through the VCO state; codes 1000, 0100, 0110, 0111, 0110 (amp_codes[0] = 6), the first step's end 25 cycles in, the last by cycle 56 | passed |
| amp_search_chosen_band | at 100 MHz, the chosen band's code apart from band 000's | listed miss: band 010 and band 000 share 0110 |
| amp_search_chosen_band_98mhz | the code held at 0110 through SEARCH; in band 011 codes 1000, 0100, 0110, 0111 over 40 cycles with HOLD on and the pump off; TRACK at 0111 | passed |
| amp_frozen_track_locked | amphi flipped 929 times over 1813 cycles of TRACK and LOCKED; the code stays 0110, lock held | passed |
| amp_relock | every band's code three lower while locked: frozen; a two-cycle slip's relock searches from 1000 and reaches the new codes | passed |
| amp_register | register 3 reads 0x08 in reset and the code on amp[3:0] when locked (0x06 in band 010); a write changes nothing | passed |
| amphi_stuck_high, amphi_stuck_low | codes 0000 and 1111 in both searches; the sequence locks | passed |

The band step and the reference-loss cases also check the code searched again after their
return to VCO.

## Logic flow

`make flow` (benches/flow.py) takes rq_ctrl through OpenROAD-flow-scripts for sky130hd; on commit
14caa64 it ran in 250 s wall and 376 s of CPU on two cores. Synthesis gave 1,266 cells (212
registers), on a 167.8 um square die at 47 % use after routing. Both corners below carry the 5 %
derate, and no router violations are left. The two Gray buses are timed with a one-period
maximum delay, clock latency ignored and no hold check (6.74 ns of slack left on the divided count
into gray_first at the slow corner), and only the watchdog's one-bit flag is cut. The worst setup path runs from div_step through D's
accumulation into phase_count; in the first try the offset from the windows' origin was
subtracted in the same cycle and missed 8 ns by 2.1 ns at the slow corner ([design
failures](failures.md)). phok's first synchroniser stage is timed from its input delay like vlo,
vhi and amphi. The flow runs no LVS, since the installed flow's lvs target fails.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss, 100 C, 1.60 V) | 0.560 ns | 0.322 ns |
| fast (ff, -40 C, 1.95 V) | 2.972 ns | 0.113 ns |

## Amplitude detector

rq_amp's figures come from `make amp` (the amp bench at tt, ss and ff over eight fixed-seed
mismatch samples, build/amp) and the same bench without mismatch (build/amp_nom), schematic, on
this revision's rq_amp and rq_bias; the [datasheet](datasheet.md) has its table.

| Corner | Threshold, no mismatch | Over eight samples | Sigma (offset in swing) |
|---|---|---|---|
| tt | 0.541 V | 0.539 to 0.563 V | 7.8 mV |
| ss | 0.526 V | 0.522 to 0.550 V | 8.7 mV |
| ff | 0.561 V | 0.559 to 0.583 V | 7.9 mV |

The followers see about 0.8 of the swing through 18 fF into their gates, so the threshold is
(VAMP - VB_BUF) / 0.8 plus the rectification loss. VAMP less VB_BUF is 0.2 VDD from one poly
ladder, so the resistors' corners cancel and VDD's -+5 % moves the threshold about -+23 mV;
the loss, some nVt a follower, grows with heat and takes back part of it at hot ss.

benches/measure/detector.py's threshold_v runs two ramps in one ngspice session, so the models
load once: a coarse one from 0.47 to 0.65 V at 2 mV/ns (20 mV a decision), then a fine one at
0.2 mV/ns (2 mV a decision) from 33 mV below the coarse reading, each read halfway between the
last decision below the threshold and the first above. The held node lags the swing by about
7 ns, so the coarse reading lies 0 to 24 mV above the threshold and the fine one about 1.4 mV
above it; a fine ramp that misses the threshold, or reads it within 8 mV of its start, where the
held node is still settling, moves and runs again. Against the earlier two-deck reading (coarse
0.42 to 0.70 V at 1 mV/ns, fine -+20 mV at 0.2 mV/ns) the session reads within -1.5 to +0.6 mV
at tt, ss and ff and on two mismatch samples, in 7.2 to 8.4 s of CPU against 11.6 to 16.7 s,
the two run alternately on the loaded machine (hand runs with signoff's headers, commit 02c1885).
The step of 12 a tank cycle is converged: 9 to 50 steps read the same threshold on the fine
ramp, and 8 and 6 steps read it 2 and 4 mV high.

The held node rises with the followers and falls at the bleed's 3.7 uA into 0.29 pF, about
12 mV/ns: after the bench's 0.45 V swing steps it settles within 2 mV in 14 to 31 ns up and 27 to
57 ns down over the corners and samples, and AMPHI shows the new level on the first to third CK
edge. rq_ctrl's ten reference cycles a search step are 98 to 102 ns, so the detector is not what
limits a step; the tank's own settling after a code change is the oscillator benches'.

The amp bench runs each corner's process and supply at its own temperature and at each end of
-40 to 125 C that it is not, in one session (`option temp` before each run, the temperature read
back from ngspice), and prints AMPHI's delay at the first decision of the fine ramp above the
threshold, within one 2 mV decision of it. Row amp_decision takes the longest. DET's settling
is the longer of the step up and down, counted in reference cycles against the 7 of rq_ctrl's
10-cycle search step that remain after its output register and AMPHI's synchroniser.

| Corner | Temperature | Threshold | AMPHI after CK | DET settles |
|---|---|---|---|---|
| tt | 27 C | 0.5416 V | 1.935 ns | 3.26 cycles |
| tt | -40 C | 0.5276 V | 2.723 ns | 3.26 cycles |
| tt | 125 C | 0.5596 V | 1.390 ns | 3.26 cycles |
| ss | 125 C | 0.5267 V | 1.881 ns | 3.86 cycles |
| ss | -40 C | 0.4973 V | 4.352 ns | 4.86 cycles |
| ff | -40 C | 0.5613 V | 1.897 ns | 2.66 cycles |
| ff | 125 C | 0.5939 V | 1.172 ns | 2.66 cycles |

These come from `signoff sim signoff/rhizo_quad.toml amp --corner tt,ss,ff` without mismatch on
the schematic (commit 02c1885's benches). amp_decision is missed at tt (2.723 ns) and ss
(4.352 ns), both at -40 C, and met at ff (1.897 ns); on the coarse ramp's first decision above
the threshold, up to 20 mV over it, the same runs read 2.518 and 3.678 ns. At ss and -40 C DET
settles in 4.86 cycles, so the search step's 7 cycles are less than twice the settling there.

## Open items

These stand in signoff/pending, each with its reason and the attempts made so far.

| Item | Figure | Target | Source |
|---|---|---|---|
| Kvco over VMID +- 0.3 V in the bands the sweep locks in | 162.6 to 244.7 MHz/V at ff (201.8 to 258.3 tt, 186.8 to 269.9 ss) | 167 to 295 MHz/V at every corner | extraction, model bench |
| Each varactor slice's Q from the VCTRL step | 49.3 at tt (54.9 ss, 67.4 ff) | 50 | extraction, model bench |
| Start-up gain at the start code in band 000 | 1.23 at ss (1.69 tt, 2.16 ff) | 1.45 | extraction, qvco_tune |
| Coarse bank's step | 3.53 % at ss (3.23 tt, 2.99 ff) | about 3 % | extraction, qvco_tune |
| VB_VAR at ss, 1.71 V and -40 C | the replica's source 51 mV below VMID (70 mV below its sloped target), after four attempts | the sloped target | schematic, benches/bias.sp |
| Each buffer's current | 1.14 to 1.30 mA at tt over eight samples | 1.2 mA | schematic buffers on the extraction, qvco_quad |

The figures on the extraction come from the whole CI run of c4de874.
rq_bias now draws 0.343 to 0.437 mA over -40 to 125 C at the three corners (0.389 mA at tt and 27 C), over its 0.4 mA budget above about 60 C, since the tail reference runs two units at 50 uA and VAMP's divider takes about 24 uA (schematic, benches/bias.sp by hand on this revision); it stands in signoff/pending. The
[design failures](failures.md) record the drawn core in Layout of rq_qvco and VB_VAR's attempts in
Varactor bias in the whole sign-off. The [design review](design_review.rst) keeps every review
finding and what covers it. [Corner crossings](crossings.md) gives the block benches at the corner
crossings (slow and cold, fast and hot at 1.71 V, passives against transistors), where no row of the
specification was missed on the cells before this revision's rq_bias and KLU. Those benches have not
been rerun since.

## CPU time

Wall seconds of one bench at one corner (one sample where a row has samples) in the whole run of
`.ci/run` on a clean clone of c4de874, from its run folders' times, with the machine running
eight jobs at once and more where a bench runs its own in parallel. Every oscillator and loop
bench simulates the drawn core's merged extraction, and every oscillator bench first measures
rq_amp's threshold and searches the amplitude code.

| Bench | Wall time | Runs in a sign-off |
|---|---|---|
| qvco_tune | 691 to 724 s | 3 corners |
| qvco_quad | 60 to 117 s a sample | 3 corners x 8 samples |
| qvco_modes | 109 to 160 s a sample | 3 corners x 8 samples |
| qvco_pn | 743 s | tt |
| pump | 397 to 604 s | 3 corners |
| pfd, div | 24 to 25 s and 177 to 203 s | 3 corners, div 3 more under its fault |
| model | 1178 to 1206 s, in up to four runs side by side (1834 s of child CPU at tt) | 3 corners, and 3 more under the pump fault |
| loop | 1306 to 1435 s: its measurements, the settling run beside the transistor run's presets, and the transistor run | 3 corners |
| logic | 115 s | once, and once more under its fault |
| flow | 550 s (OpenROAD and Yosys, two cores) | once |

The oscillator, pump and divider benches now load the models once a session: rq_amp's
threshold runs its two ramps in one ngspice process, qvco_modes runs the search's trials and its
eight starts of 16 ns in another, the pump its tuning runs and trials in a third, and the
divider both swings' sweeps in a fourth. The search's trials kick the tanks to about 0.5 V a side
and run 7 ns. qvco_tune runs two ngspice processes side by side (the threshold and the pump's
rails beside the start-up runs, then the trials and the tuning runs each split by band), and now
also runs every band at the pump's two rails (16 runs of 10 ns). The table gives the CPU minutes
that each bench prints for its own ngspice runs (for qvco_tune and amp, the CPU of the whole
`signoff sim` process), one corner and one sample, before (benches of af620fc) and after
(benches of 8a37e8c), from `signoff sim` runs on this machine while other jobs ran on it. The same measurement run of qvco_quad took 0.31 to 0.47 minutes across these runs, so
a figure moves by about a quarter with the load, and two processes side by side each run slower.

| Bench | Corner | Before | After | Wall time before and after |
|---|---|---|---|---|
| qvco_tune, the whole process | tt | 8.8 | 6.8 | 9.0 and 4.1 minutes |
| qvco_tune, the whole process | ss | 7.5 | 8.1 | 7.5 and 5.1 minutes |
| qvco_tune, the whole process | ff | 8.5 | 7.8 | 8.5 and 4.7 minutes |
| qvco_quad, a sample | tt | 0.77 to 0.87 | 0.73 to 0.88 | |
| qvco_quad, a sample | ff | 0.88 to 1.05 | 0.69 to 0.86 | |
| qvco_modes, a sample | tt | 1.98 to 2.09 | 1.12 to 1.24 | |
| qvco_modes, a sample | ss | 1.86 to 2.04 | 1.09 to 1.13 | |
| pump | tt | 4.13 | 3.25 | |
| pump | ss | 4.06 | 2.77 | |
| div | tt | 2.13 | 1.55 | |
| div | ss | 1.85 | 1.58 | |
| amp, every temperature | tt, ss, ff | 1.29 in all (one temperature) | 2.15 in all | |
| rq_amp's threshold, one call | tt, ss, ff | 11.6 to 16.7 s | 7.2 to 8.4 s | |

Of qvco_tune's minutes after, the 16 runs at the pump's rails take about 1.7 and the tuning
runs at the window with the VCTRL step about 3.0 at tt; the search's 32 trials fell from 3.9 to
about 1.3 minutes there. At ss the rails' runs outweigh what the trials save.

Every figure that these benches printed before is printed again equal, apart from rq_amp's
threshold (within -1.5 to +0.6 mV, the fine ramp's 2 mV decisions) and what follows from it,
and qvco_modes' final lags, which the 16 ns starts move by at most 0.002 deg. qvco_modes' tt
sample 1 finds code 0110 in place of 0111, since its trial at 0111 swings 0.5390 V against
thresholds of 0.5376 V after and 0.5391 V before, and prints lags 0.04 deg lower and a start-up
of 6.965 ns in place of 6.324 ns. qvco_pn and qvco_alone, which share the threshold and the
trials, print pn_1mhz_dbc -119.92 dBc/Hz and 3.5664 GHz, 0.5523 V and 0.02 deg at tt as before,
and the mode bench's known answer (reversed coupling, 0 of 8 starts) still holds. At tt the pump's session puts the lock point 0.1 mV higher
(0.7820 V), and its charge and ripple runs, whose charges a cycle are differences of about
30 fC pulses, answer with the zero-offset charge 0.04 fC smaller, the mismatch at -1.11 % in
place of -1.33 %, and the ripple at 0.0525 mV in place of 0.0556 mV (-84.4 against -83.9 dBc);
at ss every pump figure is equal.

## CI time

The whole run of `.ci/run` on a clean clone of eb93c37, the one named in the README, took 42.6
minutes on 8 cores: the spec check 29.9 minutes, the three faults 12.1 minutes after it, and
pytest (3.4 minutes) and the drawn core's sign-off beside them. Its longest single run was the
loop bench, about 17.5 minutes a corner from its folder's first file to its last (4.7 to 5.4
minutes of block measurements, then 12.3 to 12.8 minutes of the settling run, the preset and the
twin runs), and the 18 runs of pfd_pulses took about 1.6 minutes each. The simulations take the
kit's cells as laid out from that run on, which adds their wiring capacitance to every bench.

In the whole run of `.ci/run` on a clean clone of c4de874 the spec check took 43.4 minutes on 8
cores, with pytest (6.2 minutes) and the drawn core's sign-off beside it. signoff dispatches the
benches in the order of the locked rows, so the loop bench starts after the oscillator benches'
48 mismatch samples, about 17 minutes in. That run was stopped during its faults, once the logic
and divider faults had been caught, to run the last commit. The whole run of 79f8a1f (the same
benches, its figures equal to c4de874's) took 57.8 minutes: the spec check 41.6 minutes, the three
faults 15.7 minutes (the pump's fault reruns the model bench at every corner), the loop bench
21.1 to 22.8 minutes a corner. The longest single run is the loop bench, 21.8 to 23.9 minutes a corner on
the loaded machine, inside the 25-minute cap but with little room, and the whole run is past the
30 minutes that CI aims at. The amplitude code added most of it: the search's trials and rq_amp's
threshold in every oscillator bench and sample, and a heavier oscillator (the tail code's
devices and rq_amp). The loop bench now searches as the sequence does, in band 000 and the chosen
band (it searched all eight bands, 5.8 to 6.8 minutes, in the run of edc0035), and measures rq_amp's
threshold beside its first run.
