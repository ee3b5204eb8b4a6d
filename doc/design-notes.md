# Rhizo-Quad design notes

## Sources of the figures

Unless a figure names another run, it comes from one whole run of `.ci/run` (`make check`, which
runs `signoff run signoff/rhizo_quad.toml` and `signoff run signoff/rq_qvco.toml`) with 8 cores
on a clean clone of 042f89f, this revision's circuits, benches, model, logic and layout. The commits
after it change only documents, the pending list, one comment in benches/measure/loopdeck.py and
the copies of the locked limits. That run did not judge the limits' new rows, and it judged the
reworded rows (jitter, lock_count, lock_sign and model_agreement) in their earlier form.

"Schematic" is ngspice on the cells' SPICE with junction areas and estimated wire loads.
"Model" is the edge-by-edge loop model (model/) with its parameters measured by the model bench
at the same corner. "Settling run" is the loop with the oscillator and dividers replaced by one
phase integrator fitted at that corner and every other block on transistors. "Transistor run" is
ten reference cycles of the whole loop on transistors, started in lock. "Extraction" is the drawn
QVCO core's capacitance extraction. Jitter and phase noise are estimates from .noise and the
impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in
transient. Rows with samples give the worst of eight fixed-seed mismatch samples. The loop's rows
do not simulate the drawn core's extraction yet, and only drawn_tune_high, in
signoff/rq_qvco.toml, does.

## Design figures at the lock point

These were printed beside the rows in the same run. The blocks are measured on the schematic at
each corner, and the phase margin is the model's.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Lock point | band 2 at 0.902 V | band 0 at 0.892 V | band 5 at 1.127 V | schematic |
| Kvco at the lock point, from the tuning curves | 242 MHz/V | 295 MHz/V | 203 MHz/V | schematic |
| Static gain of a VCTRL step, against an unstepped twin run from the same start | 247 MHz/V | 324 MHz/V | 222 MHz/V | schematic |
| Immediate share of that step | 0.75 | 0.83 | 0.55 | schematic |
| Varactor bias pole | 24 MHz | 20 MHz | 25 MHz | schematic |
| Immediate gain, which the model uses | 181 MHz/V | 245 MHz/V | 112 MHz/V | schematic |
| VCTRL load | 3.15 pF | 3.14 pF | 2.69 pF | schematic |
| Icp up and down | 127 and 133 uA | 100 and 106 uA | 159 and 161 uA | schematic |
| PFD reset pulse | 237 ps | 337 ps | 173 ps | schematic |
| Divider delay | 821 ps | 1155 ps | 626 ps | schematic |
| Phase margin | 60.1 deg | 55.7 deg | 63.4 deg | model |

The pump's leakage is 10 to 24 nA (schematic).

The jitter estimate (model) at tt is led by the pump, and VB_VAR's noise from rq_bias comes
second. At ff VB_VAR's term is 0.19 ps against the pump's 0.38 ps.

| Source of jitter at tt | rms jitter, 10 kHz to 50 MHz |
|---|---|
| Pump | 0.48 ps |
| VB_VAR, from rq_bias | 0.25 ps |
| Filter resistor R | 0.16 ps |
| Reference | 0.09 ps |
| QVCO tail | 0.07 ps |

VB_VAR's term is rq_bias's own noise at the slices' mean gate, from .noise at the lock point's
bias, taken to frequency through the gain from that mean gate. That gain was measured by twin
runs with VB_VAR loaded until its gates move 5 to 40 mV. The figures below are the model
bench's, on the schematic, and the last row comes from an earlier revision's model bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Noise at the slices' mean gate, 1 MHz | 20.0 nV/rtHz | 27.2 nV/rtHz | 16.4 nV/rtHz |
| Flicker share of it | 38 % | 29 % | 48 % |
| Gain from the mean gate to frequency | -206 MHz/V | -270 MHz/V | -170 MHz/V |
| Its phase noise free-running at 1 MHz | -110.7 dBc/Hz | -105.7 dBc/Hz | -114.1 dBc/Hz |
| Drift at the lock point, 10 K hotter, with VB_VAR's sloped target | -29.6 ppm/K | -21.9 ppm/K | +9.3 ppm/K |
| The same drift before the sloped target | -62 ppm/K | -76 ppm/K | -25 ppm/K |

