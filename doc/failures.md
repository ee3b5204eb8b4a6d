# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix.

## Loop bench

- **Reference glitch at the start of every run.** Symptom: the behavioural loop left its preset
  and slewed 500 ps in the first 100 ns, though the pre-run had aligned the edges. Cause: the
  reference's first rising edge fell before t = 0, so the piecewise-linear source ramped slowly
  from 0 V to the high level through the first half period and gave the PFD an extra edge.
  Fix: the first edge is the earliest one at least two edge times after t = 0, and the source
  starts low (tests/test_loop_bench.py covers it).

## Divider

- **rq_div2's converter too slow at ss.** Symptom: above 4.0 GHz the divide-by-2 output fell no
  lower than 0.63 V and the TSPC chain missed edges (f_max 3.2 GHz). Cause: the AC-coupled
  self-biased inverter (1/0.5 um) had a gain near 1.6 and about 270 ps of delay. Fix: larger
  coupling capacitor and inverters.
- **rq_div2's converter dead at slow and cold** (ss, -40 C, 1.71 V). Symptom: the output stayed
  between 1.48 and 1.73 V and nothing divided. Cause: an inverter held at its own trip point has
  almost no overdrive when Vtn + |Vtp| nears the supply. Fix: an AC-coupled NMOS pair at 300 uA
  with a PMOS mirror load, then inverters.
- **rq_div2's latches did not divide at ss transistors with low resistors, 125 C.** Symptom: the
  latch outputs followed the clock at twice the input rate with 0.14 V of swing. Cause: too little
  regeneration (2.0 kOhm loads, hold pairs as wide as the track pairs). Fix: hold pairs of
  w = 3 um and 2.3 kOhm loads.
- **div bench misread an exact divider at ss, 2.0 GHz** (33, 32, 32 input edges). Cause: counting
  input edges between output edges fails when an output edge lands within picoseconds of an input
  edge. Fix: each output period is measured in input periods and accepted within +-0.25.

## Bias, PFD and pump

- **Bias core set by its start-up device.** Symptom: 7.7 uA whatever Rs was. Cause: MN2 and MP2
  drained into a node of their own, so PG had no diode. Fix: MN2's drain and MP2's diode on PG.
- **VB_VAR beyond a current source's reach.** Symptom: a two-stage Miller amplifier relaxed and
  kicked VB_VAR up to 2.4 V. Cause: VMID plus an nfet_01v8 threshold with body effect is 1.76 V,
  40 mV below VDD, so the output PMOS ran in triode and the compensation failed. Fix: a one-stage
  amplifier whose mirror drives VB_VAR; the replica's source stays within 15 mV of VMID.
- **Pump cascode biases.** Symptom: VBPC at 0.05 V, VBNC at 1.18 V, up current -6 % at the top
  of the range. Cause: bias diodes sized without the PMOS's ~1 V threshold and body effect. Fix:
  resized diodes, cascode bodies tied to their sources, wider 5 uA units.
- **Drain-switched pump.** Symptom: +48 fC a comparison at zero offset, Icp read as 135/102 uA.
  Cause: the nodes of the 160 um cascode charged to the rails while off and dumped into OUT. Fix:
  the currents are steered to a DUMP node that a follower holds at OUT's voltage.
- **Steering order.** Symptom: -14 fC at zero offset. Cause: DNB came from QD, so the down current
  left its dump before it reached OUT and took charge back from OUT. Fix: DNB follows DN and UP
  follows UPB.
- **Slow switch-gate edges.** Symptom: the small-offset slope was 1.34 Icp. Cause: the switches
  conduct only within about 0.3 V of a rail, and 120 ps inv_1 edges barely opened them. Fix:
  inv_2 and inv_4 drivers. The remaining 1.10 Icp is the NAND's own timing and is real.
