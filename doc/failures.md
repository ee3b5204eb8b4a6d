# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix.

## Loop bench

- **Reference glitch at the start of every run.** Symptom: the behavioural loop left its preset
  and slewed 500 ps in the first 100 ns, though the pre-run had aligned the edges. Cause: the
  reference's first rising edge fell before t = 0, so the piecewise-linear source ramped slowly
  from 0 V to the high level through the first half period and gave the PFD an extra edge.
  Fix: the first edge is the earliest one at least two edge times after t = 0, and the source
  starts low (tests/test_loop_bench.py covers it).
- **make lock started about 1100 ppm slow.** Symptom: the whole transistor loop at tt pulled
  VCTRL from its 0.8823 V preset to 0.8975 V before the reference step, with 142 ps of phase
  error there, and after the step it stayed 20 % of the step away from the loop model. Cause:
  each 40 ns pre-run floats VCTRL on the filter, and the tanks' start moves the varactor
  channels' charge onto it: a rerun of the last pre-run's deck for 0.6 us with VCTRL saved read
  0.8974 V over the 15 to 40 ns window, relaxing to 0.8836 V by 200 ns (10 ps steps, schematic),
  so each pre-run's frequency belonged to a VCTRL 15 mV above the one it was filed under. Fix:
  the pre-runs save VCTRL and the preset is taken on the VCTRL that each window read
  (benches/lock.py, tests/test_lock_presets.py). Rerun as a whole at tt (cells of 4b48f9e):
  VCTRL ended 2.5 mV from the 0.8949 V preset, 3.94 ps of wander and 38.5 ppm, and the model
  from the run's start is up to 14.7 % of the step away after it.
- **The loop bench stopped at every corner after the pre-run change** ("too many values to
  unpack") in a whole sign-off. Cause: the settling run's transistor presets and
  benches/acquire.py call make lock's pre-run, which now also returns the VCTRL its window read;
  the change was tested against make lock's own callers only. Fix: both unpack it (and keep
  their presets as before).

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
The next five came with a two-stage VB_VAR amplifier for the temperature slope (S2), which was
withdrawn after the last of them; rq_bias keeps its one-stage amplifier, so their fixes are not
in this revision.

- **The replica's source sat 18 to 20 mV below VMID even at tt and ff.** Cause: with VB_VAR 40 to
  90 mV below VDD the one-stage amplifier's output PMOS ran in triode at a gain near 1. Fix: a
  gain stage driving a PMOS output whose gate swings near VSS; VB_VAR reaches within 6 mV of VDD.
- **The one-stage amplifier could not carry a temperature slope.** Cause: its offset moved
  +0.45 mV/K with headroom and cancelled the target's slope. Fix: the two-stage amplifier.
- **An n-diffusion target divider moved the pivot 20 mV at ss and gave false operating points.**
  Cause: its width follows the transistor corner, and its diodes. Fix: res_generic_po over
  res_xhigh_po.
- **Operating points with VB_VAR at 2.7 to 2.9 V or -1 V** at some temperatures. Cause: the kit's
  res_xhigh_po voltage term turns negative far outside its range, which gives Newton a false
  solution that the new amplifier reached. Tried: a .nodeset in rq_bias; 70 operating points (tt,
  ss, ff at 1.71, 1.8 and 1.89 V, -40 to 135 C) then found the real one, and qvco_tune, qvco_quad,
  qvco_modes, pump and qvco_pn passed at one corner each. In the whole sign-off the model bench's
  tuning runs at ff still landed on it (VB_VAR 2.99 V, VBV2 -506 V: band 4 tuned 3 MHz over the
  window) with the .nodeset in place, and the loop bench could not lock. That failing ff tuning
  deck, rerun by hand with the ladder in res_high_po (l=134 and 900 for 21.5 and 144 squares of
  xhigh_po), found the real operating point (VB_VAR 1.866 V, VBV2 1.62 V), and band 4 tuned 3.135
  to 3.283 GHz. Fix: the ladder in rq_qvco in res_high_po, with the two-stage amplifier back.
  In that whole sign-off (every row met on the rows that gave values; the model bench read -28,
  -22 and +10 ppm/K at tt, ss and ff) qvco_modes at ff sample 5 then stopped on "singular
  matrix: check node xbias.quiet" at its operating point; QUIET is the sink's gate behind 0.2 MOhm
  of xhigh_po (mended: see Varactor bias in the whole sign-off).
- **The first two-stage VB_VAR carried 87 nV/rtHz at 1 MHz.** Cause: split tails, NG's flicker
  reaching VB_VAR through the replica's sink, and the loop peaking at 2 to 3 MHz. Fix: one tail, a
  degenerated and filtered sink, a wider pair and a 20 kOhm zero (30 nV/rtHz at tt, benches/bias.sp).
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

## Oscillator over the corners

- **Off bank switches past 1.95 V.** Symptom: qvco_tune's stress_v read 2.16 V gate to source on
  an off bank switch at tt (band 000, 0.5 V). Cause: an off switch's terminals were biased at VDD
  through BN, so they rode VDD plus most of the tank swing against a gate at 0 V. Fix: the bias
  resistors go to BM, which two small nfets hold at VHALF (0.5 VDD) when off and at VSS when on.
- **Core drain to source 2.18 V at ff, band 111.** Cause: 0.78 VDD on the core gates left the
  sources low, and 120 tail units swung the tanks 1.06 V a side when cold. Fix: gate bias
  0.90 VDD and 30 units on B2 instead of 40 (1.87 V).
- **The step fit read the control node's own settling.** Symptom: a 206 MHz pole and an immediate
  share of 0.2 at tt. Cause: the fit began while VCTRL still settled through the bench's source,
  and the step sat in the oscillator's start drift. Fix: the step at 16 ns, with the cycle-mean
  VCTRL as the fit's input.
- **The slices' bias nodes took the step's charge.** Symptom: at ff a share of 0.78, a 16 MHz pole
  and 1.2 pF on VCTRL. Cause: VB_VAR had 2 pF and VBV2 3.2 pF. Fix: 20 pF of MIM on each and a
  lower-resistance VBV2 ladder.
- **A saved v(vdd) put every tuning run in band 000.** Cause: the saved node vector shadowed the
  deck's supply parameter in `let`. Fix: the bench's supply net is VSUP.
- **The model bench's step fit at ff reads a slow part that is not there** (not fixed). Symptom:
  static gain 436 MHz/V with a share of 0.49 and a 9.3 MHz pole at band 5, against 202 MHz/V from
  the tuning curve. Cause: the fit of the start-up's own slow decay is confounded with the step's
  slow part when the time constants are alike. Two 50 ns runs at 1.06 and 1.12 V gave 195 to
  204 MHz/V from 6 to 50 ns, so the curve's slope stands and the rows use it.

## Pump, filter and monitor

- **HOLD left a slow tail.** Symptom: the C1 node still 7.5 mV low 0.4 us after HOLD. Cause: the
  follower's feedback was taken at its output, so the switch's Ron C1 of about 0.1 us sat outside
  the loop. Fix: sense VC1 directly; low-threshold switches.
- **HOLD offset of -5 to -6 mV.** Cause: l = 0.5 mirrors with unequal drain voltages. Fix: l = 1
  mirrors (-2.4 to -2.9 mV).
- **Monitor thresholds at 0.22 V instead of 0.5 V.** Cause: the kit's pnp applies `mult` to its
  mismatch only, so the 8x device was 1x. Fix: eight separate pnp instances.
- **The monitor's start-up fought its core.** Cause: the sense device was as weak as the pull-up.
  Fix: a sense device four times wider.
- **VHI tripped 19 to 32 mV early at ss and ff.** Cause: a one-stage comparator whose balance point
  sat far from the output gate's threshold. Fix: a second stage that copies the load diode.