The QVCO's phase noise at 1 MHz by source at the tt lock point comes from the model bench
(schematic). qvco_pn gives -118.95 dBc/Hz in all at band 011 (schematic).

| QVCO source | Phase noise at 1 MHz |
|---|---|
| Tail | -121.6 dBc/Hz |
| Varactor bias | -123.2 dBc/Hz |
| Core | -125.5 dBc/Hz |
| Coil | -131.4 dBc/Hz |

## Settling run and transistor run

The settling run is the loop with the oscillator and both dividers as one phase integrator
fitted at the corner (the lock band's curve, the VCTRL step's share and pole, the VCTRL load and
the divider delay). It is started 0.2 ns late, stepped 0.5 ns one R C1 later, and run four R C1
past the step. The transistor run starts from the operating point with the tanks and dividers
preset and the divided clock 100 ps later than the locked offset that the settling run reads over
its last 20 cycles, and runs ten reference cycles.

The settling run was repeated with its largest time step halved from 500 to 250 ps
(`python3 benches/pll.py loop --halved PARAMS`). At tt it used the parameters of the loop bench
in the whole run of 042f89f, which are this revision's. At ss and ff it used those of a loop bench
on the cells of b17d139, whose oscillator, pump and filter cells are this revision's apart from
rq_bias, and Sparse where the settling run now uses KLU, so those two rows are not this
revision's. All figures are from the settling run.

| Corner | wander_ps, 500 / 250 ps | freq_err_ppm, 500 / 250 ps | locked offset, ps | CPU, s |
|---|---|---|---|---|
| tt | 0.0097 / 0.0181 | 0.072 / 0.041 | 14.039 / 14.032 | 292 / 323 |
| ss | 1.44 / 0.90 | 13.2 / 5.3 | 26.8 / 26.4 | 724 / 786 |
| ff | 0.624 / 0.621 | 3.97 / 4.56 | 11.8 / 11.0 | 263 / 288 |

At tt both figures moved by less than a thousandth of their limits (0.008 ps and 0.03 ppm), so
they are settled there. At ss the loop wanders irregularly over its last microsecond at both
steps (rms 1.75 and 1.84 ps, peak to peak 5.8 and 5.9 ps), and the last 20 cycles catch a
different stretch of it. The size of the wander is settled there and the single 20-cycle figure
is not, and both stay far inside 20 ps and 100 ppm.

## Margin of lock_sign

lock_sign rests on the pump's net charge over the ten cycles of the transistor run, which was
+248.8 fC at tt and only +21.9 and +25.1 fC at ss and ff. KLU's round-off in place of Sparse's
turned the ss and ff figures into -147 and +187 fC, since the tanks' start at those corners moves
VCTRL by tens of mV inside the ten cycles. The closed-loop deck therefore solves with Sparse
([design failures](failures.md), Supply current and CI time).

## The whole loop on transistors

`make lock` runs the whole loop on transistors at typical (transistor run). It last ran to its end
on the cells of 4b48f9e, whose rq_bias has the one-stage VB_VAR amplifier of the revision before
this one, while the other cells are this revision's. Band 2 was preset at 0.895 V, the VCTRL that
its pre-runs' windows read (286 MHz/V), and the reference was stepped 0.5 ns late at 0.3 us and
run 1 us past the step. doc/plots/lock_tt.png is its phase error and VCTRL. The run before it is
recorded in the [design failures](failures.md), Loop bench.

| Figure over the last 20 cycles | This run | The run before, preset on the VCTRL each pre-run started from |
|---|---|---|
| Wander | 3.94 ps | 7.76 ps |
| Frequency error | 38.5 ppm | 74 ppm |
| VCTRL at the end, from the preset | 2.5 mV (0.897 V) | 15 mV |
| Power | 25.1 mW | |
| ngspice CPU | 4128 s | |

