# Rhizo-Quad design notes

## Sources of the figures

Unless a figure names another run, it comes from `signoff sim` of each bench of
signoff/rhizo_quad.toml at tt, ss and ff on 1d72fb6 (the model bench at tt from `make lock`'s run
on 802d3f9, whose drawing, cells and benches are 1d72fb6's). The whole run of `.ci/run` on a clean
clone of 472aa4a, whose drawing and benches are 1d72fb6's and whose cells differ only in rq_qvco's
wire loads, which the extraction replaces, gave the same figure for every row. Those runs did not judge the limits' new rows that are not built, and they judged the
reworded rows (jitter, lock_count, lock_sign and model_agreement) in their earlier form.

"Extraction" is ngspice with the drawn QVCO core's capacitance extraction (Magic, its fingers
merged by layout/merge_fingers.py) and every other cell's schematic; every oscillator and loop
row simulates it. "Schematic" is ngspice on the cells' SPICE with junction areas and estimated
wire loads; rq_qvco's wire loads follow its extraction. "Model" is the edge-by-edge loop model
(model/) with its parameters measured by the model bench at the same corner, on the extraction.
"Settling run" is the loop with the oscillator and dividers replaced by one phase integrator
fitted at that corner and every other block on transistors. "Transistor run" is ten reference
cycles of the whole loop on transistors with the extracted core, started in lock. Jitter and
phase noise are estimates from .noise and the impulse sensitivity, because ngspice has no
periodic noise analysis and its devices are silent in transient. Rows with samples give the
worst of eight fixed-seed mismatch samples.

## Design figures at the lock point

These were printed beside the rows by the model bench at each corner (extraction), and the phase
margin is the model's. The loop's filter and pump were kept: with the oscillator gain measured
on the extraction the bandwidth stays inside 1.5 to 3.0 MHz and the phase margin above 58 deg at
every corner's lock point.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Lock point | band 2 at 0.792 V | band 0 at 0.733 V | band 5 at 1.069 V | extraction |
| VMID | 0.949 V | 0.902 V | 0.997 V | schematic |
| Kvco at the lock point, from the tuning curves | 189 MHz/V | 201 MHz/V | 193 MHz/V | extraction |
| Static gain of a VCTRL step, against an unstepped twin run from the same start | 176 MHz/V | 204 MHz/V | 212 MHz/V | extraction |
| Immediate share of that step | 0.74 | 0.75 | 0.57 | extraction |
| Varactor bias pole | 22.9 MHz | 19.8 MHz | 23.6 MHz | extraction |
| Immediate gain, which the model uses | 139 MHz/V | 151 MHz/V | 111 MHz/V | extraction |
| Kvco at VMID - 0.3 V and + 0.3 V | 60 and 176 MHz/V | 74 and 215 MHz/V | 39 and 101 MHz/V | extraction |
| VCTRL load | 3.89 pF | 4.04 pF | 2.69 pF | extraction |
| Icp up and down | 126 and 133 uA | 101 and 108 uA | 158 and 163 uA | schematic |
| PFD reset pulse | 239 ps | 345 ps | 174 ps | schematic |
| Divider delay | 821 ps | 1154 ps | 626 ps | schematic |
| Phase margin | 60.7 deg | 58.4 deg | 63.7 deg | model |

The pump's leakage is 16 to 21 nA (schematic). At tt and ss the nearest band's f(VMID) lies
above the target, so the lock point sits 0.16 to 0.17 V below VMID, where the slices' Kvco falls
(design review, T1); at ff it sits 0.07 V above.

The jitter estimate (model) at tt is led by the pump, and VB_VAR's noise from rq_bias comes
second. At ff VB_VAR's term is 0.19 ps against the pump's 0.37 ps.

| Source of jitter at tt | rms jitter, 10 kHz to 50 MHz |
|---|---|
| Pump | 0.43 ps |
| VB_VAR, from rq_bias | 0.22 ps |
| Filter resistor R | 0.14 ps |
| Reference | 0.08 ps |
| QVCO tail | 0.07 ps |

