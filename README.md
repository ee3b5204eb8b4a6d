# Rhizo-Quad

Rhizo-Quad is a 3.2 GHz quadrature clock PLL for SKY130 at 1.8 V +-5 % and -40 to 125 C. It gives
you four phases, 90 degrees apart, as the sampling clock of a four-way time-interleaved ADC, each
into a 20 fF sampler input. The oscillator is a capacitive-coupled quadrature LC VCO with two
cross-coupled NMOS cores, whose gates take each core's own swing and the other core's through MIM
capacitors. You supply a 98 to 102 MHz reference, and the loop multiplies it by a fixed 32, so the
output covers 3.136 to 3.264 GHz. Every analog block is a hand-written SPICE subcircuit on the kit's
devices, simulated in ngspice. The controller rq_ctrl is SystemVerilog and runs the start-up, the
band search and lock detection for you, and the loop model is Python.

```
 REF -->[refbuf]--> PFD --UP/DN--> CP --icp--> LPF --VCTRL--> QVCO: core I <-CQC-> core Q --> IP/IN, QP/QN
                     ^              | HOLD: VMID  | VC1      |     bank B[2:0], 4 varactor slices  |
                     |              | follower    |       [vmon]--> VLO, VHI   tail code A[3:0]    |
 DIVCK <--[TSPC /16]<-- 1.6 GHz <--[CML /2]<--C-- IP/IN          [dummy /2 input]<--C-- QP/QN
                                                   IP/IN, QP/QN --C-->[buf] x4 --> CK0 CK90 CK180 CK270 (20 fF each)
                                                   IP/IN, QP/QN --C-->[rq_amp: peak detector, comparator on REF] --> AMPHI
 rq_ctrl (reference domain): sequencer, band search, amplitude code search, lock and loss-of-lock
         detection, registers --> BIASEN, EN, B[2:0], A[3:0], HOLD, CPEN, TRIM[1:0]; <-- DIVCK, VLO, VHI, AMPHI
 rq_bias: beta multiplier --> tail (filtered in rq_qvco), CML, pump and varactor biases, VMID, VPTAT, VAMP
```

--C-- is a MIM coupling capacitor with its gate bias through res_high_po, because the tanks sit
at VDD. The filter is R 10 kOhm in series with C1 100 pF, with C2 0.25 pF across, beside the
3.6 to 5.6 pF that the varactor slices put on VCTRL (model bench on the extraction, in the run
named under Results). The pump gives 130 uA at its default code, and Icp R is set by VDD alone because the pump's reference resistor
is made of the filter resistor's units. The ports, registers, operating range and block currents
are in the [datasheet](doc/datasheet.md).

## Results

