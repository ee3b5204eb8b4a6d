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
