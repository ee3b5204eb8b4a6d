# Corner crossings

The specification's three corners pair slow transistors with hot, high passives and low supply,
and fast transistors with cold, low passives and high supply. Before the corners count as closed,
each block's shortest bench is run once, outside CI, at the crossings that the ranges allow. The
configuration crossings/rhizo_quad_crossings.toml holds those corners and repeats the
specification's rows for the block benches at equal limits. CI does not run it, because it lives
outside signoff/.

| Corner | Process | VDD | Temperature | Resistors and capacitors | fref |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | 102 MHz |
| ff_hot_low | ff | 1.71 V | 125 C | low | 98 MHz |
| ss_low_rc | ss | 1.71 V | 125 C | low | 102 MHz |
| ff_high_rc | ff | 1.89 V | -40 C | high | 98 MHz |

The passives crossings keep the supply and temperature of the specification's ss and ff corners
and swap only the resistor and capacitor corners. They need corners of their own, because `--at`
sets supply and temperature but not the passives.

## Running them

`make crossings` runs every bench at the four crossings, in two commands:

```
signoff sim crossings/rhizo_quad_crossings.toml qvco_tune pfd pump div vmon \
    --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --samples 0 -j 1 --out build/crossings/blocks
signoff sim crossings/rhizo_quad_crossings.toml qvco_quad \
    --corner ss_cold,ff_hot_low,ss_low_rc,ff_high_rc --samples 2 -j 1 --out build/crossings/quad
```

The oscillator's quadrature bench runs apart with two mismatch samples. signoff refuses
`--samples 1`, and with `--samples 2` on the same command it also repeats qvco_tune on mismatch
samples, which doubles the longest bench for no row. A crossing took 15 to 19 minutes of wall
time here (one thread, on a shared machine), so the target takes a little over an hour.

The benches are qvco_tune, qvco_quad, pfd, pump, div and the window monitor's vmon. The
oscillator's mode bench (qvco_modes), its phase noise (qvco_pn), the loop model (model), the loop
on transistors (loop) and the logic (logic) were not run at the crossings: they are the long runs,
and the logic does not depend on the analog corners.

## Results

Every figure below is from the schematic (the cells' SPICE with junction areas and estimated wire
loads), from `signoff sim` on the working tree of 20 and 21 December 2026 before that revision was
committed (HEAD 4f03f87 with uncommitted changes to the pump, filter, monitor and top netlist). The
circuits were still being revised while these ran, so each run gives its start time (UTC). Each
figure is one run at the bench's own time step. None was repeated with half the step, so the
convergence is that of the same benches at the specification's corners. rq_bias has changed since
(the two-stage VB_VAR amplifier with its sloped target, and rq_qvco's VB_VAR ladder in
res_high_po); the crossings were not rerun on it. Its operating point alone was run by hand
(benches/bias.sp) at tt, ss and ff, 1.71 and 1.89 V, -40 to 125 C, with the real point found at
every one; at ss, 1.71 V and -40 C the replica's source sits 51 mV below VMID.

| Run | Start (UTC) | Benches |
|---|---|---|
| ss_cold, PFD alone | 23:55 | pfd |
| ss_cold and ff_hot_low, first pair | 23:57 | qvco_tune, qvco_quad (two samples), pump; pfd at ff_hot_low |
| ss_low_rc and ff_high_rc | 00:16 | qvco_tune, pfd, pump, div, vmon |
| ss_low_rc quadrature | 00:28 | qvco_quad (two samples) |
| ff_high_rc quadrature | 00:32 | qvco_quad (two samples) |
| ss_cold, the rest | 00:30 | div, vmon |
| ff_hot_low, the rest | 00:35 | div, vmon |

The first pair was stopped once its pump runs had finished, before div, because the same command
had begun repeating qvco_tune on mismatch samples (see Running them). Its div and vmon ran later
on their own.