- **Reset pulse too long at ss.** Symptom: 440 ps with two inverters after the NAND (limit 350 ps).
  Cause: dfrtp_1's reset-to-Q alone takes 210 to 240 ps at ss. Fix: nand2_2 drives RESET_B
  directly (166, 224 and 313 ps at ff, tt and ss), so the flip-flops' own reset path is the delay.
- **Numerical noise in the dead-zone run.** Symptom: at reltol 1e-3 a 1 ps offset read -60 % to
  +290 % of its charge, which looked like a 2 ps dead zone. Cause: about 0.1 fC of integration
  error against 0.07 fC a ps. Fix: reltol 1e-5 in the pfd bench, offsets read at the sources.
- **Wire load on a net that did not exist.** Symptom: a 20 ps dead zone after a wire-load edit.
  Cause: a capacitor on a misnamed net made the operating point fail and the run went on from
  VCTRL = 0 V. Fix: removed; both pump scripts now fail on "source stepping failed".
- **Aliased ripple tone.** Symptom: a 2 mV tone at fref. Cause: resampling at 64 points a period
  aliased the 12.8 GHz varactor feedthrough on VCTRL. Fix: the tone is taken at the simulator's
  own sample density after a quadratic detrend (0.14 to 0.22 mV).

## Oscillator and buffers

- **First cut ran at 5.5 GHz with 1.45 V a side.** Cause: only 0.75 pF a tank node. Fix: a fixed
  MIM tank capacitor, larger core and coupling capacitors, and the capacitance list kept in
  rq_qvco.spice.
- **phi ran from 27 to 36 deg across the bands at tt with a fixed source capacitor.** At ff the
  top band had phi of 3 to 12 deg (so m > sin 2phi), 55 deg I-Q spacing and unequal amplitudes; at
  ss the lowest band did not start. Cause: A = 2 w CS Rp scales with w squared times Q, about 2.3
  times across the bands before temperature. Fix: band-switched source-capacitor segments, the
  PTAT-biased MOS part and a 120 um core.
- **Lowest band at ss did not start** (5 mV after 20 ns). Cause: a 2/3 VDD gate bias left 0.21 V
  on the tails, which sat in triode. Fix: gate bias 0.78 VDD.
- **Top band at ff: 1.4 V a side, drains down to 0.75 V, 40 to 85 deg spacing.** Cause: the core
  devices went deep into triode. Fix: the tail current is switched with the band (50 fixed units
  plus 10, 20 and 40 with B0 to B2).
- **3.8 deg quadrature error in one of eight tt samples.** Cause: the kit scales mismatch by
  `mult`, not `m`, so a device repeated with `m=` alone got one finger's mismatch. Fix: `mult=`
  beside `m=` on every kit device in every cell.
- **Quadrature settled with a ~30 ns time constant when only core I was kicked.** Fix: the benches
  start both tanks with equal coil currents; it settles within 15 ns.
- **Buffers at ss, 125 C: outputs stuck mid-rail, 12 to 50 deg error.** Fix: 1.6 kOhm loads and a
  tapered inverter chain. A first inverter with L = 0.3 um left the chain stuck, because its
  threshold no longer matched the second inverter's.
- **Bank switch Q was 35 at 3.2 GHz.** Fix: 73 um of switch a step (Q 62), with a slightly larger
  MIM so the step stays 3 %.
- **A 20 mV step read 5.05 pF on VCTRL.** Cause: about +-15 mV of ripple at twice the oscillator
  frequency on VCTRL. Fix: a 50 mV step.

## Mode and noise benches

- **A uic start starved the bias.** Symptom: VPTAT fell from 0.53 to 0.17 V and the bias mirror
  gate went to 2.06 V for about 15 ns; at ss the oscillator died in two samples and one sample hit
  "timestep too small". Cause: `.ic` cannot set the kit devices' internal body nodes, so uic
  starts them at 0 V. Fix: qvco_modes starts from the operating point and sets each tank's 0.3 V
  by a charge pulse, with Q pulsed theta later.
