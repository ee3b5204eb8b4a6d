# Rhizo-Quad

Rhizo-Quad is a 3.2 GHz quadrature clock PLL for SKY130 at 1.8 V +-5 % and -40 to 125 C. It
gives four phases, 90 degrees apart, as the sampling clock of a four-way time-interleaved ADC.
The oscillator is a capacitive-coupled quadrature LC VCO: two cross-coupled NMOS cores whose gates
take the own core's and the other core's swing through MIM capacitors. The reference is 98 to
102 MHz with a fixed divide by 32, so the output covers 3.136 to 3.264 GHz. Every analog block is
a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice; the controller
rq_ctrl is SystemVerilog, and the loop model is Python.

```
 REF -->[refbuf]--> PFD --UP/DN--> CP --icp--> LPF --VCTRL--> QVCO: core I <-CQC-> core Q --> IP/IN, QP/QN
                     ^              | HOLD: VMID  | VC1      |     bank B[2:0], 3 varactor slices  |
                     |              | follower    |       [vmon]--> VLO, VHI                       |
 DIVCK <--[TSPC /16]<-- 1.6 GHz <--[CML /2]<--C-- IP/IN          [dummy /2 input]<--C-- QP/QN
                                                   IP/IN, QP/QN --C-->[buf] x4 --> CK0 CK90 CK180 CK270 (20 fF each)
 rq_ctrl (reference domain): sequencer, band search, lock and loss-of-lock detection, registers
         --> BIASEN, EN, B[2:0], HOLD, CPEN, TRIM[1:0]; <-- DIVCK, VLO, VHI
 rq_bias: beta multiplier --> tail, CML, pump and varactor biases, VMID, VPTAT
```

--C-- is a MIM coupling capacitor with its gate bias through res_high_po, because the tanks sit
at VDD. The filter is R 10 kOhm in series with C1 100 pF, with C2 1 pF across; the pump gives
130 uA at its default code, with Icp R set by VDD alone because its reference resistor is made of
the filter resistor's units.

## Results