The run ends one R C1 after the step with the phase error still falling (+26 ps at the end), so its
wander is not the settled figure that the settling run gives. The loop model, with its parameters
from the model bench at tt on the same cells (`benches/lock.py --band 2 --model ...` on that run),
is up to 14.7 % of the step away after the step when started from the run's start, and up to 19.3 %
when started from the run's state one cycle before the step. Before the step the model is up to 255
ps away. In the run's first 40 ns the tanks' start kicks VCTRL about 40 mV up, which the model does
not show, and the run has not recovered from it by the step (-32 ps there).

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
| drawn_tune_high, the core alone | 3.1675 GHz at tt, 3.0386 GHz at ss | 3.264 GHz | extraction, qvco_alone |
| The loop's rows on the drawn core | the extraction runs 10.8 % slower than the schematic, and the schematic's estimated wire loads are far below what the extraction found | the extraction in every loop row | extraction, qvco_alone |
| Kvco at VMID - 0.3 V | 37 to 79 MHz/V over the corners | 167 to 295 MHz/V at every corner and lock point | schematic, model bench |
| Each varactor slice's Q | about 20 at tt | 50 | schematic, an earlier VCTRL step fit |
| VB_VAR at ss, 1.71 V and -40 C | the replica's source 51 mV below VMID (70 mV below its sloped target), after four attempts | the sloped target | schematic, benches/bias.sp |
| Each buffer's current at tt | 1.14 to 1.23 mA over eight samples | 1.2 mA | schematic, qvco_quad |
| CI time | 38.3 minutes | 30 minutes | the whole run |

rq_bias now draws at most 0.388 mA against its 0.4 mA budget (schematic, benches/bias.sp). The
[design failures](failures.md) record the drawn core in Layout of rq_qvco and VB_VAR's attempts in
Varactor bias in the whole sign-off. The [design review](design_review.rst) keeps every review
finding and what covers it. [Corner crossings](crossings.md) gives the block benches at the corner
crossings (slow and cold, fast and hot at 1.71 V, passives against transistors), where no row of the
specification was missed on the cells before this revision's rq_bias and KLU. Those benches have not
been rerun since.

## CPU time

CPU seconds of the ngspice runs of one bench at one corner, from the logs of the whole run (the
machine ran eight jobs at once, more where a bench runs its own in parallel):

| Bench | CPU | Runs in a sign-off |
|---|---|---|
| qvco_tune | 322 s at tt (303 ss, 302 ff) | 3 corners |
| qvco_quad | 20 to 59 s a sample over the three corners | 3 corners x 8 samples |
| qvco_modes | 77 to 96 s a sample over the three corners | 3 corners x 8 samples |
| qvco_pn | 274 s | tt |
| pump | 297 s at tt (181 ss, 382 ff) | 3 corners |
| pfd, div | under 130 s each | 3 corners, div 3 more under its fault |
| model | 952 s at tt (932 ss, 960 ff) in up to four runs side by side, VB_VAR's noise and gain runs and the co-simulation included | 3 corners, and 3 more under the pump fault |
| loop | 1207 s at tt (1350 ss, 1254 ff) for the measurements, the settling run beside the transistor run's presets, and the transistor run | 3 corners |
| logic | 62 s | once, and once more under its fault |
| flow | 366 s (OpenROAD and Yosys, two cores, 320 s of wall time) | once |
| rq_qvco's DRC, LVS, extraction and qvco_alone | 91, 33 and 30 s of checks, qvco_alone at three corners, its fault's LVS | beside the loop's sign-off |

## CI time

The whole run took 38.3 minutes. The loop's rows took 31.5 minutes, with pytest's 5.1 minutes
and the drawn core's 6 minutes beside them, and the three faults took 6.6 minutes. The longest
single run is the loop bench, 18.3 to 20.6 minutes a corner. The rows queue in the
specification's order, so it starts about 13 minutes in.

The run before this revision's took 61 minutes (54 with nothing beside it). KLU in every
transient deck but the closed loop's made most of the difference, taking qvco_modes from 152 to
220 s a sample to 77 to 96 s and the settling run from about 500 to 380 s at tt, while the flow
and the drawn core's checks came in. That is within the 45 minutes asked and over the 30 minutes
that CI aims at.