VB_VAR's term is rq_bias's own noise at the slices' mean gate, from .noise at the lock point's
bias, taken to frequency through the gain from that mean gate. That gain was measured by twin
runs with VB_VAR loaded until its gates move 5 to 40 mV. The figures below are the model
bench's, on the extraction, and the last row comes from an earlier revision's model bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Noise at the slices' mean gate, 1 MHz | 20.0 nV/rtHz | 27.4 nV/rtHz | 16.4 nV/rtHz |
| Flicker share of it | 38 % | 29 % | 48 % |
| Gain from the mean gate to frequency | -146 MHz/V | -161 MHz/V | -164 MHz/V |
| Its phase noise free-running at 1 MHz | -113.7 dBc/Hz | -110.1 dBc/Hz | -114.4 dBc/Hz |
| Drift at the lock point, 10 K hotter, with VB_VAR's sloped target | -30.1 ppm/K | -9.6 ppm/K | +9.3 ppm/K |
| The same drift before the sloped target | -62 ppm/K | -76 ppm/K | -25 ppm/K |

The QVCO's phase noise at 1 MHz by source at the tt lock point comes from the model bench
(extraction). qvco_pn gives -119.28 dBc/Hz in all at band 011 (extraction, -118.95 on the
schematic before the core was drawn).

| QVCO source | Phase noise at 1 MHz |
|---|---|
| Tail | -122.6 dBc/Hz |
| Varactors | -126.1 dBc/Hz |
| Core | -127.2 dBc/Hz |
| Coil | -131.4 dBc/Hz |

## Bandwidth over the reference range