- **Monitor thresholds drifted +24 mV with temperature** (up to +100 mV at 125 C and 1.89 V).
  Cause: amplifier offset drift, and a pair that went into triode as its gate rose with VDD. Fix:
  a two-stage amplifier with low-threshold nfets and a 60 nA tip current. Weaker current sources
  (w = 2, l = 2) brought back false operating points and were dropped.
- **Runt pulses on VLO.** Cause: the threshold selector's gate charge kicked the threshold, and
  the bench had no capacitance on the monitor's input. Fix: 0.1 pF on each threshold and the
  loop's capacitance on the bench input.
- **The monitor drew 72 uA with EN low.** Cause: the pair conducted backwards from PG. Fix: an EN
  switch in the mirror (82 pA).
- **DC sweeps of the monitor showed no hysteresis and chattered.** Cause: a DC sweep jumps between
  the hysteresis loop's branches. Fix: slow transient ramps both ways (benches/vmon.sp); a 20 ns
  step left a flag mid-rail for 1 us, so the ramps run at a 2 ns step.
- **Pump leakage read from a transient did not converge** (6.8 to 11.4 nA on halving the step).
  Fix: leakage from an operating point with both switches off.

- **The monitor's flags stayed low for 3.2 to 5.5 us after EN.** Cause: the start-up pulled PG
  down while the amplifier's output was held at zero, so the reference collapsed whenever the pull
  let go and then climbed on a small imbalance into 4 pF. Fix: the start-up pushes the amplifier's
  output with 1.5 bias units until NG carries about a sixth of the reference.
- **The monitor drew 46 uA at tt and 56 uA at ff** (start-up bench). Cause: a 4.5 uA self-bias
  feeding six branches, a separate nmos bias branch and a 1.4 uA start-up pull-up. Fix: a 2.2 uA
  self-bias, the high comparator's tail copied from NG, and a longer pull-up (26 to 37 uA).
- **Halving the amplifier's tail moved the thresholds 6 to 10 mV.** Cause: unequal drain voltages
  in the mirror raised its offset from 1.3 to 2.5 mV. Fix: the mirror and the second stage at
  equal current density (offset within 1.1 mV) and both ladders trimmed by about 1 %.
- **Hysteresis on the model bench's ramp rose to 31 mV at ss.** Cause: long loads on the weaker
  tails left a slow first-stage node. Fix: loads of l=0.5 (25.6 mV).
- **The monitor's reference overshot 57 % at start and took 2 to 3 us to settle.** Cause: 4 pF of
  compensation and a narrow input pair. Fix: a w=16 pair and 0.7 pF (0.5 pF overshot 17 % on a
  20 nA step).
- **VLO asserted 25 mV low at ff, 125 C and 1.71 V.** Cause: the amplifier's output sat near the
  input pair's sources when VBE is low, an 8 mV offset. Fix: the current-density match above
  (0.509 V at that crossing).
- **A 5 ns runt on VHI's release at ff** on the first monitor; its cause was not established, and
  it does not appear with the revised comparators.

## Loop model and its bench

- **Model bandwidth 7.0 MHz instead of 1.47.** Cause: an extra 2 pi in the forward gain (the PFD's
  gain is Icp / 2 pi). Fix: the gain corrected; a test against the review's recomputed figures.
- **Kvco of 124 to 340 MHz/V from curves whose slopes span 156 to 331.** Cause: three-point end
  slopes in the cubic extrapolated the curvature. Fix: the end segments' secants.
- **Pump noise of 1.7e-20 A^2/Hz and 2.66 ps of jitter at tt.** Cause: the 1 Ohm sense resistors'
  own thermal noise was counted. Fix: `noisy=0` on them (5.7e-22 A^2/Hz, 0.53 ps).
- **VCTRL capacitance grew with the run's length** (3.6 to 8.4 pF). Cause: the standing current was
  taken before the step, while the oscillator's start-up current still flowed. Fix: from the
  settled tail.
- **A step share above 1** (1.10 to 1.14). Cause: the start-up's slow decay through the varactor
  bias went on after the step. Fix: that decay fitted with the same time constant (0.80 to 0.83).
- **The step fit read 436 MHz/V at ff** (share 0.49, pole 9.3 MHz) where the tuning curve and two
  50 ns runs at fixed VCTRL gave 200. Cause: at ff the start-up moves the frequency down, then up
  again over 100 ns, which one decay through the step's time constant cannot follow. Fix: the
  step's frequency is taken against an unstepped twin run from the same start (200 MHz/V on the
  whole run's 139 ns ff step record and its twin). Its VCTRL current is not: the two runs' tank
  ripples drift apart in phase, and the difference read 2.4 to 3.4 pF as the window moved, so
  the capacitance stays with the stepped run's settled tail (2.78 and 2.90 pF for 139 and 60 ns).
- **The HOLD run showed VCTRL flat.** Cause: the oscillator-load MIM was sized from a value in the
  wrong unit. Fix: its side from the area in um^2.
- **Tuning runs took 60 s each.** Cause: rq_div16 in every run. Fix: the whole divider chain only
  in the step run; tuning runs load the divider with the TSPC chain's first input.
- **An ss pump run was voided.** Cause: a recovered "gmin stepping failed" was read as fatal. Fix:
  only a failure of source stepping counts.
- **The VB_VAR .noise run aborted** ("Too many iterations without convergence"). Cause: the
  noise analysis's input source had no AC value. Fix: `VCTL ... dc V ac 1`.
- **The varactor gates were undercounted**: the first gate list of the VB_VAR noise held 8 of
  the 12 gates. Cause: the QVCO noise code knew only nfet_01v8 and pfet_01v8, so the
  low-threshold slices were missed; the QVCO's own varactor-bias term shared the gain over 8
  gates and left out those slices' resistors (about 1.75 dB pessimistic at tt, a hand rerun of
  the noise deck). Fix: nfet_01v8_lvt counts as a kit transistor, and the VB_VAR gate list takes
  every transistor with drain and source on VCTRL (tests/test_measure_qvco_noise.py).

## Reference sweep

- **The sweep's cold starts on the typed-in parameter set lost lock at 101.25 MHz** (the sweep's
  code by hand on tests/cases/model_params_tt.json, before the first model bench run). Symptom:
  locked at 14.38 us, then lol 1.09 us later with the phase error settled within 1 ps, and a new
  search; at 100.75 MHz HOLD returned in TRACK at 14.35 us and lock came at 20.11 us. Cause: the
  watchdog's reference toggle (design review, T2). That set has no leakage and no pump mismatch,
  so the loop settles with the divided edge within 1 ps of the reference; the edges, rounded to
  the simulator's picosecond, then swap order from cycle to cycle, two toggles read as none, and
  six quiet divided cycles raise ref_lost. Fix: not in this change (T2's Gray count of reference
  edges belongs to the logic); the sweep fails the model bench wherever a cold start does not
  lock. The measured set at tt (leakage +17 nA, up and down currents 126 and 133 uA) settles
  several picoseconds off and locked at all 17 references.
- **bandwidth_span_low missed at every corner**: 1.424 MHz at tt (99.75 MHz), 1.259 at ss
  (98.50 MHz), 1.333 at ff (99.00 MHz) (model bench with the sweep on a7c3232, extraction).
  Cause: each lies where the search has just changed band, and the new band locks 0.19 to 0.23 V
  below VMID, where the curve's slope has fallen (149 MHz/V at tt against 259 at VMID), because
  each curve is flatter below VMID than above. At tt 99.75 MHz also lies where band 2's and band
  3's count errors over 256 cycles are equal within a count, and the tie keeps the faster band 2,
  where the model's own lock point (nearest f(VMID)) picks band 3. Fix: not in this change; the
  four equal slices around VMID and a bank step of at most about 3 % (design review, T1 and T16).

## Settling run

- **The divided edge moved 10 to 25 ps with the time step.** Cause: ngspice's step control (trtol
  7) sampled the phase integrator's sharp edge coarsely. Fix: `trtol=1` in the settling deck; runs
  at 200 to 500 ps maximum step then agree within 0.9 ps.
