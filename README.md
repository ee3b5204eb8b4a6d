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
                     ^              | HOLD: VMID  | VC1      |     bank B[2:0], 3 varactor slices  |
                     |              | follower    |       [vmon]--> VLO, VHI                       |
 DIVCK <--[TSPC /16]<-- 1.6 GHz <--[CML /2]<--C-- IP/IN          [dummy /2 input]<--C-- QP/QN
                                                   IP/IN, QP/QN --C-->[buf] x4 --> CK0 CK90 CK180 CK270 (20 fF each)
 rq_ctrl (reference domain): sequencer, band search, lock and loss-of-lock detection, registers
         --> BIASEN, EN, B[2:0], HOLD, CPEN, TRIM[1:0]; <-- DIVCK, VLO, VHI
 rq_bias: beta multiplier --> tail, CML, pump and varactor biases, VMID, VPTAT
```

--C-- is a MIM coupling capacitor with its gate bias through res_high_po, because the tanks sit
at VDD. The filter is R 10 kOhm in series with C1 100 pF, with C2 1 pF across. The pump gives
130 uA at its default code, and Icp R is set by VDD alone because the pump's reference resistor
is made of the filter resistor's units. The ports, registers, operating range and block currents
are in the [datasheet](doc/datasheet.md).

## Results

The figures below come from one whole run of `.ci/run` (`make check`) on a clean clone of
042f89f, on 8 cores. Each names its source, which is one of the following: **schematic** (ngspice
on the cells' SPICE with junction areas and estimated wire loads), **model** (the edge-by-edge
loop model with parameters measured at the same corner), **settling run** and **transistor run**
(the loop bench's two runs), or **extraction** (the drawn QVCO core). The [design
notes](doc/design-notes.md) define each source and give the design figures behind the rows.
Rows with samples give the worst of eight fixed-seed mismatch samples. A row marked "earlier
form" was judged under its former definition (see Status), and "pending" marks a row whose
figure is not built yet.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| tune_low, lowest band at the window's bottom | <= 3.136 GHz | 2.777 | 2.630 | 2.920 | schematic | qvco_tune |
| tune_high, highest band at the window's top | >= 3.264 GHz | 3.553 | 3.383 | 3.729 | schematic | qvco_tune |
| band_overlap | >= 25 % | 40.3 | 31.1 | 40.7 | schematic | qvco_tune |
| device_stress, any 1.8 V device in the running QVCO | <= 1.95 V | 1.827 | 1.725 | 1.916 | schematic | qvco_tune |
| tank_swing, smallest single-ended amplitude | >= 0.35 V | pending | pending | pending | schematic | qvco_tune |
| quad_error, tank phases | <= 2.0 deg | 0.350 | 0.210 | 0.557 | schematic | qvco_quad |
| coupling_margin, sin 2phi - m | >= 0 | 0.286 | 0.304 | 0.197 | schematic | qvco_quad |
| i_leads_q, of eight starts | 8 | 8 | 8 | 8 | schematic | qvco_modes |
| ref_spur | <= -40 dBc | -83.3 | -79.4 | -88.5 | schematic | pump |
| pfd_dead_zone | <= 5 ps | 0 | 0 | 0 | schematic | pfd |
| div_top, the sweep's top | >= 4.0 GHz | 5.2 | 5.2 | 5.2 | schematic | div |
| div_bottom, the sweep's bottom | <= 2.6 GHz | 2.0 | 2.0 | 2.0 | schematic | div |
| jitter, 10 kHz to 50 MHz, estimate (earlier form) | <= 1.5 ps | 0.586 | 0.871 | 0.467 | model | model |
| bandwidth at the lock point | 1.5 to 3.0 MHz | 2.385 | 2.687 | 2.054 | model | model |
| peaking | <= 2.0 dB | 0.863 | 0.860 | 1.136 | model | model |
| bandwidth_span_low, 98 to 102 MHz | >= 1.5 MHz | pending | pending | pending | model | model |
| bandwidth_span_high, 98 to 102 MHz | <= 3.0 MHz | pending | pending | pending | model | model |
| peaking_span, 98 to 102 MHz | <= 2.0 dB | pending | pending | pending | model | model |
| lock_time, cold start with rq_ctrl's RTL | <= 20 us | 14.32 | 14.22 | 14.86 | model and RTL | model |
| lock_typical, wander over the last 20 cycles | <= 20 ps | 0.0097 | | | settling run | loop |
| lock_corners, the same at every corner | <= 20 ps | 0.0097 | 0.679 | 0.723 | settling run | loop |
| lock_frequency | <= 100 ppm | 0.072 | 3.51 | 4.03 | settling run | loop |
| lock_count, ten cycles from lock (earlier form) | 0 edges | 0 | 0 | 0 | transistor run | loop |
| lock_sign, started 100 ps late (earlier form) | +1 | +1 | +1 | +1 | transistor run | loop |
| model_agreement, reference phase step (earlier form) | <= 20 % | 10.95 | 13.88 | 5.03 | model against settling run | loop |
| lock_correction, share of 10 Icp x 100 ps | 0.4 to 1.1 | pending | pending | pending | transistor runs | loop |
| power, locked, four 20 fF loads | <= 36 mW | 25.17 | (18.78) | (31.57) | transistor run | loop |
| logic_bench, failed cases | 0 | 0 | | | RTL against the model | logic |
| logic_cases | >= 7 | 20 | | | RTL against the model | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL in Icarus | logic |
| flow_setup, worst of slow and fast, 5 % derate | >= 0 ns | 1.388 | | | routed logic | flow |
| flow_hold, worst of slow and fast, 5 % derate | >= 0 ns | 0.092 | | | routed logic | flow |
| flow_violations, router DRC | 0 | 0 | | | routed logic | flow |
| drawn_tune_high, the core alone | >= 3.264 GHz | 3.168 | 3.039 | 3.302 | extraction | qvco_alone |
| drawn_swing, the core alone | >= 0.35 V | pending | pending | pending | extraction | qvco_alone |
| drawn_quad, the core alone, nominal devices | <= 0.5 deg | pending | pending | pending | extraction | qvco_alone |
| jitter_stretch (stretch, earlier form) | <= 1.1 ps | 0.586 | 0.871 | 0.467 | model | model |
| pn_stretch (stretch), 1 MHz offset, estimate | <= -115 dBc/Hz | -118.95 | | | schematic | qvco_pn |
| out_quad_stretch (stretch), CMOS outputs | <= 2.0 deg | 5.59 | 7.61 | 5.51 | schematic | qvco_quad |

The three rows of the core alone come from signoff/rq_qvco.toml, and every other row from
signoff/rhizo_quad.toml. Power is held at tt alone, and its figures at ss and ff are printed in
parentheses. drawn_tune_high is missed at tt and ss. The stretch rows are printed and gate
nothing. Jitter and phase noise are estimates from .noise and the impulse sensitivity, because
ngspice has no periodic noise analysis and its devices are silent in transient.

All four planted faults are caught in the same run. The pump's reference resistor drawn at the
previous filter's length fails bandwidth, the band search's inverted comparison fails the logic
bench, the TSPC stage fed from the wrong node fails div_top, and the coupling capacitor's
missing contact fails the drawn core's LVS. The drawn core (295,240 um2) passes Magic's DRC in
full rules and the kit's KLayout deck, matches its schematic in LVS, and is extracted for
capacitance.

## Running it

| Command | What it does |
|---|---|
| `make check` | The CI check. It installs the Python packages, draws the QVCO core, and runs pytest and `signoff run signoff/rq_qvco.toml` beside `signoff run signoff/rhizo_quad.toml`. Their logs print when all three end, any failure fails the check, and `signoff/pending` is printed last. |
| `make signoff` | The layout, then both sign-off runs one after the other without pytest, then the pending list. |
| `make bench BENCH=qvco_tune CORNER=ss` | One bench at one corner, for design work. |
| `make lock` | The model bench at tt, then the whole closed loop on transistors at tt (about an hour and a half of one core), the model from the same start against it, and doc/plots/lock_tt.png. |
| `make logic` | rq_ctrl's cocotb cases against the model, and its Icarus reset test. |
| `make layout` | rq_qvco drawn from the kit's device generators in batch Magic (layout/rq_qvco.tcl) into build/layout, with Magic's DRC count in full rules. signoff/rq_qvco.toml judges the GDS written there, and `make check` runs this target first. |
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

The whole loop runs on transistors, and every built row of signoff/rhizo_quad.toml is met at tt,
ss and ff on the schematic or the model, the logic's routed timing included. The rows jitter,
lock_count, lock_sign and model_agreement pass in their earlier form, which their reworded
definitions no longer match, and they count as passed only until the twin runs and the full
noise budget land. The jitter estimate, which jitter_stretch reads too, leaves out the dividers, the PFD's
flip-flops, the output buffers and the bias nodes other than VB_VAR. lock_count and lock_sign
come from ten cycles of one transistor run started 100 ps late, not from the twin runs.
model_agreement is taken against the settling run, not against the twin transistor runs. The
new rows (tank_swing, bandwidth_span_low, bandwidth_span_high, peaking_span, lock_correction,
drawn_swing and drawn_quad) are not built yet and stand in signoff/pending.

lock_sign holds at ss and ff by a thin margin (+21.9 and +25.1 fC of net charge, transistor run),
which the solver's round-off has turned before. The drawn core's extraction runs 10.8 % slower than
the schematic, so drawn_tune_high is missed at tt and ss, and the loop's rows still simulate the
schematic. That row and the drawn core's place in the loop stand in signoff/pending, and so do
Kvco's flatness over the window, each varactor slice's Q, VB_VAR's reach at 1.71 V and -40 C, the
buffers' current and the CI time. The [design notes](doc/design-notes.md) give the figures of each,
and [doc/failures.md](doc/failures.md) records the design failures met and the attempts made.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one cell a file, and the top netlist rq_pll |
| rtl/ | rq_ctrl |
| layout/ | rq_qvco's Magic Tcl layout script and its README |
| flow/ | rq_ctrl's OpenROAD flow |
| model/ | the loop model, the model bench's measurements, the settling run and the co-simulation |
| benches/ | ngspice decks and their scripts, with the measurement code in benches/measure |
| signoff/ | the configurations, the locked limits (copies, never edited) and the pending list |
| crossings/ | the configuration of the corner crossings, outside CI |
| tests/ | pytest, the cocotb bench and the planted faults |
| doc/ | datasheet, design notes, design review, design failures, crossings and plots |
