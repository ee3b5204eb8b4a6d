# Rhizo-Quad

Rhizo-Quad is a 3.2 GHz quadrature clock PLL for SKY130 at 1.8 V +-5 % and -40 to 125 C. It
gives four phases, 90 degrees apart, as the sampling clock of a four-way time-interleaved ADC.
The oscillator is a capacitive-coupled quadrature LC VCO (two cross-coupled NMOS cores whose gates
take the own core's and the other core's swing through MIM capacitors). The reference is 98 to
102 MHz with a fixed divide by 32, so the output covers 3.136 to 3.264 GHz. Every analog block is
a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice.

```
 REF -->[refbuf]--> PFD --UP/DN--> CP --icp--> LPF --VCTRL--> QVCO: core I <-CQC-> core Q --> IP/IN, QP/QN
                     ^                           |               bank B[2:0], varactors      |
                     |                         [vmon]--> VLO, VHI                            |
 DIVCK <--[TSPC /16]<-- 1.6 GHz <--[CML /2]<--C-- IP/IN          [dummy /2 input]<--C-- QP/QN
                                                   IP/IN, QP/QN --C-->[buf] x4 --> CK0 CK90 CK180 CK270 (20 fF each)
 rq_bias: beta multiplier --> tail, CML, pump and varactor biases, VMID, VPTAT
```

--C-- is a MIM coupling capacitor with its gate bias through res_high_po, because the tanks sit
at VDD.

## Results