- **VCTRL fell 150 mV at the start.** Cause: the operating point left the PFD's down flip-flop set,
  because the divided clock started high. Fix: both clocks start low, with the first edges at 4 ns.
- **Ten cycles at ss gave correction_sign -1.** Symptom: every cycle's net charge was negative,
  while the divided clock ran about 1500 ppm fast. Cause: the preset VCTRL came from the model
  bench's 10 ns tuning runs, and at ss the oscillator in band 0 (0.15 V a side) runs 3500 ppm
  faster in the 40 ns pre-run than those runs read. Fix: when the pre-run misses the target by
  more than 300 ppm, VCTRL moves by the curve's slope and the pre-run is repeated (+242 ppm at
  ss in the whole run), and the sign is +1 at every corner. Still open: at ss the per-cycle fit
  of charge against phase error puts zero net charge at 252 ps, against the settling run's
  locked offset of 27 ps.
- **The settling run's CPU counted another run's.** Symptom: at tt the settling run reported
  751 s of CPU but took 8.6 minutes of wall time as one single-thread ngspice. Cause: the
  transistor run's presets ran beside it in a thread, and the process's child CPU counts both.
  Fix: the presets run in a process of their own (the settling run at tt now reads 369 s).

## Logic

- **The reference domain missed 8 ns by 15 ns** in a pre-flow check (yosys and OpenSTA at
  ss_100C_1v60). Cause: a 10-bit Gray decode, subtractions and comparisons in one cycle. Fix: a
  4-bit Gray count with a registered decode; the window error and the drift accumulate a cycle at
  a time (5.3 ns).
- **The slip case saw no lol.** Cause: the bench's 3 ns clock pulse swallowed the second of two
  slipped edges 2.5 ns apart. Fix: 1 ns pulses.
- **A register write was lost.** Cause: `wr` fell at the same instant as the clock edge that
  should have taken it. Fix: `wr` held for two steps.
- **X outputs with reset held.** Cause: `rst_n` started at 0, so no falling edge fired the
  asynchronous reset. Fix: `rst_n` starts unknown, then goes low.
- **Each case cost about 5 s before it started.** Cause: importing scipy inside the simulator's
  Python. Fix: every case in one simulator run.
- **No lol after a two-cycle slip once the AMP state was in.** Symptom: slip_relock saw no lol
  within 8 cycles (it did 40 cycles later). Cause: the AMP state's 40 cycles moved TRACK's start,
  the loop locked with D at -1, and the slip took D to +1, still within the +-1 that lol watched.
  Fix: once locked, lol also rises when D has been at both -1 and +1 (moved by 2).
- **The chosen band's amplitude trace read one code too many.** Symptom: amp_search_chosen_band
  read 0110, 1000, 0100, 0110, 0111. Cause: the case's trace helper also took the last code before
  the AMP state began. Fix: the trace starts at the state's first recorded change.
- **amp_relock passed without testing the relock's code.** Symptom: the relock locked in band 3,
  not 2, so the changed code of band 2 was never searched. Cause: bands 2 and 3 lie 1.437 and
  1.457 % from 3.2 GHz at VMID in the typed-in set, a tie within the 256-cycle count. Fix: every
  band's code moves, and the case checks the new code of whichever band locks.

## Varactor bias in the whole sign-off

- **qvco_modes at ff, sample 5, stopped on "singular matrix: check node xbias.quiet"** in its
  operating point's dynamic gmin stepping (true gmin stepping then converged, and the bench voids
  such a run). Cause: QUIET, the gate of the replica's sink, has nothing but gates beside its
  0.2 MOhm of res_xhigh_po, whose voltage term takes the resistance to zero near 580 V across 100
  squares; an iterate far off can leave the node without a usable conductance (inferred from the
  model and from the fix, not traced iterate by iterate). Fix: XRF in res_high_po
  (w=1 l=650, 0.21 MOhm, 0.38 us with its 1.8 pF). That sample's operating point then converged
  with no warning; over 144 operating points of the mode bench's deck (tt, ss, ff, eight mismatch
  seeds, -40, 27 and 125 C, 1.71 and 1.89 V) the singular matrix came once with xhigh_po and never
  with res_high_po. One of those 144 (tt, seed 3, -40 C, 1.71 V) still logs "Dynamic gmin
  stepping failed" with no singular matrix; it goes when either of rq_qvco's xhigh_po ladders
  (VHALF, VPT2) is made linear in a copy. qvco_modes at tt, ss and ff: 8 of 8 starts in all 8
  samples, no warning. qvco_tune at tt, ss and ff printed the same 30 figures each as before, and
  qvco_pn at tt the same -118.01 dBc/Hz. qvco_quad's worst is now 0.556 deg (ff sample 6, was
  0.782), because every mismatch draw after XRF in the netlist moved with its model. VB_VAR's
  noise at 1 MHz 30.1 nV/rtHz at tt (29.8 before), settling 1.0 us (benches/bias.sp, schematic).
- **The loop bench's ff transistor operating point logs "Dynamic gmin stepping failed"** (not
  fixed; true gmin stepping converges, and main's runs show it too). Cause: in that operating
  point the pump is off and HOLD low, so VCTRL rests on leakage alone (32 mV). A copy of the deck
  with VCTRL tied to 1 V through 100 kOhm stepped through cleanly; the new XRF did not change it.
- **VB_VAR short of its reach at ss, 1.71 V, -40 C** (not fixed). Symptom: the replica's source
  51 mV below VMID (70 mV below its sloped target), VB_VAR 6 mV below VDD. Cause: VMID plus the
  replica's Vgs with body effect lies above VDD there, and nothing in rq_bias takes VB_VAR above
  VDD. Tried (benches/bias.sp, schematic): 1. the output PMOS twice as wide: 48.6 mV; 2. the
  output PMOS at l=0.15: 47.6 mV; 3. the replica's bulk on its source: 20.7 mV above VMID, but
  VB_VAR falls 171 mV at tt 27 C, so it no longer matches slices whose bulk is at VSS. None is
  kept. What remains is outside rq_bias: the slices and the replica together in an isolated
  p-well with the bulk on the channel, or VMID that follows the replica.

## Varactor slices and Kvco