Figures from a whole run of `.ci/run` (`make check`: `signoff run signoff/rhizo_quad.toml` and
`signoff run signoff/rq_qvco.toml`, 8 cores) on a clean clone of 042f89f, this revision's circuits,
benches, model, logic and layout; the commits after it change only documents, the pending list and
one comment in benches/measure/loopdeck.py.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| tune_low: lowest band at the window's bottom | <= 3.136 GHz | 2.777 | 2.630 | 2.920 | schematic, qvco_tune |
| tune_high: highest band at the window's top | >= 3.264 GHz | 3.553 | 3.383 | 3.729 | schematic, qvco_tune |
| band_overlap | >= 25 % | 40.3 | 31.1 | 40.7 | schematic, qvco_tune |
| device_stress, any 1.8 V device in the running QVCO | <= 1.95 V | 1.827 | 1.725 | 1.916 | schematic, qvco_tune |
| quad_error, tank phases, worst of 8 samples | <= 2.0 deg | 0.350 | 0.210 | 0.557 | schematic, qvco_quad |
| coupling_margin, sin 2phi - m, worst of 8 | >= 0 | 0.286 | 0.304 | 0.197 | schematic, qvco_quad |
| i_leads_q, of eight starts, every sample | 8 | 8 | 8 | 8 | schematic, qvco_modes |
| ref_spur | <= -40 dBc | -83.3 | -79.4 | -88.5 | schematic, pump |
| pfd_dead_zone | <= 5 ps | 0 | 0 | 0 | schematic, pfd |
| div_top (the sweep's top) | >= 4.0 GHz | 5.2 | 5.2 | 5.2 | schematic, div |
| div_bottom (the sweep's bottom) | <= 2.6 GHz | 2.0 | 2.0 | 2.0 | schematic, div |
| jitter, 10 kHz to 50 MHz, estimate | <= 1.5 ps | 0.586 | 0.871 | 0.467 | model, model |
| bandwidth at the lock point | 1.5 to 3.0 MHz | 2.385 | 2.687 | 2.054 | model, model |
| peaking | <= 2.0 dB | 0.863 | 0.860 | 1.136 | model, model |
| lock_time, cold start with rq_ctrl's RTL | <= 20 us | 14.32 | 14.22 | 14.86 | model and RTL, model |
| lock_typical and lock_corners: wander, last 20 cycles | <= 20 ps | 0.0097 | 0.679 | 0.723 | settling run, loop |
| lock_frequency | <= 100 ppm | 0.072 | 3.51 | 4.03 | settling run, loop |
| lock_count, ten cycles from lock | 0 | 0 | 0 | 0 | transistor run, loop |
| lock_sign, started 100 ps late | +1 | +1 | +1 | +1 | transistor run, loop |
| model_agreement, reference phase step | <= 20 % | 10.95 | 13.88 | 5.03 | model against settling run, loop |
| power, locked, four 20 fF loads | <= 36 mW | 25.17 | (18.78) | (31.57) | transistor run, loop |
| logic_bench, failed cases | 0 | 0 | | | model and RTL, logic |
| logic_cases | >= 7 | 20 | | | model and RTL, logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | Icarus, logic |
| flow_setup, worst of slow and fast, 5 % derate | >= 0 ns | 1.388 | | | routed logic, flow |
| flow_hold, worst of slow and fast, 5 % derate | >= 0 ns | 0.092 | | | routed logic, flow |
| flow_violations, router DRC | 0 | 0 | | | routed logic, flow |
| drawn_tune_high, the core alone (signoff/rq_qvco.toml) | >= 3.264 GHz | 3.168 | 3.039 | 3.302 | extraction, qvco_alone (missed at tt and ss; pending) |
| jitter_stretch (stretch) | <= 1.1 ps | 0.586 | 0.871 | 0.467 | model, model |
| pn_stretch (stretch), estimate | <= -115 dBc/Hz | -118.95 | | | schematic, qvco_pn |
| out_quad_stretch (stretch), CMOS outputs, worst of 8 | <= 2.0 deg | 5.59 | 7.61 | 5.51 | schematic, qvco_quad |

All four planted faults are caught in the same run: the pump's reference resistor drawn at the
previous filter's length fails bandwidth, the band search's inverted comparison fails the logic
bench, the TSPC stage fed from the wrong node fails div_top, and the coupling capacitor's missing
contact fails the drawn core's LVS. The drawn core passes Magic's DRC in full rules and the kit's
KLayout deck, LVS and capacitance extraction (295,240 um2).

The flow: rq_ctrl through OpenROAD-flow-scripts for sky130hd, 1,080 logic cells (161 registers),
a 148.7 um square die at 48 % use; setup slack 1.388 ns at the slow corner (ss, 100 C, 1.60 V)
and 2.967 at the fast (ff, -40 C, 1.95 V), hold slack 0.245 and 0.092 ns, both with the 5 %
derate; no router violations left (347 after the first pass). The flow runs no LVS, since the
installed flow's lvs target fails.

Sources. "Schematic" is ngspice on the cells' SPICE with junction areas and estimated wire loads.
"Model" is the edge-by-edge loop model (model/) with its parameters measured by the model bench
at the same corner. "Settling run" is the loop with the oscillator and dividers replaced by one
phase integrator fitted at that corner and every other block on transistors; "transistor run" is
ten reference cycles of the whole loop on transistors, started in lock. Jitter and phase noise are
estimates from .noise and the impulse sensitivity, because ngspice has no periodic noise analysis
and its devices are silent in transient. Rows with samples give the worst of eight fixed-seed
mismatch samples. The loop's rows do not simulate the drawn core's extraction yet; only
drawn_tune_high, in signoff/rq_qvco.toml, does.

Design figures printed beside the rows (same run). Lock points: band 2 at 0.902 V at tt, band 0
at 0.892 V at ss, band 5 at 1.127 V at ff. Kvco at the lock point 242, 295 and 203 MHz/V from the
tuning curves; a VCTRL step, taken against an unstepped twin run from the same start, gives a
static gain of 247, 324 and 222 MHz/V and an immediate share of 0.75, 0.83 and 0.55, with the
varactor bias pole at 24, 20 and 25 MHz; the model uses the immediate gain, 181, 245 and
112 MHz/V. VCTRL load 3.15, 3.14 and 2.69 pF. Icp up and down 127 and 133 uA at tt (100 and 106
at ss, 159 and 161 at ff) with 10 to 24 nA of leakage; PFD reset pulse 237, 337 and 173 ps;
divider delay 821, 1155 and 626 ps. Phase margin 60.1, 55.7 and 63.4 deg. The jitter estimate at
tt is led by the pump (0.48 ps), then VB_VAR's noise from rq_bias (0.25 ps), the filter's R
(0.16 ps), the reference (0.09 ps) and the QVCO's tail (0.07 ps); at ff VB_VAR's is 0.19 ps
against the pump's 0.38. That term is rq_bias's own noise at the slices' mean gate from .noise at
the lock point's bias (20.0, 27.2 and 16.4 nV/rtHz at 1 MHz, 38, 29 and 48 % of it flicker),
through the gain from that mean gate to frequency, -206, -270 and -170 MHz/V, measured by twin
runs with VB_VAR loaded until its gates move 5 to 40 mV. Free-running at 1 MHz it is -110.7,
-105.7 and -114.1 dBc/Hz. QVCO phase noise at 1 MHz by source at the tt lock point: tail -121.6,
varactor bias -123.2, core -125.5 and coil -131.4 dBc/Hz (model bench; qvco_pn gives -118.95 in
all at band 011). At the lock points, 10 K hotter, the oscillator moves -29.6, -21.9 and
+9.3 ppm/K (model bench) with VB_VAR's sloped target, against -62, -76 and -25 before it.

The settling run is the loop with the oscillator and both dividers as one phase integrator fitted
at the corner (the lock band's curve, the VCTRL step's share and pole, the VCTRL load and the
divider delay), started 0.2 ns late, stepped 0.5 ns one R C1 later and run four R C1 past the
step. Halving its largest time step from 500 to 250 ps (`python3 benches/pll.py loop --halved
PARAMS`, schematic): at tt with the parameters of the loop bench in the run of 042f89f, this
revision's; at ss and ff with those of a loop bench on the cells of b17d139, whose oscillator,
pump and filter cells are this revision's apart from rq_bias, and with Sparse where the settling
run now uses KLU, so those two rows are not this revision's:

| Corner | wander_ps, 500 / 250 ps | freq_err_ppm, 500 / 250 ps | locked offset, ps | CPU, s |
|---|---|---|---|---|
| tt | 0.0097 / 0.0181 | 0.072 / 0.041 | 14.039 / 14.032 | 292 / 323 |
| ss | 1.44 / 0.90 | 13.2 / 5.3 | 26.8 / 26.4 | 724 / 786 |
| ff | 0.624 / 0.621 | 3.97 / 4.56 | 11.8 / 11.0 | 263 / 288 |

At tt both figures moved by less than a thousandth of their limits (0.008 ps and 0.03 ppm), so
they are settled there.
At ss the loop wanders irregularly over its last microsecond at both steps (rms 1.75 and 1.84 ps,
peak to peak 5.8 and 5.9 ps), and the last 20 cycles catch a different stretch of it: the size of
the wander is settled, the single 20-cycle figure is not, and both stay far inside 20 ps and
100 ppm. The transistor run starts from the operating point with the tanks and dividers preset
and the divided clock 100 ps later than the locked offset that the settling run reads over its
last 20 cycles, and runs ten reference cycles.

## Using it

| Command | What it does |
|---|---|
| `make check` | the test command: installs the Python packages, draws the QVCO core, runs pytest and `signoff run signoff/rq_qvco.toml` beside `signoff run signoff/rhizo_quad.toml` (their logs print when all end; any failing fails the check) and prints `signoff/pending` |
| `make lock` | the model bench at typical, then the whole closed loop on transistors at typical (about an hour and a half of one core), the model run from the same start against it, and doc/plots/lock_tt.png |
| `make bench BENCH=qvco_tune CORNER=ss` | one bench at one corner, for design work |
| `make logic` | rq_ctrl's cocotb cases against the model, and its Icarus reset test |
| `make layout` | rq_qvco drawn from the kit's device generators in batch Magic (layout/rq_qvco.tcl), with Magic's DRC count in full rules, into build/layout (the GDS that signoff/rq_qvco.toml judges); `make check` runs it first |
| `make flow` | rq_ctrl through OpenROAD-flow-scripts for sky130hd from a clean build/flow on two cores (about five minutes), and its routed slack at the slow and fast corners and the router's violations; `python3 benches/flow.py --read` reads a finished run again. The installed flow's `make lvs` fails, so the flow stops at its final report and runs no LVS (that is for Magic and Netgen) |
| `make crossings` | the block benches at the four corner crossings (doc/crossings.md), outside CI |
| `make behavioural` | the whole loop with every cell replaced by its behavioural stand-in |
| `make test` | pytest alone |

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45, Icarus
Verilog 13 (`iverilog`), `patch`, Magic, Netgen and KLayout (the drawn core), OpenROAD and Yosys
with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), and Python 3.11 with numpy,
scipy, matplotlib, pytest and cocotb 2 (installed by `make deps`). The kit is SKY130A under
`$PDK_ROOT`. `.ci/run` installs make, patch and Icarus where they are missing, stops if another
of these tools is, and calls `make check`.

`signoff` is the project's sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason, and `SIGNOFF FAIL` fails CI.

## Controller

rq_ctrl runs in the reference domain. After reset it enables the bias for 104 reference cycles,
starts the oscillator with HOLD on and the pump off for 64 cycles while the VMID follower
precharges both filter nodes, then searches the band: a binary search over 64-cycle windows,
then the two boundary bands over 256-cycle windows, counting the divided clock against the
reference. In TRACK the pump runs and HOLD is off. Lock is judged on D, the divided count minus
the reference count since TRACK: locked rises when D stays within +-1 for four 128-cycle windows
with VLO and VHI low. VLO or VHI counts only after 64 consecutive cycles; in TRACK it moves the
band one step toward the window's centre, once, and a second trip gives cal_fail. A watchdog in
the divided-clock domain turns the pump off with HOLD on when the reference stops.

| Address | Register | Bits (reset value) |
|---|---|---|
| 0 | ctrl | [0] enable (1), [1] auto_relock (1), [2] band override (0), [5:3] band value (4), [7:6] cp_trim (01) |
| 1 | status, read only | [0] locked, [1] cal_fail, [2] lol, [5:3] band, [7:6] 0 |
| 2 | last D | D modulo 256, two's complement, at the end of each clean lock window |

cal_fail means that the target is outside the oscillator's reach (87 to 111 MHz of reference
at typical, from qvco_tune's range); lol and cal_fail hold until enable is cleared or reset.

## Status

The whole loop runs on transistors, and every row of signoff/rhizo_quad.toml is met at tt, ss
and ff on the schematic or the model, the logic's routed timing included. One of them holds by a
thin margin: lock_sign rests on a net charge of +21.9 and +25.1 fC at ss and ff over the ten
cycles (+248.8 at tt), which KLU's round-off in place of Sparse's turned into -147 and +187 fC,
since the tanks' start at those corners moves VCTRL by tens of mV inside the ten cycles
(doc/failures.md, Supply current and CI time). The QVCO core is drawn
(layout/rq_qvco.tcl, `make layout`) and signoff/rq_qvco.toml judges it alone: zero DRC errors in
Magic's full rules and the kit's KLayout deck, an LVS match, its capacitance extraction, and its
layout fault caught by LVS. Its extraction runs 10.8 % slower than the schematic, so
drawn_tune_high (3.264 GHz on the core alone) is missed at tt and ss (3.1675 and 3.0386 GHz,
qvco_alone on the extraction), and the loop's rows still simulate the schematic with its
estimated wire loads, which are far below what the extraction found (doc/failures.md, Layout of
rq_qvco). Both stand in `signoff/pending`, and so do the plan's targets that are not met yet: Kvco
at the lock point is flatter than before but not within 167 to 295 MHz/V at every corner and lock
point (37 to 79 MHz/V at VMID - 0.3 V, model bench), each varactor slice's Q is about 20 at tt,
VB_VAR stops 51 mV short of its target at 1.71 V and -40 C (four attempts, doc/failures.md), and
each buffer takes 1.14 to 1.23 mA at tt over eight samples against its 1.2 mA. rq_bias now draws at most 0.388 mA
(0.4 mA budget). `doc/datasheet.md` gives the ports, registers, operating range and figures;
`doc/design_review.rst` keeps every review finding and what covers it, `doc/failures.md` the
design failures met, and `doc/crossings.md` the block benches at the corner crossings (slow and
cold, fast and hot at 1.71 V, passives against transistors), where no row of the specification
was missed on the cells before this revision's rq_bias and KLU (not rerun since).

`make lock`, the whole loop on transistors at typical, ran to its end on the cells of 4b48f9e,
whose rq_bias has the one-stage VB_VAR amplifier of the revision before this one (the other cells
are this revision's): band 2 preset at 0.895 V on the VCTRL that its pre-runs' windows read
(286 MHz/V), the reference 0.5 ns late from 0.3 us, and 1 us after that step. Over its last 20
cycles it gave 3.94 ps of wander, 38.5 ppm of frequency error and 25.1 mW (4128 s of ngspice
CPU); doc/plots/lock_tt.png is its phase error and VCTRL. VCTRL ended at 0.897 V, 2.5 mV from the
preset; the run before, preset on the VCTRL each pre-run started from, ended 15 mV from it with
7.76 ps and 74 ppm (doc/failures.md, Loop bench). The run ends one R C1 after the step with the
phase error still falling (+26 ps at the end), so its wander is not the settled figure that the
settling run gives. The loop model, with its parameters from the model bench at tt on the same
cells (`benches/lock.py --band 2 --model ...` on that run), is up to 14.7 % of the step away after
the step when started from the run's start, and up to 19.3 % when started from the run's state one
cycle before the step. Before the step it is up to 255 ps away: in the run's first 40 ns the tanks'
start kicks VCTRL about 40 mV up, which the model has not, and the run has not recovered from it
by the step (-32 ps there).

## CPU time

CPU seconds of the ngspice runs of one bench at one corner, from the logs of the run above (the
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
| loop | 1207 s at tt (1350 ss, 1254 ff): the measurements, then the settling run beside the transistor run's presets, then the transistor run | 3 corners |
| logic | 62 s | once, and once more under its fault |
| flow | 366 s (OpenROAD and Yosys, two cores, 320 s of wall time) | once |
| rq_qvco's DRC, LVS, extraction and qvco_alone | 91, 33 and 30 s of checks, qvco_alone at three corners, its fault's LVS | beside the loop's sign-off |

The whole run took 38.3 minutes: 31.5 minutes for the loop's rows, with pytest's 5.1 minutes and
the drawn core's 6 minutes beside them, and 6.6 minutes for the three faults. The longest single
run is the loop bench, 18.3 to 20.6 minutes a corner; the rows queue in the specification's
order, so it starts about 13 minutes in. The run before this revision's took 61 minutes (54 with
nothing beside it): KLU in every transient deck but the closed loop's (qvco_modes from 152 to 220
s a sample to 77 to 96 s, the settling run from about 500 to 380 s at tt) made most of the
difference, while the flow and the drawn core's checks came in. That is within the 45 minutes
asked and over the 30 minutes that CI aims at.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one cell a file (rq_bias, rq_coil, rq_qvco, rq_buf, rq_div2, rq_divdummy, rq_div16, rq_pfd, rq_cp, rq_lpf, rq_vmon) and the top netlist rq_pll |
| rtl/ | rq_ctrl |
| layout/ | rq_qvco's Magic Tcl layout script, its batch wrapper and its plot (doc/plots/rq_qvco_layout.png); layout/README.md says what is drawn |
| flow/ | rq_ctrl's OpenROAD flow: run.sh, config.mk, constraint.sdc and the flow's two hooks (after the clock tree, and the slack at each corner) |
| model/ | the loop model (params, loop, noise, edges), the model bench's measurements (characterise), the two loop runs (settling) and the co-simulation with rq_ctrl (cosim) |
| benches/ | ngspice decks and their scripts; benches/measure holds the measurement code; benches/behavioural the phase integrator and the stand-ins; pll.py serves the model and loop benches, lock.py is `make lock` |
| signoff/ | the configuration, the locked limits (copies, never edited) and the pending list |
| crossings/ | the configuration of the corner crossings, outside CI |
| tests/ | pytest; tests/logic the cocotb bench; tests/faults deliberate test bugs as patches; tests/cases inputs the project wrote |
| doc/ | design review, design failures, crossings, plots |