- **Kick phases bunched up** (a 95 to 139 deg gap). Cause: kick times were projected from one
  period while the frequency drifted 0.2 to 0.5 %. Fix: each kick is placed from an unkicked
  run's own edges.
- **Kicked run against an unkicked one was biased.** Symptom: the time-step pattern at the pulse
  corners added 0.016 ps a kick, 4 % of the signal. Fix: two copies in one transient, kicked with
  opposite charge.
- **Single-node kicks started a slow I-Q relaxation** (about 3.5 ns). Fix: each kick is a pulse
  on IP and one on QP a quarter period later.
- **Kicks on the core gate node never settled.** Cause: the AC-coupled gate keeps its charge
  through its bias resistor and shifts the frequency. Fix: that kick was dropped; the gate takes
  the coupled tanks' impulse sensitivity.
- **Bank switches read -114 dBc/Hz.** Cause: an on switch's short-circuit noise was counted as
  all reaching the tank, but its MIM capacitors pass only 1/|1 + gZ|^2 of it (-28 dB). Fix: each
  device's gds or cgg from the noise run.
- **Varactor bias noise was missing at first.** Cause: slow noise on the AC-coupled varactor
  gates tunes like VCTRL, which charge kicks do not show. Fix: it is added through a measured
  Kvco; it turned out to dominate the estimate.
- **Start-up time read 20.9 ns.** Cause: a 90 %-of-amplitude test caught the bias dip, not the
  mode. Fix: start-up is when every following cycle stays in the mode with both tanks above half
  their final amplitude.
- **Bias ladders loaded their sources.** Symptom: VPTAT read 0.52 V instead of 0.61 V and VB_VAR
  was 30 mV low. Cause: 131 and 173 kOhm res_high_po ladders in rq_qvco hung on a 24 kOhm source
  and on a weak replica output. Fix: 1.5 MOhm res_xhigh_po ladders with the same ratios.
- **Buffers did not toggle at slow and cold** (ss, -40 C, 1.71 V). Cause: the AC-coupled
  self-biased inverter kept only about 0.3 V of swing at 3 GHz. Fix: the divider's converter, a
  fully switched NMOS pair with a PMOS mirror load, then inverters.
- **The mirror converter gives a large output quadrature error** (not fixed). Symptom: 8 to 23 deg
  at slow and cold with 300 uA, a w = 3 um pair and a w = 6 um mirror. Cause: mismatch in the
  PMOS mirror moves the slow rising edge, 0.63 deg a mV. Partial fix: 350 uA, a w = 4 um pair, a
  w = 7 um mirror and a 6/3 first inverter give 0.45 deg a mV (7.4 to 14.7 deg at slow and cold,
  up to 11.3 deg at ss). Source resistors on the mirror and an l = 0.3 um mirror were tried and
  dropped, because the output then stopped toggling at slow and cold.

## Loop start

- **A loop started from the operating point slipped a cycle at tt.** Symptom: in a whole
  sign-off run the loop at tt ended one reference cycle (10.4 ns) off its start, with 42 ps of
  wander and 417 ppm over the last 20 cycles; ss and ff read 25 and 34 ps. Cause: the transient
  started from the operating point with only a held imbalance on core I (to keep the bias clear
  of the uic disturbance below), so the tanks took several ns to start, and the pump, enabled
  from t = 0, answered the divider's first irregular edges against a reference aligned to its
  settled ones. Fix: the start under uic with every node preset from the operating point (core
  I at its peak, core Q's coil current) was restored. Its bias disturbance, from the kit
  devices' internal body nodes that start at 0 V, is absorbed by the 0.3 us settle. A start from
  the operating point with the pump enabled only after the divider has settled was begun and is
  not finished.
- **The preset's refinement can move away from the target** (not fixed). Symptom: in that run
  the ff set point read +0.10 % and the refined one -0.24 %. Cause: a secant through the set
  point and an earlier point 27 mV away took a slope of 57 MHz/V from frequencies that differ by
  little more than their own measurement noise.