- **Kvco collapsed below VMID.** Symptom: the tuning slope (band 010 at tt, schematic, 13 points
  0.075 V apart, 10 ns each, hand runs of the model bench's oscillator deck) ran 95 MHz/V at
  VMID - 0.3 V, 281 at VMID + 0.15 and 241 at VMID + 0.3; on the drawn core the model bench read
  60, 139 and 176 MHz/V at tt, and its reference sweep found 1.26 to 1.42 MHz of bandwidth where a
  band is entered 0.2 V below VMID. Cause: the three slices' large-signal C-V centres lay near
  VMID - 0.1, + 0.1 and + 0.28 V, set from small-signal thresholds. Four arrangements of four
  equal slices, each run by hand at tt (band 010), ss (000) and ff (101) on the schematic, 25
  points 0.05 V apart, the slope over VMID +- 0.3 V:
  1. taps 0.74, 0.87 and 1.0 VB_VAR and the low-threshold device on VB_VAR, 11 fingers of 5 um
     under 0.42 pF: 174 to 284 MHz/V at tt (1.63:1), 198 to 333 at ss, 132 to 205 at ff. Each
     slice's own curve, measured on the running tank as the slope less that of the same tank with
     the slice's channel on VDD, peaked at - 0.30, - 0.10, + 0.10 and + 0.30 V but was skewed, its
     tail 0.4 V longer upwards, so four slices 0.2 V apart piled up at VMID;
  2. taps 0.66 and 0.75 for the two lower slices (peaks at - 0.40 and - 0.25 V), 13 fingers under
     0.42 pF, 9.6 kOhm: 197 to 246 at tt, 225 to 285 at ss, 147 to 199 at ff, but each slice's
     small-signal Q at the middle of its C-V was only 40 to 46 (.ac at 3.2 GHz);
  3. the same taps, 18 fingers under 0.32 pF, 12.1 kOhm: 206 to 244 at tt, 240 to 288 at ss, 144
     to 194 at ff, .ac Q 64 to 84, but the Q from the model bench's VCTRL step only 48.5 at tt;
     then 7.5 um fingers: Q 66 at tt and 78 at ss from the step, but VCTRL carried 6.3 pF and the
     reference sweep's peaking reached 2.54 dB at ss (model bench on the schematic);
  4. kept: 18 fingers of 5.5 um: 213 to 249 at tt, 250 to 294 at ss, 148 to 196 at ff on the
     schematic; on the drawn core 193 to 255, 201 to 307 and 149 to 233 over the bands the sweep
     locks in (whole CI run of deb8cb7), the bandwidth 1.68 to 2.58 MHz over the whole reference
     range. The fixed tank capacitor fell from 15.1 to 13.3 um for the slices' added 100 fF. ff
     stays below the plan's 167 MHz/V towards +- 0.3 V and ss above its 295: ff's 0.85 V swing
     spreads every slice's curve and ss's 0.15 V sharpens it, which the amplitude code is to bring
     to about 0.5 V. The Q from the step reads 49.0 at ss, 2 % short of 50; a larger bias resistor
     would take the pole under ten times the crossover there.
- **Peaking past 2 dB at ss with the four slices.** Symptom: 2.12 dB at 102 MHz in band 0 at
  0.748 V (model bench on the drawn core, signoff sim on fa9e49e), phase margin 46 deg. Cause: the slices' channels put
  5.6 pF on VCTRL beside the filter's 1 pF C2, 6.8 pF in all, whose pole with R came near the
  crossover. Fix: C2 0.25 pF (the model at that lock point: 1.70 dB); the whole run then read
  1.73 dB.

## Supply current and CI time

- **rq_bias over its 0.4 mA budget when hot.** Symptom: 0.421 mA at tt and 0.426 at ff, 125 C
  (1.8 V); 0.43 to 0.44 at 1.89 V (benches/bias.sp, schematic). Cause: the VB_VAR amplifier's
  second stage and the sloped target took 35 uA more, on top of VMID's ladder, which alone took
  about 95 uA at a 4.7 kOhm Thevenin that nothing needs, since VMID drives only the HOLD
  follower's gates. Fix: VMID's ladder at twice the length (XRMT l=52.26, XRMB l=59.1 rather than
  59.6, so that the header's smaller drop leaves VMID within 1 mV of its old 0.949 V at tt). Now
  0.288 to 0.388 mA over tt, ss and ff, 1.71 to 1.89 V, -40 to 125 C; 0.337 at tt 27 C; settling
  0.91 to 1.46 us as before; TARGET 2 mV above VMID at tt (was 0.3 below); the replica's source at
  ss, 1.71 V, -40 C 51.2 mV below VMID (51.3 before). At tt, with KLU as below, tune_low
  2.7767 GHz, tune_high 3.5525, overlap 40.3 %, stress 1.827 V, spur -83.3 dBc (2.777, 3.553,
  40.4, 1.827 and -83.0 in the whole sign-off before; signoff sim, schematic).
- **CI over its 45 minutes** (54 and 61 minutes, the loop bench 24 to 31 minutes). Cause: every
  transient deck but the model bench's solved its matrix with Sparse, ngspice's default. Fix: KLU
  in every transient deck (`option klu`) but the closed loop's (below), never in .noise, which KLU
  breaks. On the same decks:
  qvco_quad's deck printed the same figures to seven digits in 21 s against 36; the transistor
  run's first 30 ns gave the same divided edges to 0.1 fs in 113 s against 147; the settling run's
  first 1.2 us in 160 s against 202, with the same track to within 1 ps except single cycles that
  moved 8 to 31 ps in either run, since its edges are events whose timing follows the time step
  (hand runs at tt, schematic). qvco_modes took 93 s a sample at tt against 152 to 220 (that
  figure from a loaded sign-off). The whole of CI then took 37.8 minutes on a clean clone of
  44cc176, the loop bench 19.5 to 20.4 minutes a corner.
- **lock_sign -1 at ss once the closed loop ran on KLU** (fixed by going back to Sparse there).
  Symptom: that same run gave correction_sign -1 at ss (net charge -147 fC over the ten cycles,
  the divided clock 170 ps late at the start and 120 ps early at the end), +1 at tt and ff.
  Cause: at ss the tanks run at 0.15 V a side and their start moves VCTRL by some 40 mV over the
  first 40 ns; the ten cycles see that transient, and its outcome follows the solver's round-off:
  from the same start (that run's fit and locked offset) the pre-runs read 3.26539 GHz with KLU
  and 3.26614 with Sparse, and the transistor run's net charge was -147 and +20 fC. Tried first:
  the refine pre-run started from the tanks' own amplitude (0.15 V rather than 0.5 V a side),
  which read VCTRL only 1.4 mV differently and left the sign at -1; not kept. Fix: Sparse in the
  closed-loop deck (pre-runs, transistor run, make lock); +1 at ss again, with +20 fC against
  the -147 that KLU gave (a hand run of the transistor part at ss on that run's fit, schematic).
  The whole run after it gave +248.8, +21.9 and +25.1 fC at tt, ss and ff, against +248.9, -147
  and +186.7 with KLU: at tt the solver moves nothing, at ss and ff (tanks at 0.15 and 0.84 V a
  side, started at 0.5) the start transient inside the ten cycles sets a thin margin (not fixed;
  a start past the tanks' settling is what the next revision of the bench needs).

## Layout of rq_qvco

- **Magic DRC reported device overlaps that the script never drew.** Symptom: a rerun of the
  layout script over an earlier build gave 2299 errors (poly and diffusion spacing, layers that
  may not overlap between subcells) where the first run had none. Cause: the kit's generators
  name each device cell by a hash, and Magic read stale cells of the same names from
  build/layout that held other devices. Fix: make layout clears build/layout first.
- **196 nets against the schematic's 80.** Symptom: the first LVS found every transistor terminal
  and resistor end on a net of its own. Cause: the risers to the channel tracks started on
  metal3 but nothing joined them to the metal2 straps below: the via stack from a strap's layer
  to metal3 was left out. Fix: every riser starts with its own stack from the strap's layer.
- **Snaked poly resistors extracted short.** Symptom: res_high_po of 150 um (4 segments)
  extracted at 114 to 142 um, and 900 um (24 segments) at 872 um. Causes: Tcl's integer
  division cut 150 / 4 to 37; and Magic takes 0.52 um per segment and 3.64 um more (high_po),
  or 1.72 um less (xhigh_po), off the drawn length. Fix: the segment length is
  (l + a + 0.52 nx) / nx in floating point (layout/rq_qvco.tcl, rseg); lengths now extract
  within 0.4 %.
- **The kit's guard-ring procedure filled the whole oscillator with p-well.** Symptom: LU.3 and
  overlap errors at the pFETs once an outer ring was drawn with sky130::guard_ring. Cause: the
  procedure paints its substrate type over the enclosed area. Fix: the outer ring is drawn
  directly (tap, li and metal1 with contact rows).
- **Tank nodes loaded unevenly between the cores.** Symptom: the first extraction gave IP
  115 fF and QP 101 fF to VSS, IN 80 fF and QN 83 fF. Cause: the coupling capacitors were
  ordered by pair, so each tank node's track crossed the axis to a capacitor in the other core
  and the I and Q tracks could not share a height. Fix: each core holds the four coupling
  capacitors whose top plate is its own tank (IP 79.3 fF and QP 78.6 fF, IN 65.2 fF and QN
  64.8 fF, Magic, c only); then each core was mirrored about one centre in every row and every
  mirrored twin drawn mirrored: IP 80.4, QP 80.1, IN 75.0, QN 76.5 fF.
- **No resistor in the extracted netlist.** Symptom: a hand LVS found 133 devices against 186
  and every res_high_po and res_xhigh_po missing, though the same layout matched before.
  Cause: the session had switched to `drc style drc(full)` before `extract all`; Magic then
  writes the snaked resistors' cells with their nodes but no device. Fix: extract first (or in
  a session of its own), then check DRC in full rules (layout/README.md).
- **The extracted core runs 10.8 % slow** (not fixed). Symptom: qvco_alone on the extraction
  gives 3.1675, 3.0386 and 3.3017 GHz at tt, ss and ff against 3.5526, 3.3823 and 3.7294 on the
  schematic, so drawn_tune_high (3.264 GHz) is missed at tt and ss. Cause: each tank node carries
  440 to 465 fF of parasitic capacitance in the extraction (118 fF to VSS; 36 to 47 fF to each
  of the coarse bank's bottom plates, 33 fF to its source capacitor's, 23 to 30 fF to each
  varactor gate, 29 fF to the opposite gate, 15 fF to its quadrature gate; Magic, capacitance
  only), where the schematic estimates 50 fF: the 600 um wide floorplan's tank trunks and tracks,
  and wiring beside each MIM's plates (inferred from the nets that the parasitics join, not
  traced shape by shape). Magic also extracts each finger of a multi-finger
  device as a device of its own (1214 against 186), and qvco_tune on the extraction took about
  90 s a tuning run at tt against 12 s, which would put CI far over its time. The loop's rows stay
  on the schematic until the tank is re-centred (the fixed tank capacitor is 0.70 pF a node), the
  schematic's wire-load estimates follow the extraction, and the fingers are merged.
- **The redrawn core's nets all one.** Symptom: the first LVS of the drawing by RF path found
  IP and IN, QP and QN shorted, and every core device's drain, gate and source on one net.
  Cause: the kit's generator alternates a multi-finger device's gate contacts above and below
  its fingers even with `botc 0`, and one metal1 gate bar drawn over the bounding box of all of
  them covered the source and drain stripes. Fix: one gate bar above and one below, joined by
  the strap outside the ring (layout/rq_qvco.tcl, mos).
- **Tracks shorted by the reservoirs' vias, with DRC clean.** Symptom: LVS found VCTRL shorted to
  VB_VAR and B2 to VPTAT, while Magic's DRC reported nothing. Cause: a via4's metal4 pad (1.6 um)
  on a 0.5 um track at 1 um pitch covers the tracks beside it, and the merged metal is one legal
  shape. Fix: tracks that a via4 lands on keep 2 um from their neighbours.
- **No via4 on a MIM's top plate.** Symptom: DRC "can't overlap those layers" on every top-plate
  contact. Cause: a via4 may not sit over the capacitor's own contact (mimcc), which fills the
  plate. Fix: the via4 sits just above the plate's top edge, with metal4 reaching into the plate.
- **A tail's gate on its neighbour's drain.** Symptom: a hand LVS (Magic and netgen) found the
  band tails' gates XTIP1 and XTIP0 on the nets of the fixed tails' drains. Cause: the right-hand tail of a row sat 1.5 um lower, so its gate strap to the axis ran along
  the left-hand tail's drain bar with 0.01 um to spare, which Magic merged into one shape. Fix:
  the right-hand tails sit 1.5 um higher, so their straps pass above the left-hand tails.
- **Bias straps that stopped at their lines.** Symptom: the bank and source-bank resistors' bias
  ends and the tails' gates each on a net of their own. Cause: the metal2 straps reached the
  metal3 lines on the axis without a via2. Fix: one procedure (toax) draws the strap and its via.
  Then BM1 came out shorted to KAI2: KA1's bias strap crossed KA2's plate strap on metal2; it now
  drops below KA2's ends first.
- **Snaked resistors 0.5 to 1.6 % long.** Symptom: signoff's LVS (sizes within 1 %) refused
  XRGIP at 60.695 um and XRVIP1 at 29.97 um against 60 and 29.5. Cause: a segment length that
  is an odd number of 5 nm extracts up to 0.47 um long in all (11.125 um segments gave 60.695 um,
  11.13 um gave 60.02). Fix: rseg rounds each segment to 10 nm; every resistor then extracts
  within 0.1 %.
- **The redrawn core still slow at ss.** Symptom: with the fixed tank capacitors at 18.7 um the
  drawing by RF path reached 3.2175 GHz at ss (qvco_alone, 12 ns, extraction) against 3.264,
  though each tank node fell from 440 to 465 fF of extracted capacitance to 301 fF. Cause: most
  of what remains is the capacitors' own capm coupling (kept as extracted), the switches' and
  tails' stripes and the bottom plates to the substrate, which any drawing of these cells has.
  Fix: narrower tank buses spaced further from their shields (286 fF a node) and the fixed
  capacitors at 16.85 um, 0.57 pF a node, in the drawing and the schematic: 3.3326 GHz at ss.
- **Bands left high on the extraction.** Symptom: with the fixed capacitors at 16.85 um every
  corner's target lay near the top of its bands on the extraction (at ss the band 000 centre
  was 3.119 GHz against 3.264, so the loop locked high in the window) though drawn_tune_high
  was met. Cause: 16.85 um only restored the top band's edge at ss; the schematic had put the
  targets near VMID with 50 fF of estimated wiring a tank node, and the extraction holds 276 fF.
  Fix: 15.1 um squares (0.46 pF a node), which put the bands within 1 % of where the schematic
  had them (qvco_tune on the extraction: 2.803 to 3.574, 2.663 to 3.427 and 2.936 to 3.719 GHz at
  tt, ss and ff), and every wire load of the schematic set from the extraction.
- **drawn_swing missed at ss** (not fixed). Symptom: the redrawn core ends its 30 ns run with
  0.2443 V single-ended at ss against 0.35 V (0.1983 V with the 16.85 um capacitor; 0.2385 V with
  the four varactor slices and the 13.7 um capacitor), steady (it
  no longer dies as the first drawing's did). Cause: the schematic without wire loads gave only
  0.2945 V there with the 16.85 um capacitor, since the tails follow the band and not the tank's
  loss (tank_swing); the extraction's parasitics take a further share off. Fix: waits for the
  amplitude code A[3:0].
- **A stopped layout script passed `make drawing`.** Symptom: while the four varactor slices were
  drawn, `make drawing` printed none of its rq_qvco: lines (size, kit cells, DRC count) and
  exited 0. Cause: Magic reports a Tcl error in the sourced script to its log and still exits 0,
  and the make checked only Magic's exit status; the error was a foreach over two lists of
  different lengths (the reservoirs' bridges), which left an operand empty. Fix: the make fails
  unless the log holds the DRC count; the bridges loop over the rows and the units in turn.
- **IP heavier than its twins on the new bias net.** Symptom: the first four-slice extraction gave
  IP 1.21 fF to VBV3 against 0.81 to 0.85 on IN, QP and QN, and IP 0.4 fF over QP in all;
  qvco_alone's quadrature error rose to 0.058, 0.029 and 0.072 deg at tt, ss and ff (0.034, 0.018
  and 0.033 with three slices). Cause, from moving it: the lowest of the lanes' jogs onto their
  column lines, VBV3's, passed 0.25 um from the VSS shield over IP's bus, the topmost of the four
  (VBV2's jog there had given IP 0.27 fF extra in the three-slice drawing); 2 um higher IP had
  0.99 fF to VBV3. Fix: the jogs 2.8 um higher: IP 0.95 fF to VBV3 against 0.80, 0.2 fF over QP in
  all, and 0.015, 0.009 and 0.004 deg; where the rest of IP's excess comes from was not traced.
- **The code's largest group on two drain nodes.** Symptom: the first extraction of the tail code
  found 8 more nFETs than the schematic and each source node with 10 devices against 9. Cause: the
  48-unit group is drawn as two rows of 24, each with half of its drain switch, and nothing joined
  the two rows' drain bars, so each row was a group of its own. Fix: a metal3 strap joins the
  two drain bars (layout/rq_qvco.tcl, half).
- **Four code drivers' sources afloat.** Symptom: LVS found VSS short of 4 nFET sources, each on
  a net of its own under the tails. Cause: each bit's VSS rail was drawn from the bit's left end
  towards its half's VSS line, which lies on the other side for bits 0 and 2, so the rail
  missed their nFETs. Fix: the rail spans the bit and its VSS line, whichever side that is on.
- **The filter's inner nodes unnamed.** Symptom: `parasitics.py --wire-loads` stopped with "no
  capacitance extracted on NTF1, NTF2". Cause: LVS reduces the three series resistors to one, so
  the extraction keeps Magic's generated names for the two joins. Fix: the joins carry the labels
  NTF1 and NTF2 (layout/rq_qvco.tcl, tailfilter).
- **Drain switches narrower than drawn.** Symptom: reading the script after a clean DRC, the
  3- and 4-finger drain switches sat 0.24 and 0.48 um closer to their groups than planned. Cause:
  the width was taken as 0.24 um a finger, but the kit cell grows by 0.48 um a finger (probed:
  1.75, 2.27, 2.75 and 3.23 um for 1 to 4 fingers). Fix: 0.48 nf + 1.31 um.

## Benches at the calibrated amplitude code

- **Trials cost more than the measurement.** Symptom: qvco_quad's four search trials took 0.78 CPU
  minutes against the measurement's 0.37 (hand run at tt, schematic), +210 %. Cause: each trial
  was its own ngspice run, and loading the models and cells costs about 6 s a run, as much as
  8 ns of simulation. Fix: one ngspice session in pipe mode for the trials and the
  measurement (benches/measure/qvco_bench.py, Session): the code is set by alter, and each trial
  costs 0.04 CPU minutes.
- **Measurement probes cut off in the session.** Symptom: qvco_quad's wrdata wrote 20 columns for
  16 vectors. Cause: the deck's control block was sent to ngspice line by line, and its
  continuation lines (+ ...) went as commands of their own. Fix: deck_control joins continuation
  lines before sending.
- **A run's own deck read as a divider run.** Symptom: div read div_threshold.sp as a frequency
  point ("no frequency in the file name"). Cause: the sweep's deck carried the div_ prefix that its
  waveform files carry. Fix: the deck is named sweep.sp.


## Amplitude detector (rq_amp)

- **Threshold 0.40 V with the provisional reference.** Symptom: the first threshold run at tt
  read 0.397 V of swing against 0.55 V. Cause: VAMP at 0.696 of DH sat only 0.24 V above the
  followers' gate bias VB_BUF, and the followers see about 0.8 of the tank's swing through the
  coupling. Fix: VAMP at 0.758 of DH (XRAT 55.6, XRAB 174.4 squares, 230 as before), 0.541 V at tt.
- **AMPHI already high at the start of the threshold deck.** Symptom: threshold_v raised on its
  first run. Cause: EN is high from the operating point, so the NOR latch's state there is either
  one; on the chip EN low clears it. Fix: the reading starts after the first four CK edges, once the
  comparator has decided at a swing well below the threshold.
- **The first threshold run took 72 s of CPU in 39 s.** Cause: a hand deck without
  `set num_threads=1` ran ngspice on several threads, and a 1.2 us ramp at 16 steps a cycle is
  61 000 steps. Fix: every deck sets one thread; a 0.45 us coarse ramp at 12 steps a cycle, then a
  0.2 us fine ramp around its reading.
- **The threshold moved in 10 mV steps.** Symptom: a 9 mV change of VAMP moved the reading at tt
  from 0.5626 to 0.5526 V, and the eight samples read on the same 10 mV grid. Cause: the ramp rose
  10 mV between decisions and the amplitude was read at the deciding edge. Fix: the reading is
  halfway between the last decision below and the first above, and the fine ramp rises 2 mV a
  decision.
- **DET never settled in the step bench.** Symptom: amp.py raised "DET had not settled" 140 ns
  after the step up. Cause: each CK edge kicks DET by 2.5 to 3.3 mV through the input pair's gate
  capacitance (REF alike), more than the 2 mV band. Fix: the bench reads DET less REF 0.3 ns before
  each CK rise, where the comparator reads it.
- **83 nA with EN low.** Symptom: amp_off_ua read 0.083 uA in the first hand run. Cause: the swing
  was present from the operating point, and with the bleeds off the followers kept charging the
  held nodes towards the new peak. Fix: the off-state run holds the tanks still (2.9 nA, leakage).
- **threshold_v failed on a relative folder.** Symptom: "ngspice failed on amp (exit 1)" from a
  call with folder build/hand/amp_time. Cause: ngspice runs in the folder and was handed the deck's
  path relative to the caller's. Fix: the folder is resolved first.

## Amplitude code in the tail

- **Start-up gain short of 1.45 at ss.** Symptom: qvco_tune's startup_gain reads 1.23 at ss in
  band 000 at the start code 1000 (extraction). Cause: the start code must also keep ff's drains
  inside 1.95 V, and the growth rate follows about the square root of the tail current. Three
  start arrangements were tried by hand (schematic): band 100 at 92 units a side (gain about 1.20
  at ss, ff 1.93 V between drain and source), band 000 at 76 units (1.28, ff 1.95 V), band 000 at
  72 units (kept; 1.23 on the extraction, ff 1.91 V). Fix: none yet; it stands in signoff/pending.
- **Tail groups switched in their gates would empty the filter.** Symptom, by hand estimate: the
  code's 48-unit step a side moves about 0.9 pC onto NTF's 10 pF and gates, 36 mV, recovering over
  the filter's 5 us. Cause: a gate switched from VSS to NTF takes its whole channel charge from
  NTF. Fix: each group switched in its drain, its gates always on NTF, and the filter shorted while
  HOLD is high.
- **The tuning bench could not know its code.** Symptom: a deck bench's .control cannot ask rq_amp
  for its threshold, which a run of its own gives. Fix: qvco_tune became a command bench that runs
  rq_amp's threshold, the search's trials and then its deck with the codes written in.
- **No vector vctrl.** Symptom: qvco_tune's first run at the codes stopped at its first wrdata.
  Cause: the terminals listed from the netlist name VCTRL's port by the probe's net, and the deck's
  own VCTRL was no longer saved. Fix: v(vctrl) is saved and written beside the terminals.
- **The kit inverter missing in the command bench.** Symptom: "unknown subckt" for the TSPC
  chain's first inverter. Cause: signoff supplies kit cells to a deck bench only. Fix: the script
  adds the kit cells that the deck uses.
- **The loop bench near 25 minutes.** Symptom: in the whole CI run of edc0035 the loop bench took
  up to 24.3 minutes a corner and the spec check 42 minutes. Cause: the loop's measurements
  searched the amplitude code in all eight bands, 5.8 to 6.8 minutes on the loaded machine, though
  the sequence itself searches band 000 and then the chosen band only. Fix: the loop bench
  searches as the sequence does (0.9 minutes at ss, hand run), and rq_amp's coarse ramp covers
  0.42 to 0.70 V instead of 0.35 to 0.80 V.
- **rq_bias's new port left out of two decks.** Symptom: pfd_dead_zone gave no value in the same
  run ("too few parameters for subcircuit rq_bias"). Cause: benches/pfd.sp and benches/bias.sp
  kept the old instance line. Fix: both decks, and a test that every deck's rq_bias, rq_cp,
  rq_lpf and rq_vmon instance has its cell's port count.

## Lock detector, watchdog and phase window

- **The watchdog read aligned edges as a lost reference.** Symptom: with the divided edges within
  1 ps of the reference for 200 us, ref_lost rose 61 times and locked fell 3 times (design review,
  T2). Cause: a parity toggle sampled once a divided cycle; on the toggle's transition two toggles
  can read as none. Fix: a 4-bit Gray count of reference edges, two flip-flops into the
  divided-clock domain and 16 quiet cycles; aligned_edges_200us and watchdog_aligned_and_offset
  cover it, and both fail on the parity watchdog (10 false losses in 200 us there).
- **An open loop was declared locked.** Symptom: with the pump dead, ss at 102 MHz ran 0.086 % off
  and locked rose at 14.04 us (T3). Cause: the drift count was cleared on every violation, and
  the Gray crossing's +-1, sampled on the rising edge next to the divided edge, used up the
  tolerance. Fix: D since TRACK, sampled on clk_ref's falling edge, and PHOK from rq_pfd held over
  the four windows; dead_pump_near_band runs the same 0.086 % and locked never rises.
- **The harness gave clk_ref no falling edge to sample on.** Symptom: a falling-edge sample would
  have come 1 ns after the rising edge, beside the divided edge. Cause: the harness drew every
  clock as a 1 ns pulse. Fix: clk_ref stays high for half the reference's period, scheduled so that
  no tick is missed.
- **The lock detector missed 8 ns by 2.1 ns at the slow corner** (routed, 5 % derate). Cause: D's
  new value, its difference from the windows' origin and the comparisons fed the origin's
  register in one cycle. Fix: the offset from the origin accumulates a cycle at a time beside D and
  is cleared when the windows start again, so the comparisons read a register.
- **The phase window's first RC tripped at 1.46 ns.** Symptom: pfd bench at tt with 13 um of
  res_high_po, 98 fF of MIM and a nand2_1 driving them. Cause: about half of the trip is the
  NAND's output resistance, the inverter after the RC and the flip-flop's setup, not the RC.
  Fix: nand2_2 and 9.7 um, 1.013 ns at tt; the gates' share spreads the trip to 0.745 ns at ff
  and 1.417 ns at ss, where a chain of kit delay cells would spread about 2.8 to 1.
- **Three detectors made the pfd bench eight times slower.** Symptom: 194 s at tt against 25 s.
  Cause: two more detectors, each with its pump and filter, on their own ramps. Fix: one detector,
  whose DIV source carries the two ramps as two sources in series after the dead zone's pattern
  (about 110 s of CPU a corner); the pattern's figures are read over its own 27 comparisons.
- **The behavioural PFD's reset lasted 1.2 ns.** Symptom: the stand-in's PHOK fell on every
  comparison. Cause: the XSPICE flip-flops' output delays default to 1 ns. Fix: 30 ps rise and fall
  delays, as its other gates.
- **amp_search_chosen_band cannot run on the measured set.** Symptom: it fails on its own check
  that the chosen band's code differs from the start-up band's. Cause: the model bench at tt gives
  bands 000 and 010 the same code, 0110, and 100 MHz picks band 010. Fix: none in the logic; it is
  a listed miss, and amp_search_chosen_band_98mhz makes the same checks in band 011 (code 0111).

## Jitter sources and the model bench's CPU

- **The divider's master latch counted as an edge.** Symptom: the first trace of a divided edge
  through rq_div2 took MN/MP, which cross half a tank cycle before the slave's QN/QP, and gave
  them the slave's noise as a stage of their own. Cause: the walk back took any gate along a
  transistor path from the slave's output, and the path through the track pair's shared source
  turned back up to the other output. Fix: a path must reach a held net (or be one pass device),
  and of the gates in series along it only the one that crossed last moves the node, so a latch's
  data behind its clock drops out (benches/measure/edge_noise.py, tests/test_measure_edge_noise.py).
- **QU and QD taken as a differential pair.** Symptom: the PFD's rising and falling traces all ran
  through one "pair" QD-QU with a 20 ns transition. Cause: the NAND of the reset shares a stack
  node between its two inputs' transistors, which the pair rule read as a shared source. Fix: a
  pair needs both drains on distinct nets of the chain and the same load on both sides.
- **A mirror's diode node gave the divider 233 fs.** Symptom: xd2.bn, the converter mirror's
  input, came out as rq_div2's largest edge with 1.06 mV over 4.6 V/ns, and took the converter's
  devices from BP. Cause: every gate net that crossed was taken as carrying the edge, and every
  device's noise at the node was counted there, upstream stages' too. Fix: a diode node only
  passes the edge on, and each node counts the devices of its own stage (channels on it or on the
  nets between it and a held net); rq_div2 fell to 199 fs.
- **The kick run stopped with "too few edges".** Symptom: at 200 steps a cycle the ISF reading
  failed before the first kick. Cause: the phase step was read over 0.5 ns windows and needed two
  edges of the copies' offset, which a 3.2 GHz cycle of 0.31 ns does not always give. Fix: each
  window is 1.1 cycles and one edge suffices.
- **The first band pick took a band the search never picks.** Symptom: band 1 got its amplitude
  search and a full curve at tt (model bench by hand, first try of the pick). Cause: the
  nearest-f(VMID) cells were widened by 1 %, against the 0.4 % that a 256-cycle count resolves;
  band 1's cell starts 0.8 % above 3.264 GHz. Fix: 0.5 %.


## Oscillator benches' CPU time, rq_amp's decision and the pump's rails

- **A session's threshold read 4 mV high.** Symptom: rq_amp's threshold from the new session
  read 0.5446 V at tt against 0.5406 V from a deck of the same ramp. Cause: the session ran at 6
  steps a tank cycle, which under-resolves the followers' short conduction at each peak; 6 and 12
  steps had read the same on ramps at 1 mV/ns only because their 10 mV decisions hid the shift.
  Fix: 12 steps, as before (9 to 50 steps read the same on the fine ramp, 8 and 6 read 2 and
  4 mV high).
- **Hand runs read mismatch samples 20 to 36 mV away.** Symptom: the session's threshold on
  qvco_quad's tt and ff samples differed from the bench's by -20 to +36 mV, though it agreed
  without mismatch. Cause: the hand runs lacked signoff's .spiceinit (ngbehavior=hsa), which
  signoff finds through SPICE_USERINIT_DIR; without it the kit's mismatch comes out otherwise.
  Fix: hand runs set SPICE_USERINIT_DIR to a copy of it; the session then read within 1.5 mV.
- **The fine ramp missed a threshold next to the coarse reading.** Symptom: at tt sample 3 the
  coarse ramp read 0.5651 V and the threshold was 0.5646 V, and a fine ramp ending at the coarse
  reading never saw AMPHI rise. Cause: the coarse reading lies 0 to 24 mV above the threshold,
  not 4 to 24 mV as the first estimate from the lag alone had it. Fix: the fine ramp ends 5 mV
  above the coarse reading and moves and runs again when it misses.
- **Zero-width kicks stayed on.** Symptom: qvco_modes at tt found code 11 instead of 7 and half
  its starts ended with Q lagging by 117 deg. Cause: the kicks were written as PULSE sources with
  a pulse width of 0, which ngspice replaces by the run's stop time, so 0.25 A flowed into the
  tanks for the whole run. Fix: the kicks stay piecewise-linear and a session moves them with
  alter.
- **The tuning decks' names met the tuning runs' glob.** Symptom: qvco_tune stopped at its
  figures with "tune_a.log: not a tuning run's name". Cause: the two halves' decks were named
  tune_a and tune_b, which tune_* also finds. Fix: tuning_a and tuning_b.
- **Device stress past 1.95 V with VCTRL at the pump's low rail.** Symptom: qvco_tune's
  stress_rails_v reads 1.977 V at tt and 2.075 V at ff (1.820 V at ss), each the top varactor
  slice's gate to channel with VCTRL at the pump's low rail, 11 to 14 mV (every band above
  1.95 V at ff). Cause: the pump keeps half its current to about 50 mV from either supply, so
  during the 64 cycles of VLO that rq_ctrl counts before a band step VCTRL falls to the rail, and
  the slice's gate rides VB_VAR plus the swing (design review, T19). Fix: none here; the figure is
  printed beside stress_v and gates nothing. Keeping VCTRL above the window's bottom needs the
  pump to stop short of the rail or the logic to act before VCTRL gets there.
- **rq_amp decides late at -40 C.** Symptom: the amp bench at both temperature ends reads AMPHI
  2.723 ns after CK at tt and 4.352 ns at ss, both at -40 C, against amp_decision's 2.5 ns; ff
  reads 1.897 ns. DET settles in 4.86 reference cycles at ss and -40 C, so the search step's 7
  cycles are less than twice the settling there. Cause: the PMOS StrongARM regenerates slowly at slow
  PMOS and cold (design review, V2). Fix: none here; rq_amp's redesign is left open.
- **Readings taken before they settle.** Symptom: the pump bench's ripple at ss falls from
  0.170 to 0.102 mV as its 3-cycle window moves from cycle 1 to cycle 4, and the charge a cycle
  still moves -0.70, -0.50, -0.39, -0.32 fC over the ripple run's cycles 4 to 7; qvco_tune's
  frequencies over 6 to 9 ns differ from those over 6 to 10 ns by up to 33 ppm (tt), and those
  over 5 to 8 ns by 87 to 353 ppm, since the varactor gates' bias settles with about 7 ns.
  Cause: both benches read a fixed window after their start that was not checked for settling.
  Fix: none yet; spur_dbc (-78.1 dBc at ss) and the tuning rows keep wide margins, and longer
  runs would undo the CPU cuts above.

## Twin runs

- **The runs' start moved VCTRL by the pump's own nodes.** Symptom: an 80 ns pre-run at tt
  (pump off, extraction, typed-in amplitude codes, hand run) read VCTRL 13.8 mV above its 0.81 V
  preset over the 15 to 40 ns window, still rising at 80 ns. Cause: the operating point that
  presets every closed-loop run was solved with the filter floating, which put VCTRL at 0.04 V,
  so the pump's nodes (the dump follower among them) started where 0.04 V puts them and settled
  into OUT once .ic forced VCTRL to the preset. Fix: that operating point is the starting point
  of a 1 ps transient with the filter's nodes, and the ammeter's, held at the preset by .ic; the
  same window then read 3.6 mV above the preset, and VCTRL fell below it by 60 ns.
- **The on-time run started 25 ps early.** Symptom: the first loop bench run at tt read the
  on-time run's second edge at -9.6 ps against a locked offset of +11.9 ps. Cause: the reference
  buffer's delay is measured from REF's mid-edge, and the reference source's edge was placed that
  delay before REFI's, half an edge (25 ps) early. Fix: the source's edge starts half an edge
  before the measured delay; the next run read +15.1 ps there.
- **The twins at ss begin 0.41 % fast.** Symptom: at ss the preset is 28 ppm off at its own
  VCTRL, but the pre-run's window reads VCTRL 61 mV above it (+4149 ppm there), and the on-time
  run strays up to 314 ps from the locked offset over its 30 cycles (loop bench at ss on cde9e01;
  46 ps at tt, 19 ps at ff). Cause: the varactor slices' channel charge follows the tanks' swing
  and their gates' bias, which the operating point holds at rest, so the start moves about 250 fC
  onto VCTRL's node; at ss the pump's own start adds 183 fC in the first cycle, falling to 17 fC
  by the sixth, whatever the phase error (60 ns of the on-time deck rerun by hand with VC1 and
  the ammeter saved). Tried: VCTRL's own node, and the ammeter's, started below the filter by
  what the last pre-run's window read above the preset, the pre-runs repeated until that read
  lay within 3 mV (a6a6e37). At ss the window then read 10 mV above after three pre-runs and the
  excursion fell to 188 ps, but agree_pct rose from 11.2 to 12.9 %; at tt the pre-runs swung
  from 22.5 mV above to 11.2 mV below, each run's pump charge over ten cycles reached about
  +470 fC against -12 and +105 fC before, the excursion grew to 283 ps and agree_pct to 20.9 %,
  past the row. The pump's nodes start where the held operating point puts them, at the filter's
  voltage, so a node started elsewhere sets off the pump's own start. Fix: reverted; the twins
  start with VCTRL on the filter, and the excursion stays common to both runs, which cancel it
  (at tt the halved step's runs strayed 155 ps and their difference moved by at most 2 ps).
- **A PFD flip-flop started set.** Symptom: on the merge with PHOK in rq_pfd, the loop bench at
  tt (3be030f) read the on-time run's pump charge at +478 fC over ten cycles, +192 fC in its
  second cycle with 14 ps of phase error, VCTRL 50 mV above the preset within 20 ns, a
  306 ps excursion and agree_pct 23.1 %, past the row. Cause: the held operating point left the
  PFD's DN flip-flop set (.ic DN = 1.8 V): the flip-flops are bistable there, and PHOK's extra
  nodes moved the solver to the other state; each run then began with DN on and the pump's
  nodes far from their tracking state. The 183 fC first cycle at ss above, read as the pump's
  own start, is likely the same fault. Fix: the PFD's reset RB is held low while the start is
  solved (benches/measure/loopdeck.py, PFD_RESET); on 7448aa9 the excursion is 40.5 ps at tt
  and 40.5 ps at ss (314 ps before), the window 206 and 351 ppm, agree_pct 6.2 and 5.7 %,
  correction_share 0.948 and 0.784.

## PFD reset with the kit's cells as laid out

- **The PFD fired again after its own reset.** Symptom: with the kit's standard cells taken from
  their layouts (junction areas and wiring capacitance, `make cells`), the pfd_pulses bench on
  the earlier rq_pfd found comparisons without exactly one UP and one DN pulse at 13 of its 18
  points of process, supply and temperature: all 24 of 24 at tt, 1.71 V, 27 C, with UP and DN
  pulsing seven times a comparison, and 3 of 24 at 1.89 V; 23 or 24 of 24 at five of ss's six
  points; 20 and 24 of 24 at ff, -40 C. With the kit's plain SPICE the same bench gave none at
  tt (each run by hand with `signoff sim`). Cause: RESET_B was low only
  for the later flip-flop's reset-to-Q and the NAND (352 ps at tt, 1.71 V), while a dfrtp_1 as
  laid out, its clock high and D at VDD, needs 306 ps at tt and 463 ps at ss, 1.71 V, -40 C to
  clear its master (benches/reset_minimum.py). The slave cleared, and Q rose again while the
  clock was high. The entry "Reset pulse too long at ss" above had cut the pulse to 224 ps at tt
  on the plain cells, for a 350 ps target that no row or plan holds. Tried: four inverters
  between the NAND and RESET_B, which gave one pulse each at every point (RESET_B low 1.52 to 1.84
  times the minimum), but UP and DN then overlapped for as long, 522 ps in the model bench at tt
  on that variant, whose jitter there rose to 0.81 ps with the pump's share at 0.49 ps. Fix: RESET_B from an
  a21oi_2 that falls one gate after both Q are high and rises only once a copy of the request
  delayed by three inverters has gone. RESET_B stays low 1.76 to 2.1 times the minimum over the
  18 points with no pulse error, and UP and DN overlap 278, 416 and 190 ps at tt, ss and ff with
  the inputs aligned (pfd bench).
- **PHOK's ramps no longer reached 0.7 times the trip.** Symptom: the pfd bench stopped at tt and
  ff with the four-inverter reset: the shortest UP of the phase window's ramp read 0.766 ns at
  tt against 0.7 times the 1.044 ns trip. Cause: the ramps began 250 ps off, on top of a longer
  reset. Fix: they begin 50 ps off.