| Row or figure | Limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| tune_low (GHz) | <= 3.136 | 2.646 | 2.919 | 2.922 | 2.645 |
| tune_high (GHz) | >= 3.264 | 3.423 | 3.680 | 3.642 | 3.475 |
| band_overlap (%) | >= 25 | 40.7 | 33.2 | 37.2 | 41.5 |
| device_stress (V) | <= 1.95 | 1.733 | 1.732 | 1.823 | 1.909 |
| quad_error (deg), two samples | <= 2.0 | 0.36, 0.63 | 0.13, 0.28 | 0.16, 0.32 | 0.35, 0.60 |
| coupling_margin, two samples | >= 0 | 0.296, 0.291 | 0.282, 0.281 | 0.290, 0.291 | 0.282, 0.292 |
| out_quad_stretch (deg, stretch), two samples | <= 2.0 | 5.5, 14.5 | 1.7, 3.6 | 2.4, 6.7 | 1.8, 4.9 |
| ref_spur (dBc) | <= -40 | -80.0 | -90.9 | -78.3 | -87.9 |
| pfd_dead_zone (ps) | <= 5 | 0 | 0 | 0 | 0 |
| div_top (GHz, the sweep's top) | >= 4.0 | 5.2 | 5.2 | 5.2 | 5.2 |
| div_bottom (GHz, the sweep's bottom) | <= 2.6 | 2.0 | 2.0 | 2.0 | 2.0 |

Design figures from the same runs; the revised monitor's rows come from its vmon bench rerun at
the four crossings on the revised cell (schematic), after the rest of this table was made:

| Figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| Kvco along the window (MHz/V) | 106 to 341 | 78 to 338 | 90 to 318 | 57 to 335 |
| VCTRL capacitance (pF) | 2.80 | 3.12 | 3.38 | 2.82 |
| band at lock (pump bench) | 0 | 4 | 3 | 2 |
| VCTRL at lock (V) | 0.80 | 0.66 | 0.94 | 1.11 |
| Kvco at lock (MHz/V) | 344 | 128 | 218 | 304 |
| Icp near lock, up and down (uA) | 118, 119 | 139, 142 | 141, 145 | 124, 128 |
| PFD reset pulse (ps) | 309 | 198 | 313 | 166 |
| QVCO current in band 011, two samples (mA) | 5.0, 6.1 | 11.0, 12.2 | 11.8, 13.0 | 5.1, 6.1 |
| divider delay (ps) | 1120 | 761 | 1119 | 652 |
| VLO assert and release (V), first monitor | 0.498, 0.515 | 0.475, 0.490 | 0.495, 0.511 | 0.503, 0.519 |
| VHI assert and release (V), first monitor | 1.265, 1.247 | 1.282, 1.267 | 1.266, 1.251 | 1.433, 1.415 |
| VLO assert and release (V), revised monitor | 0.498, 0.515 | 0.509, 0.526 | 0.509, 0.525 | 0.500, 0.516 |
| VHI assert and release (V), revised monitor | 1.262, 1.247 | 1.252, 1.237 | 1.254, 1.239 | 1.433, 1.418 |
| monitor's flags right after EN (us), revised | 0.53 | 0.29 | 0.32 | 0.38 |
| monitor's current (uA), revised | 25.1 | 34.7 | 34.2 | 28.7 |

## Failures and findings

No row of the specification was missed at any crossing. The stretch row out_quad_stretch was
missed at all four, as it is at the specification's own corners. The cases that need watching are
these.

- **Device stress at fast transistors with high passives.** ff_high_rc gives 1.909 V against the
  specification's 1.95 V, the least margin of any row at the crossings (41 mV). The row stays in
  the crossings configuration, so a later change to the oscillator's swing or bias can be checked
  against it with `make crossings`.
- **Loop gain spread between the crossings** (an estimate from the pump bench's figures, not a
  measured bandwidth). Icp times Kvco at lock is 40.8 uA GHz/V at ss_cold and 18.0 uA GHz/V at
  ff_hot_low, a ratio of 2.27, against 33.6 uA GHz/V from the same bench at tt (`signoff sim`
  on the working tree of 23:24 UTC, before the pump's last revision). At ff_hot_low the loop
  locks in band 4 at VCTRL = 0.66 V, low in the window where Kvco falls to 128 MHz/V. The
  specification's bandwidth row spans only 2:1 (1.5 to 3.0 MHz) and is judged by the loop model
  at tt, ss and ff alone. The model's bandwidth
  and peaking at ss_cold and ff_hot_low are listed as not run, and they are the first cases to
  run once the model takes its parameters from a crossing's benches.
- **Operating points at the cold crossings.** At ss_cold the pump bench's charge and ripple decks,
  and at ff_high_rc each of the divider's six frequency runs, reached their operating point only
  after dynamic gmin stepping failed and true gmin stepping took over. Every run then completed and
  its figures stand. The hot crossings showed no such case.
- **The QVCO's current at the cold crossings.** The core draws 5.0 to 6.1 mA at ss_cold and ff_high_rc
  against 11.0 to 13.0 mA at the hot crossings, with 0.41 to 0.51 V of tank amplitude at ss_cold.
  The coupling margin stays at 0.28 to 0.30 at every crossing, though qvco_modes was not run there.

## Not run

| Bench | Reason |
|---|---|
| qvco_modes | long (two minutes a sample and eight starts); the coupling margin stands in for it here |
| qvco_pn | set at typical by the specification |
| model, loop | the longest runs; the loop takes 45 to 64 CPU minutes a corner |
| logic | digital, and the analog corners do not bear on it |
| qvco_quad with eight samples | two samples a crossing, because signoff refuses one |