The figures below come from one whole run of `.ci/run` (`make check`) on a clean clone of
eb93c37, on 8 cores, in 42.6 minutes, which simulated the drawn QVCO core's extraction in every
oscillator and loop row and the kit's standard cells as laid out in every bench. Each figure
names its source, which is one of the following: **extraction** (ngspice with the drawn QVCO
core's Magic extraction, its fingers merged, and every other cell's schematic), **schematic**
(ngspice on the cells' SPICE with junction areas and estimated wire loads), **model** (the
edge-by-edge loop model with parameters measured at the same corner, on the extraction),
**settling run** and **twin runs** (the loop bench's runs, on the extraction). Every source
takes the kit's standard cells from their layouts, extracted for capacitance (`make cells`).
The [design notes](doc/design-notes.md) define each source and give the design figures behind
the rows. Rows with samples give the worst of eight fixed-seed mismatch samples, and "pending"
marks a row whose figure is not built yet.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| tune_low, lowest band at the window's bottom | <= 3.136 GHz | 2.775 | 2.639 | 2.919 | extraction | qvco_tune |
| tune_high, highest band at the window's top | >= 3.264 GHz | 3.564 | 3.424 | 3.717 | extraction | qvco_tune |
| band_overlap | >= 25 % | 50.4 | 38.9 | 57.4 | extraction | qvco_tune |
| device_stress, any 1.8 V device in the running QVCO | <= 1.95 V | 1.824 | 1.740 | 1.906 | extraction | qvco_tune |
| tank_swing, smallest single-ended amplitude | >= 0.35 V | 0.455 | 0.375 | 0.486 | extraction | qvco_tune |
| swing_drift, the code found at the other temperature end | >= 0.35 V | pending | pending | pending | extraction | qvco_tune |
| stress_drift, the same runs | <= 1.95 V | pending | pending | pending | extraction | qvco_tune |
| amp_decision, AMPHI after CK, both temperature ends | <= 2.5 ns | 2.723 | 4.352 | 1.897 | schematic | amp |
| quad_error, tank phases | <= 2.0 deg | 0.211 | 0.179 | 0.265 | extraction | qvco_quad |
| coupling_margin, sin 2phi - m | >= 0 | 0.259 | 0.309 | 0.195 | extraction | qvco_quad |
| i_leads_q, of eight starts | 8 | 8 | 8 | 8 | extraction | qvco_modes |
| ref_spur | <= -40 dBc | -79.8 | -72.0 | -83.7 | extraction | pump |
| pfd_dead_zone | <= 5 ps | 0 | 0 | 0 | schematic | pfd |
| pfd_pulses, comparisons without one UP and one DN pulse, at -40, 27 and 125 C and 1.71 and 1.89 V | 0 | 0 | 0 | 0 | schematic | pfd_pulses |
| div_top, the sweep's top | >= 4.0 GHz | 5.2 | 5.2 | 5.2 | schematic | div |
| div_bottom, the sweep's bottom | <= 2.6 GHz | 2.0 | 2.0 | 2.0 | schematic | div |
| jitter, 10 kHz to 50 MHz, estimate | <= 1.5 ps | 0.788 | 1.282 | 0.489 | model | model |
| bandwidth at the lock point | 1.5 to 3.0 MHz | 2.213 | 2.240 | 1.768 | model | model |
| peaking | <= 2.0 dB | 1.127 | 0.710 | 1.350 | model | model |
| bandwidth_span_low, 98 to 102 MHz | >= 1.5 MHz | 2.046 | 1.971 | 1.768 | model | model |
| bandwidth_span_high, 98 to 102 MHz | <= 3.0 MHz | 2.382 | 2.424 | 2.339 | model | model |
| peaking_span, 98 to 102 MHz | <= 2.0 dB | 1.186 | 0.751 | 1.350 | model | model |
| lock_time, cold start with rq_ctrl's RTL | <= 20 us | 15.27 | 14.90 | 15.95 | model and RTL | model |
| lock_typical, wander over the last 20 cycles | <= 20 ps | 0.025 |  |  | settling run | loop |
| lock_corners, the same at every corner | <= 20 ps | 0.025 | 0.965 | 0.749 | settling run | loop |
| lock_frequency | <= 100 ppm | 0.248 | 0.825 | 2.935 | settling run | loop |
| lock_count, 30 cycles from lock | 0 edges | 0 | 0 | 0 | twin runs | loop |
| lock_sign, the late run less the on-time run | +1 | +1 | +1 | +1 | twin runs | loop |
| model_agreement, 100 ps phase step | <= 20 % | 3.48 | 9.64 | 1.95 | model against twin runs | loop |
| lock_correction, share of 10 Icp x 100 ps | 0.4 to 1.1 | 0.902 | 0.738 | 0.918 | twin runs | loop |
| power, locked, four 20 fF loads | <= 36 mW | 24.75 | (28.77) | (24.54) | twin runs | loop |
| logic_bench, failed cases | 0 | 0 | | | RTL against the model | logic |
| logic_cases | >= 7 | 39 |  |  | RTL against the model | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus | logic |
| flow_setup, worst of slow and fast, 5 % derate | >= 0 ns | 0.560 |  |  | routed logic | flow |
| flow_hold, worst of slow and fast, 5 % derate | >= 0 ns | 0.113 | | | routed logic | flow |
| flow_violations, router DRC | 0 | 0 | | | routed logic | flow |
| drawn_tune_high, the core alone | >= 3.264 GHz | 3.566 | 3.426 | 3.721 | extraction | qvco_alone |
| drawn_swing, the core alone | >= 0.35 V | 0.552 | 0.548 | 0.549 | extraction | qvco_alone |
| drawn_quad, the core alone, nominal devices | <= 0.5 deg | 0.020 | 0.030 | 0.029 | extraction | qvco_alone |
| jitter_stretch (stretch) | <= 1.1 ps | 0.788 | 1.282 | 0.489 | model | model |
| pn_stretch (stretch), 1 MHz offset, estimate | <= -115 dBc/Hz | -119.76 |  |  | extraction | qvco_pn |
| out_quad_stretch (stretch), CMOS outputs, read in band 011 at 16 to 20 ns, before the buffers' coupling nodes settle, not in the lock band | <= 2.0 deg | 4.72 | 5.53 | 4.52 | extraction | qvco_quad |

The three rows of the core alone come from signoff/rq_qvco.toml, and every other row from
signoff/rhizo_quad.toml; pfd_pulses is the project's own row, in signoff/benches/pump.toml,
and gives the worst of its six points at each corner's process. Power is held at tt alone, and
its figures at ss and ff are printed in parentheses. amp_decision, swing_drift and stress_drift
stand in signoff/pending. The stretch rows are printed and gate nothing: jitter_stretch is
missed at ss and out_quad_stretch at every corner. Jitter and phase noise are estimates from
.noise and the impulse sensitivity, because ngspice has no periodic noise analysis and its
devices are silent in transient.

The drawn core (260.8 x 562.8 um) passes Magic's DRC in full rules and the kit's KLayout deck,
matches its schematic in LVS, and is extracted for capacitance. Each tank half is one column,
drawn once and placed four times mirrored, with every bias resistor beside the RF node that it
feeds, so each tank node carries 272 fF of extracted capacitance and I and Q differ by 0.2 fF at
most ([layout/README.md](layout/README.md)). All four planted faults were caught in the same
run: the pump's reference resistor drawn at the previous filter's length fails bandwidth, the
band search's inverted comparison fails the logic bench, the TSPC stage fed from the wrong node
fails div_top, and a coupling capacitor's missing contact fails the drawn core's LVS.

## Running it

| Command | What it does |
|---|---|
| `make check` | The CI check. It installs the Python packages, draws the QVCO core, extracts the kit's standard cells, and runs pytest and `signoff run signoff/rq_qvco.toml` beside `signoff run signoff/rhizo_quad.toml`. Their logs print when all three end, any failure fails the check, and `signoff/pending` is printed last. |
| `make signoff` | The layout and the kit's cells, then both sign-off runs one after the other without pytest, then the pending list. |
| `make bench BENCH=qvco_tune CORNER=ss` | One bench at one corner, for design work. |
| `make lock` | The model bench at tt, then the whole closed loop on transistors at tt (about an hour and a half of one core), the model from the same start against it, and doc/plots/lock_tt.png. |
| `make logic` | rq_ctrl's cocotb cases against the model, and its Icarus reset test. |
| `make layout` | rq_qvco drawn from the kit's device generators in batch Magic (layout/rq_qvco.tcl) into build/layout, with Magic's DRC count in full rules. signoff/rq_qvco.toml judges the GDS written there, and `make check` runs this target first. |
| `make cells` | Each kit standard cell that the design and its benches use, extracted from the kit's layout for capacitance (junction areas and wiring) by `signoff extract`, into build/extracted/kit_cells.spice (layout/kit_cells.py). Every configuration includes that file ahead of the cells, so ngspice keeps these definitions and warns as it ignores the kit's plain SPICE that signoff appends. |
| `make reset-minimum` | The shortest RESET_B pulse that clears a kit flip-flop as laid out with its clock high, at eight points of process, supply and temperature (benches/reset_minimum.py), outside CI. |
| `make flow` | rq_ctrl through OpenROAD-flow-scripts for sky130hd from a clean build/flow on two cores (about five minutes), and its routed slack and router violations. `python3 benches/flow.py --read` reads a finished run again. The installed flow's `make lvs` fails, so the flow stops at its final report and runs no LVS, which is left to Magic and Netgen. |
| `make crossings` | The block benches at the four corner crossings ([doc/crossings.md](doc/crossings.md)), outside CI. |
| `make behavioural` | The whole loop with every cell replaced by its behavioural stand-in. |
| `make test`, `make pending` | pytest alone, and the pending list. |

You need these tools on PATH: `signoff` (the project's sign-off), ngspice 45, Icarus Verilog 13
(`iverilog`), `patch`, Magic, Netgen and KLayout for the drawn core, and OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow. You also need Python 3.11 with
numpy, scipy, matplotlib, pytest and cocotb 2, which `make deps` installs. The kit is SKY130A
under `$PDK_ROOT`. `.ci/run` installs make, patch and Icarus where they are missing, stops if
another of these tools is missing, and calls `make check`.

The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and
`SIGNOFF FAIL` fails CI.

## Status

The whole loop runs on transistors, and every row of signoff/rhizo_quad.toml holds on the drawn
core's extraction at tt, ss and ff, the logic's routed timing included, except the three that
stand in signoff/pending (amp_decision, swing_drift and stress_drift). The jitter estimate holds
every block's noise at the CMOS outputs, and lock_count, lock_sign, lock_correction and
model_agreement come from twin runs of the whole loop on transistors, 30 reference cycles each
from one preset, one on time and one 100 ps late.

Every bench simulates the kit's standard cells as laid out. With them, a dfrtp_1 needs RESET_B
low for 306 ps at tt and 463 ps at ss, 1.71 V and -40 C to clear its master while its clock is
still high (`make reset-minimum`), longer than the flip-flop's own reset path gave the earlier
rq_pfd, which then fired again after each reset ([doc/failures.md](doc/failures.md), PFD reset
with the kit's cells as laid out). rq_pfd now releases RESET_B only once a delayed copy of the
reset request has gone, so RESET_B stays low 1.76 to 2.1 times that minimum over process,
supply and temperature, while UP and DN overlap no longer than one gate's reset path allows:
278, 416 and 190 ps at tt, ss and ff (pfd bench). pfd_pulses finds exactly one UP and one DN
pulse in every comparison at all 18 of its points. The slower laid-out flip-flops and the
longer overlap raise the jitter estimate at ss to 1.282 ps, inside the row's 1.5 ps and past
jitter_stretch's 1.1 ps, with the PFD's flip-flops (0.93 ps) and the pump (0.62 ps) leading.

The tank's amplitude is calibrated. A 4-bit code A[3:0] switches tail units in the QVCO, and
rq_ctrl searches it on the comparator rq_amp when the oscillator starts (in band 000) and again
in the band that the band search picks, so the swing stays near 0.5 V a side at every corner and
band at the temperature at which the search ran. The code is frozen in TRACK and LOCKED and does
not follow a later change of temperature, so swing_drift is not met (failing) until tracking in
LOCKED is built. A 0.2 MOhm, 10 pF filter between NB_TAIL and the tails' gates keeps the tail
reference's noise out of the tanks, shorted while HOLD is high so that the bias and each step
settle while the loop is open. Every oscillator bench finds the code itself, from rq_amp's threshold at its
corner and sample and the same binary search on short oscillator runs, and measures there.

| At the corner's lock band, VCTRL at VMID | tt | ss | ff |
|---|---|---|---|
| Band, code | 010, 0110 | 001, 1100 | 101, 0010 |
| Single-ended swing | 0.490 V | 0.501 V | 0.511 V |
| QVCO current, coils included | 6.90 mA | 10.18 mA | 5.86 mA |
| Smallest swing over every band and the window | 0.455 V | 0.375 V | 0.486 V |
| Largest device voltage, every band and the window | 1.824 V | 1.740 V | 1.906 V |

These and the phase noise by source (the tail reference and VPTAT among them) are in the
[datasheet](doc/datasheet.md) under Amplitude code, from the whole run named above. The start-up
gain at the start code in band 000 is 1.23 at ss against the plan's 1.45: the same start code
keeps ff's devices 1.89 V apart, and more current at the start would take ff past 1.95 V. It
stands in signoff/pending.

The loop's bandwidth holds its window over the whole reference range. The model bench sweeps
the reference from 98 to 102 MHz in 0.25 MHz steps, each at the band and VCTRL of a cold start of
rq_ctrl's RTL against the model, and over the three corners the bandwidth spans 1.768 to
2.424 MHz with at most 1.350 dB of peaking. Four equal varactor slices on one ladder hold Kvco
over VMID +- 0.3 V:

| Over VMID +- 0.3 V, bands the sweep locks in | tt | ss | ff |
|---|---|---|---|
| Kvco, the tuning curves' slope | 201.9 to 259.2 MHz/V | 185.4 to 268.4 MHz/V | 161.7 to 246.3 MHz/V |
| Bandwidth | 2.046 to 2.382 MHz | 1.971 to 2.424 MHz | 1.768 to 2.339 MHz |

These come from the model bench on the extraction in the whole run named above. The plan's
167 to 295 MHz/V is missed at ff's low end, and each slice's Q from the VCTRL step reads 49.2 at
tt against 50: both stand in signoff/pending, with VB_VAR's reach at 1.71 V and -40 C, the
buffers' current and the coarse bank's step at ss. The [design notes](doc/design-notes.md)
(Bandwidth over the reference range, Amplitude code and tail reference) give the figures.

`make lock` (the whole loop on transistors at tt) last ran on the core with three varactor
slices (802d3f9) and has not been run since the four slices, the amplitude code and the PFD's
stretched reset. The design
notes give the CPU and CI time of each bench, and [doc/failures.md](doc/failures.md) records the
design failures met and the attempts made.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one cell a file, and the top netlist rq_pll |
| rtl/ | rq_ctrl |
| layout/ | rq_qvco's Magic Tcl layout script and its README, and the extraction of the kit's standard cells |
| flow/ | rq_ctrl's OpenROAD flow |
| model/ | the loop model, the model bench's measurements, the settling run and the co-simulation |
| benches/ | ngspice decks and their scripts, with the measurement code in benches/measure |
| signoff/ | the configurations, the locked limits (copies, never edited) and the pending list |
| crossings/ | the configuration of the corner crossings, outside CI |
| tests/ | pytest, the cocotb bench and the planted faults |
| doc/ | datasheet, design notes, design review, design failures, crossings and plots |