Every figure comes from ngspice on the schematic (the cells' SPICE with junction areas and
estimated wire loads), in a whole run of `signoff run signoff/rhizo_quad.toml` (see CPU time
below for which run made which rows). Rows with samples give the worst of eight fixed-seed
mismatch samples. Nothing is extracted yet, and the model rows wait for the model.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| tune_low: lowest band at the window's bottom | <= 3.136 GHz | 2.766 | 2.618 | 2.911 | qvco_tune |
| tune_high: highest band at the window's top | >= 3.264 GHz | 3.597 | 3.420 | 3.771 | qvco_tune |
| band_overlap | >= 25 % | 51.4 | 44.2 | 48.6 | qvco_tune |
| quad_error, tank phases | <= 2.0 deg | 0.49 | 0.38 | 0.47 | qvco_quad |
| coupling_margin, sin 2phi - m | >= 0 | 0.272 | 0.295 | 0.153 | qvco_quad |
| i_leads_q, of eight starts | 8 | 8 | 8 | 8 | qvco_modes |
| ref_spur | <= -40 dBc | -73.0 | -71.3 | -73.3 | pump |
| pfd_dead_zone | <= 5 ps | 0 | 0 | 0 | pfd |
| div_top (the sweep's top) | >= 4.0 GHz | 5.2 | 5.2 | 5.2 | div |
| div_bottom (the sweep's bottom) | <= 2.6 GHz | 2.0 | 2.0 | 2.0 | div |
| lock_typical: wander of the divided edge, last 20 cycles | <= 20 ps | 6.7 | | | loop |
| lock_corners: the same at every corner | <= 20 ps | 6.7 | 15.0 | 25.2 | loop |
| lock_frequency | <= 100 ppm | 67 | 124 | 234 | loop |
| power, locked loop with the four 20 fF loads | <= 36 mW | 26.6 | (18.4) | (32.9) | loop |
| jitter, bandwidth, peaking, lock_time, model_agreement | | not built | | | model, loop |
| logic and flow rows | | not built | | | logic, flow |
| pn_stretch (stretch), estimate from .noise and impulse sensitivity | <= -115 dBc/Hz | -115.1 | | | qvco_pn |
| out_quad_stretch (stretch), CMOS outputs | <= 2.0 deg | 7.8 | 11.3 | 6.7 | qvco_quad |

Design figures printed beside the rows (same run): Kvco along the control window 156 to 331 MHz/V
at tt (133 to 340 at ss, 137 to 308 at ff), VCTRL capacitance 3.26 pF at tt, phi 35.2 to 35.5 deg
at tt (38.1 to 38.8 at ss, 27.8 to 30.6 at ff), peak drain voltage 1.85 V at tt and 2.07 V at ff,
PFD reset pulse 224 ps at tt (313 at ss, 166 at ff), Icp 77 uA near lock at tt, divider delay
822 ps at tt, QVCO 8.2 mA and 1.2 mA a buffer at tt. The phase-noise figure is an estimate from
.noise at the cycle's bias points and the impulse sensitivity from charge kicks, because ngspice
has no periodic noise analysis and its devices are silent in transient; by source it gives
varactor bias -116.2, tail -123.0, core -129.1 and coil -132.7 dBc/Hz at 1 MHz.

## Status

The whole loop runs on transistors. Every analog block is a first cut, simulated as a schematic
with junction areas and estimated wire loads; nothing is drawn yet. The logic (rq_ctrl), the loop
model, the layout of the QVCO core, the logic's flow and three of the four planted faults are not
built, so their rows stand in `signoff/pending` with their reasons, together with every other
figure that is not met yet. `doc/design_review.rst` keeps the review's findings and what covers
each, and `doc/failures.md` the design failures met so far.

The transistor loop takes 45 to 64 CPU minutes a corner (preset runs included), more than the
30 minutes past which the specification asks for its two-run form. That form needs the
behavioural oscillator and dividers fitted to their benches, which come with the model.

## CPU time

CPU seconds of one ngspice thread at tt, from `signoff sim signoff/rhizo_quad.toml BENCH
--corner tt` runs made while designing (the machine was shared, so they are rounded):

| Bench | CPU at tt | Runs in a sign-off |
|---|---|---|
| qvco_tune | 180 s | 3 corners |
| qvco_quad | 40 s a sample | 3 corners x 8 samples |
| qvco_modes | 120 to 140 s a sample | 3 corners x 8 samples |
| qvco_pn | 210 s | tt |
| pump | 115 s | 3 corners |
| pfd | 60 s | 3 corners |
| div | 90 s | 3 corners, and 3 more under the planted fault |
| loop | 3,500 to 3,800 s, of which the preset runs take 500 to 900 s | 3 corners |
| pytest | 210 s, most of it the reversed-coupling known-answer run | once |

The last whole `.ci/run` made here, on 8 cores and with the loop started from the operating point
(the start since replaced, see doc/failures.md), took 3.5 minutes of pytest, 72 minutes for the
rows and 1.7 minutes for the fault; the three loop runs set that time. This is over the 30
minutes that CI aims at. Every other row's figure in the table above comes from that run, and the
loop rows from `signoff sim signoff/rhizo_quad.toml loop --corner tt,ss,ff` on this revision.

## Using it

| Command | What it does |
|---|---|
| `make check` | the test command: installs the Python packages, runs pytest, runs `signoff run signoff/rhizo_quad.toml` and prints `signoff/pending` |
| `make lock` | the closed loop on transistors at typical; prints its figures and writes doc/plots/lock_tt.png |
| `make bench BENCH=qvco_tune CORNER=ss` | one bench at one corner, for design work |
| `make behavioural` | the same loop with every cell replaced by its behavioural stand-in |
| `make test` | pytest alone |

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45, `patch`, and
Python 3.11 with numpy, scipy, matplotlib and pytest (installed by `make deps`). The kit is
SKY130A under `$PDK_ROOT`. `.ci/run` installs what is missing and calls `make check`.

`signoff` is the project's sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason, and `SIGNOFF FAIL` fails CI.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one cell a file (rq_bias, rq_coil, rq_qvco, rq_buf, rq_div2, rq_divdummy, rq_div16, rq_pfd, rq_cp, rq_lpf, rq_vmon) and the top netlist rq_pll |
| benches/ | ngspice decks and their Python scripts; benches/measure holds the measurement code; benches/behavioural the loop's stand-ins |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | pytest; tests/faults holds deliberate test bugs as patches |
| doc/ | design review, design failures, plots |