The model bench sweeps the reference from 98 to 102 MHz in 0.25 MHz steps (benches/pll.py model,
model/sweep.py). At each reference a cold start of rq_ctrl's RTL against the model, in Icarus
under cocotb, gives the band that the search picks and VCTRL once the loop is locked and its
phase settled (the mean of VCTRL once a cycle from then to the run's end); the loop's figures
come from kvco_at there. The figures below come from two runs of the model bench on a7c3232
with this sweep, with the drawn core's merged extraction: `signoff sim signoff/rhizo_quad.toml
model --corner tt`, and the same with `--corner ss,ff`. doc/plots/sweep_tt.png draws tt's from
that run's folder (`python3 benches/plot_sweep.py build/sweep_tt/spec/model/tt`). At tt:

| Reference | Band | VCTRL | VCTRL - VMID | Kvco, curve / loop | Bandwidth | Peaking | Lock |
|---|---|---|---|---|---|---|---|
| 98.00 MHz | 3 | 0.8896 V | -0.0595 V | 219 / 161 MHz/V | 2.147 MHz | 0.974 dB | 14.61 us |
| 98.25 MHz | 3 | 0.9250 V | -0.0241 V | 231 / 170 MHz/V | 2.257 MHz | 0.959 dB | 14.58 us |
| 98.50 MHz | 3 | 0.9594 V | +0.0103 V | 237 / 174 MHz/V | 2.317 MHz | 0.953 dB | 14.54 us |
| 98.75 MHz | 3 | 0.9922 V | +0.0431 V | 250 / 184 MHz/V | 2.442 MHz | 0.950 dB | 14.50 us |
| 99.00 MHz | 3 | 1.0238 V | +0.0747 V | 254 / 187 MHz/V | 2.479 MHz | 0.951 dB | 14.46 us |
| 99.25 MHz | 3 | 1.0554 V | +0.1064 V | 252 / 185 MHz/V | 2.454 MHz | 0.949 dB | 14.43 us |
| 99.50 MHz | 3 | 1.0869 V | +0.1378 V | 256 / 188 MHz/V | 2.491 MHz | 0.952 dB | 14.39 us |
| 99.75 MHz | 2 | 0.7422 V | -0.2069 V | 149 / 109 MHz/V | 1.424 MHz | 1.200 dB | 14.36 us |
| 100.00 MHz | 2 | 0.7902 V | -0.1589 V | 183 / 134 MHz/V | 1.775 MHz | 1.063 dB | 14.32 us |
| 100.25 MHz | 2 | 0.8318 V | -0.1173 V | 200 / 147 MHz/V | 1.955 MHz | 1.012 dB | 14.28 us |
| 100.50 MHz | 2 | 0.8693 V | -0.0798 V | 229 / 168 MHz/V | 2.238 MHz | 0.959 dB | 14.25 us |
| 100.75 MHz | 2 | 0.9027 V | -0.0464 V | 248 / 183 MHz/V | 2.423 MHz | 0.947 dB | 14.21 us |
| 101.00 MHz | 2 | 0.9342 V | -0.0149 V | 258 / 190 MHz/V | 2.508 MHz | 0.952 dB | 14.18 us |
| 101.25 MHz | 2 | 0.9649 V | +0.0158 V | 269 / 198 MHz/V | 2.609 MHz | 0.967 dB | 14.14 us |
| 101.50 MHz | 2 | 0.9938 V | +0.0447 V | 283 / 208 MHz/V | 2.733 MHz | 1.004 dB | 14.11 us |
| 101.75 MHz | 2 | 1.0218 V | +0.0727 V | 287 / 212 MHz/V | 2.772 MHz | 1.020 dB | 14.34 us |
| 102.00 MHz | 2 | 1.0498 V | +0.1007 V | 283 / 209 MHz/V | 2.736 MHz | 1.005 dB | 14.30 us |

At each corner, with the reference, band and VCTRL (and VCTRL - VMID) of each extreme:

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz (bandwidth_span_low, >= 1.5) | 1.4242 MHz, missed: 99.75 MHz, band 2, 0.7422 V (-0.207) | 1.2592 MHz, missed: 98.50 MHz, band 1, 0.6692 V (-0.233) | 1.3330 MHz, missed: 99.00 MHz, band 4, 0.8075 V (-0.189) |
| bw_max_mhz (bandwidth_span_high, <= 3.0) | 2.7724 MHz: 101.75 MHz, band 2, 1.0218 V | 2.8334 MHz: 101.25 MHz, band 1, 1.0190 V | 2.2381 MHz: 101.00 MHz, band 4, 1.1473 V |
| peaking_max_db (peaking_span, <= 2.0) | 1.2003 dB: 99.75 MHz, band 2, 0.7422 V | 1.5561 dB: 101.25 MHz, band 1, 1.0190 V | 1.4840 dB: 99.00 MHz, band 4, 0.8075 V |
| Bands over the range | 3, 2 | 2, 1, 0 | 5, 4, 3 |
| Lock time over the range | 14.11 to 14.61 us | 14.28 to 14.93 us | 14.04 to 14.89 us |
| The model's nearest f(VMID) picks another band | at 99.75 MHz (band 3) | at 101.75 MHz (band 1) | nowhere |

At every corner the least bandwidth comes where the search has just changed band: the new band
is entered 0.19 to 0.23 V below VMID, while the old one is left 0.14 to 0.19 V above it: each
curve is flatter below VMID than above, so half a band step takes more VCTRL below VMID than
above it. At 99.75 MHz at tt (3.192 GHz) band 2's f(VMID) is
1.37 % above the target and band 3's 1.33 % below; over 256 reference cycles both count errors
are three to four counts, and a tie keeps the faster band. The model's own lock point (nearest
f(VMID) on a logarithmic scale) picks band 3 there; everywhere else it agrees with the
co-simulation. Band 2 then locks 0.207 V below VMID, where the curve's slope has fallen from
259 MHz/V at VMID to 149. Each band's curve now has nine points over the window, and the knee
shows in all eight: at tt the curve's slope is 44 to 58 MHz/V at the window's bottom, 72 to
106 MHz/V at VMID - 0.3 V, 184 to 381 MHz/V at its peak 0.14 V above VMID, and 147 to 281 MHz/V
at the window's top, from band 7 to band 0 ([plot](plots/sweep_tt.png), model on the
extraction). The four equal varactor slices centred around VMID (design review, T1 and T16) are
what would hold the slope over VMID +- 0.3 V; this sweep does not change the oscillator.

With nine points in the lock band instead of five, the bandwidth at tt's own lock point reads
1.775 MHz (1.841 MHz from the same run's curve with every other point left out, as the bench
took it before), peaking 1.062 dB and phase margin 61.1 deg; the loop's Kvco at VMID - 0.3 V
reads 72.7 MHz/V and at VMID + 0.3 V 179.0 MHz/V. lock_us is 14.32 us, as before.

The model bench took 6.1 minutes of wall time at tt with 653 s of CPU in its child processes,
held to two cores (taskset) beside other work: the blocks' measurements 5.2 minutes (584 s of
ngspice CPU, of which the four tuning parts at nine points a band took 2.8 minutes and 325 s),
the cold start at 100 MHz 3 s of CPU and the sweep's 17 cold starts 0.6 minutes and 67 s of
CPU, four side by side, 2.7 to 10.5 s each. ss and ff, one after the other on the same two
cores, took 12.1 minutes together (671 and 679 s of child CPU; measurements 5.4 and 5.3 minutes,
sweep 0.5 minutes each).

## Settling run and transistor run

The settling run is the loop with the oscillator and both dividers as one phase integrator
fitted at the corner (the lock band's curve, the VCTRL step's share and pole, the VCTRL load and
the divider delay). It is started 0.2 ns late, stepped 0.5 ns one R C1 later, and run four R C1
past the step. The transistor run starts from the operating point with the tanks and dividers
preset and the divided clock 100 ps later than the locked offset that the settling run reads over
its last 20 cycles, and runs ten reference cycles.

The settling run was repeated with its largest time step halved from 500 to 250 ps
(`python3 benches/pll.py loop --halved PARAMS`, by hand in the loop bench's environment), at each
corner with the parameters that the loop bench wrote on 1d72fb6 (extraction). All figures are
from the settling run.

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

lock_sign rests on the pump's net charge over the ten cycles of the transistor run. On the
extraction it is +244.1, +469.1 and +117.6 fC at tt, ss and ff (loop bench on 1d72fb6). On the
schematic it was +248.8 fC at tt and only +21.9 and +25.1 fC at ss and ff, and KLU's round-off in
place of Sparse's turned those into -147 and +187 fC, since the tanks' start moves VCTRL by tens
of mV inside the ten cycles (design review, T5). The closed-loop deck therefore solves with
Sparse ([design failures](failures.md), Supply current and CI time). The charge still holds the
tanks' start, so the margin says little about the loop's correction until the twin runs land.

## The whole loop on transistors

`make lock` runs the whole loop on transistors at typical (transistor run) with the drawn core's
merged extraction. It last ran to its end on 802d3f9, whose drawing, cells and benches are
1d72fb6's. Band 2 was preset at 0.8077 V, the VCTRL that its pre-runs' windows read (279 MHz/V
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
disagreement. Four slices centred on the running tank (design review, T1) are to flatten it.

## Controller

rq_ctrl runs in the reference domain. After reset it enables the bias for 104 reference cycles.
It then starts the oscillator with HOLD on and the pump off for 64 cycles, while the VMID
follower precharges both filter nodes, and searches the band. The search is binary over
64-cycle windows, followed by the two boundary bands over 256-cycle windows, and counts the
divided clock against the reference. In TRACK the pump runs and HOLD is off.

Lock is judged on D, the divided count minus the reference count since TRACK. locked rises when D
stays within +-1 for four 128-cycle windows with VLO and VHI low. VLO or VHI counts only after 64
consecutive cycles. In TRACK it moves the band one step toward the window's centre, once, and a
second trip gives cal_fail. A watchdog in the divided-clock domain turns the pump off with HOLD
on when the reference stops. The registers are listed in the [datasheet](datasheet.md).

cal_fail means that the target is outside the oscillator's reach, which is 87 to 111 MHz of
reference at typical (qvco_tune's range at tt divided by 32, schematic). lol and cal_fail hold
until enable is cleared or reset.

## Logic flow

`make flow` and the flow bench take rq_ctrl through OpenROAD-flow-scripts for sky130hd. In the
same run this gave 1,080 logic cells (161 registers) on a 148.7 um square die at 48 % use. Both
corners below carry the 5 % derate, and no router violations are left (347 after the first
pass). The flow runs no LVS, since the installed flow's lvs target fails.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss, 100 C, 1.60 V) | 1.388 ns | 0.245 ns |
| fast (ff, -40 C, 1.95 V) | 2.967 ns | 0.092 ns |

## Open items

These stand in signoff/pending, each with its reason and the attempts made so far.

| Item | Figure | Target | Source |
|---|---|---|---|
| tank_swing and drawn_swing at ss | 0.160 and 0.244 V a side | 0.35 V | extraction, qvco_tune and qvco_alone |
| Kvco at VMID - 0.3 V | 39 to 74 MHz/V over the corners | 167 to 295 MHz/V at every corner and lock point | extraction, model bench |
| Each varactor slice's Q | about 20 at tt | 50 | schematic, an earlier VCTRL step fit |
| VB_VAR at ss, 1.71 V and -40 C | the replica's source 51 mV below VMID (70 mV below its sloped target), after four attempts | the sloped target | schematic, benches/bias.sp |
| Each buffer's current at tt | 1.15 to 1.23 mA over eight samples | 1.2 mA | schematic buffers on the extraction, qvco_quad |

rq_bias now draws at most 0.388 mA against its 0.4 mA budget (schematic, benches/bias.sp). The
[design failures](failures.md) record the drawn core in Layout of rq_qvco and VB_VAR's attempts in
Varactor bias in the whole sign-off. The [design review](design_review.rst) keeps every review
finding and what covers it. [Corner crossings](crossings.md) gives the block benches at the corner
crossings (slow and cold, fast and hot at 1.71 V, passives against transistors), where no row of the
specification was missed on the cells before this revision's rq_bias and KLU. Those benches have not
been rerun since.

## CPU time

Wall seconds of one bench at one corner (one sample where a row has samples) in the whole run of
`.ci/run` on a clean clone of 472aa4a, from its run folders' times, with the machine running
eight jobs at once and more where a bench runs its own in parallel. Every oscillator and loop
bench simulates the drawn core's merged extraction.

| Bench | Wall time | Runs in a sign-off |
|---|---|---|
| qvco_tune | 163 s at tt (165 ss, 179 ff) | 3 corners |
| qvco_quad | 13 to 40 s a sample over the three corners | 3 corners x 8 samples |
| qvco_modes | 44 to 59 s a sample over the three corners | 3 corners x 8 samples |
| qvco_pn | 137 s | tt |
| pump | 174 s at tt (111 ss, 251 ff) | 3 corners |
| pfd, div | 20 s and 62 to 70 s | 3 corners, div 3 more under its fault |
| model | 243 s at each corner, in up to four runs side by side (356 s of ngspice CPU at tt) | 3 corners, and 3 more under the pump fault |
| loop | 486 s at tt (523 ss, 465 ff) for the measurements, the settling run beside the transistor run's presets, and the transistor run (526, 568 and 528 s of ngspice CPU) | 3 corners |
| logic | 65 s | once, and once more under its fault |
| flow | 202 s (OpenROAD and Yosys, two cores) | once |
| rq_qvco's DRC, LVS, pex, qvco_alone and its fault | 33, 14, 12, 61 and 18 s | beside the loop's sign-off |

## CI time

The whole run of `.ci/run` on a clean clone of 472aa4a took 19.2 minutes (1151 s) on 8 cores: the
loop's rows took 15.0 minutes with pytest's 2.4 minutes and the drawn core's sign-off beside
them, and the three faults 3.9 minutes. The longest single run is the loop bench, 7.8 to 8.7
minutes a corner. That is within the 30 minutes that CI aims at.

The run of 042f89f took 38.3 minutes, with the loop bench at 18.3 to 20.6 minutes a corner on
the schematic. The loop bench's ngspice CPU at tt fell from 1207 to 526 s between the two runs;
the extraction has the schematic's 186 devices once its fingers are merged, with 814
capacitors more, and the cause of the difference was not traced.
