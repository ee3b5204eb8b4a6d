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

RESULTS_TABLE

## Status

The whole loop runs on transistors. Every analog block is a first cut, simulated as a schematic
with junction areas and estimated wire loads; nothing is drawn yet. The logic (rq_ctrl), the loop
model, the layout of the QVCO core, the logic's flow and three of the four planted faults are not
built, so their rows stand in `signoff/pending` with their reasons, together with every other
figure that is not met yet. `doc/design_review.rst` keeps the review's findings and what covers
each, and `doc/failures.md` the design failures met so far.

The transistor loop takes about 45 CPU minutes a corner (preset runs included), more than the
30 minutes past which the specification asks for its two-run form. That form needs the
behavioural oscillator and dividers fitted to their benches, which come with the model.

## CPU time

CPU_TABLE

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
