# rq_qvco layout

`make drawing` runs `layout/make_layout.tcl` (which sources `layout/rq_qvco.tcl`) in batch Magic
(sky130A) and writes `build/layout/rq_qvco.mag`, `rq_qvco.gds`, the kit's generated device cells
beside them, and `build/layout/rq_qvco_nowires.spice`: `spice/rq_qvco.spice` without its
estimated wire loads (`CWn`), which the layout is matched against. It prints the cell's size, the
kit cells placed and Magic's DRC count in full rules on lines starting `rq_qvco:`; Magic's other
output goes to `build/layout/magic.log`, and any DRC error fails the make. `make layout` then
extracts the cell and merges its fingers (below). `signoff run signoff/rq_qvco.toml` judges it;
`layout/plot_layout.py build/layout/rq_qvco.gds doc/plots/rq_qvco_layout.png` draws the plot
(committed from the drawing below).

Extract before switching Magic's DRC style: after `drc style drc(full)` in the same session Magic
extracts the snaked poly resistors without their device, and netgen finds no resistor.

## What is drawn

All 258 devices of `.subckt rq_qvco`, each from the kit's generator (`sky130::*` through
`magic::gencell_makecell`) with its own guard ring, placed at explicit coordinates; a device with
`m` > 1 is drawn as fingers or as `m` equal capacitor units. The coils (`rq_coil`) stay outside.

- Floorplan by RF path. Each tank half is one column, drawn by one procedure (`half`) in a frame
  whose x runs away from its core's axis, and placed four times mirrored: IP and IN about core I's
  axis, QP and QN about core Q's, the Q core the mirror image of the I core about x = 0. From the
  top edge down: bank units (with their resistors under them) beside the axis, the fixed capacitor
  and the four varactor coupling capacitors over their varactors and resistors outside them (slice
  1 biased from VBV3, 2 from VBV2, 3 and the low-threshold 4 from VB_VAR, each resistor's bias end
  on its net's metal2 lane beside the bank units); the tank buses; the cross and quadrature
  coupling capacitors beside the core device, whose gate resistor sits under them; the source
  capacitor over its MOS part and its resistor; the source-bank units over their resistors; the
  tails.
- Tails (w=4 l=1 units on NTF), six rows of a half under the source-bank units, 9 um apart; in
  each row a group with its drain switch (w=2 l=0.15) just right of it, the switch's source bar
  level with the group's drain bar, and where it fits a second group and switch after them:
  the 24 fixed units with B0's 4; A3's 48 in two rows of 24 (their drain bars joined on metal3,
  one node) with half of its 8-finger switch each; A2's 24; B2's 16 with A0's 6; A1's 12 with
  B1's 8. The fixed units' drains and every switch's drain reach the source strap (metal4, down
  the column over the tails) on metal4; sources tie to the rings and join the column's VSS line on
  metal2. The first gate of a row runs straight to NTF's line; each later gate rises to a lane of
  its own above the row (0.8 um apart, rising left to right), so no gate strap crosses another.
- Shared switches on each core's axis: the bank switches (one 17-finger cell beside each bank
  unit) and the source-bank switches, their drains on the P units and sources on the N units
  through equal metal3 straps.
- Bias resistors at their RF nodes: RAIk under its bank units, RVIPk beside its varactor's gate,
  RGIP under the coupling capacitors at the gate, RMIP under the source capacitor at its contact,
  KAIk under its source-bank units. Only quiet bias nets travel: the switch gates, bank biases and
  drain switches' gates (BD0..BD2, AD0..AD3) on metal3 lines on each core's axis, NTF on a line of
  each half beside them from the tails down; VCTRL, VB_VAR, VBV2, VBV3, VGB, VPT2 and a VSS
  shield on metal3 lines at each column's outer edge. Every line has its mirror twin in the other
  core, so I and Q see the same bias wiring; the lines end on metal4 tracks under the cores.
- Tank wiring. Each tank node leaves its port at the top edge on a 3 um metal5 spine over its own
  column's capacitors down to its core device's drain (24 mA rms at the port). The four couplings
  into other columns run on four metal4 buses of 1.6 um (their share of the current is the
  coupling capacitors'), each across the same span, between VSS shields 1.45 um away; every tap
  onto a bus and every spine crosses the whole bus channel, so each tank node sees the same
  length, the same neighbours and the same crossings.
- The amplitude code's drivers (XAP, XAQ, XAN, XAR for each bit) between the tails and the tracks,
  one bit under each tank half's tails between its column lines, pins dropped on metal3 to tracks
  above every track that the logic row reaches from below; sources on a VDD rail (metal2, across
  the cell to the n-well ring) over them and a VSS rail to the half's VSS line under them.
- Bias logic, ladders and reservoirs under the cores: one row of single-finger devices (bank
  drivers, EN's inverter, XGBP and XGBN that switch the core gate bias, the filter's bypass XTBY
  on HOLD) whose pins rise on metal3 to the tracks, and the four ladders (the varactors' of three resistors,
  VB_VAR to VBV2 to VBV3 to VSS) under the reservoirs of VB_VAR (4 units of 50 um), VBV2 and
  VBV3 (3 each) in three rows, the last row holding the gate, mid-rail and PTAT filter
  capacitors between two of them.
- The tail reference filter where NB_TAIL enters at the cell's left edge: the two 50 um units of
  XCTF in a fourth row at the bottom left, their top plates rising on metal5 to NTF's track, and
  the three 205-square resistors XRTF1..3 under them in series; NB_TAIL's and NTF's leads run up
  the left edge on metal2 to their tracks. The joins carry the labels NTF1 and NTF2 (a series
  chain keeps no names of its own in the extraction).
- Substrate: a p+ ring on VSS 4 um outside everything and an n-well ring on VDD outside it.
  Every port is labelled on metal in the subcircuit's order (19 ports, A0..A3 and HOLD among
  them): IP, IN, QP, QN on metal5 at the top edge, the others on their metal4 tracks at the
  cell's left edge (VSS at the right).

## Merged extraction

`make layout` ends with the extraction: `signoff extract` writes Magic's flat netlist,
`build/extracted/rq_qvco.spice`, through a copy of `signoff/rq_qvco.toml` without its `extracted`
key; `layout/merge_fingers.py` writes `build/extracted/rq_qvco_merged.spice`, which `extracted`
names (MOS fingers with the same model, w, l, gate, bulk and {drain, source} become one device
with `mult=N m=N`, ad/as/pd/ps summed; MIM units likewise; resistors and every C line copied);
`layout/parasitics.py` prints the capacitance table below and the device counts (258 merged,
1572 as Magic extracts them).

Magic counts metal4-to-metal3 capacitance straight through each MIM's capm (84 aF/um2, about
4.7 % of each MIM), which the kit's MIM model already holds. It is kept as extracted: most of
each tank node's coupling to its bank plates, varactor gates and coupling gates below is this.

## Results (drawing of commit 9eed179: the tail code, tail filter and enable)

| check | result |
|---|---|
| Magic DRC, `drc(full)` (`make drawing`) | 0 errors |
| signoff drc (KLayout deck and Magic; `signoff run signoff/rq_qvco.toml --only drc,lvs,pex -j 2`) | pass |
| signoff lvs (258 devices, 124 nets, 19 ports) | pass |
| signoff pex | pass |
| fault qvco_missing_contact (XCCIP's top-plate via4 left out; `signoff run signoff/rq_qvco.toml --only faults -j 2`) | DRC-clean, LVS fails (port IN lacks 1 top plate): caught |
| size | 260.8 x 562.8 um (146,780 um2; 120,850 before the tail code and filter, 295,240 for the first drawing) |

The cell grew 99.4 um in height: 26 um for the six tail rows (three before), 8 um for the code
drivers' row, 13 um for eleven tracks more (40), 52.4 um for the filter capacitor's row; the right
110 um of that row is empty.

Extracted capacitance of each net to all others (`make layout`, Magic, capacitance only), fF:

| node | I | Q | Q - I | node | I | Q | Q - I | N - P, I | N - P, Q |
|---|---|---|---|---|---|---|---|---|---|
| IP | 272.0 | 271.8 | -0.2 | IN | 271.8 | 271.9 | +0.2 | -0.2 | +0.2 |
| GIP | 67.3 | 67.3 | 0.0 | GIN | 67.4 | 67.4 | 0.0 | +0.1 | +0.1 |
| SIP | 267.5 | 267.5 | 0.0 | SIN | 267.5 | 267.5 | 0.0 | 0.0 | 0.0 |
| MIP | 188.4 | 188.4 | 0.0 | MIN | 188.5 | 188.5 | 0.0 | +0.2 | +0.2 |
| BAI0 / 1 / 2 | 32.9 / 62.5 / 121.0 | the same | 0.0 | BBI0 / 1 / 2 | 32.9 / 62.5 / 120.9 | the same | 0.0 | 0.0 to -0.1 | 0.0 to -0.1 |
| KAI0 / 1 / 2 | 16.8 / 33.7 / 59.5 | the same | 0.0 | KBI0 / 1 / 2 | 17.5 / 34.4 / 60.3 | the same | 0.0 | +0.6 to +0.9 | +0.6 to +0.9 |
| VIP1 / 2 / 3 / 4 | 38.3 / 38.5 / 38.5 / 38.4 | the same | 0.0 | VIN1 / 2 / 3 / 4 | the same | the same | 0.0 | 0.0 | 0.0 |
| TIPB0 / B1 / B2 | 4.4 / 8.7 / 15.2 | the same | 0.0 | TINB0 / B1 / B2 | the same | the same | 0.0 | 0.0 | 0.0 |
| TIPA0 / A1 / A2 / A3 | 6.1 / 11.7 / 22.4 / 46.1 | the same | 0.0 | TINA0 / A1 / A2 / A3 | the same | the same | 0.0 | 0.0 | 0.0 |

SIP fell from 318.6 to 267.5 fF: 142 units of l = 1 have fewer stripes on the source node than 110
of l = 0.5, and the switched groups' drains now sit behind their switches. SIP's partners: MIP
126.2, VSS 35.6, KAI2 31.1, IP 22.0, KAI1 15.7, NTF 9.8. TIPA3: VSS 24.8, NTF 14.8 (the units'
gate bars beside their drain stripes), SIP 4.2, AD3 2.2.

The quiet nets of the new parts, whole capacitance and largest partners, fF:

| net | total | largest partners |
|---|---|---|
| NTF | 1286.0 | VSS 919.6 (420 of it the filter capacitor's capm, the rest the 568 units' gate wiring and NTF's lines), BD0 32.9, VB_VAR 30.6, VBV2 28.2, AD3 17.2, VBV3 16.7, each TxxA3 14.8, each Sxx 9.8 |
| NTF1, NTF2 | 2.5 each | VSS 2.4 |
| AD0 / AD1 / AD2 / AD3 | 85.5 / 79.2 / 85.2 / 108.2 | the next AD line 24.0 (tracks and axis lines side by side), VSS 12.7 to 37.4, NTF 1.8 to 17.2, each T node of its group 1.1 to 2.2 |
| AN0 .. AN3 | 15.5 to 16.2 | VSS 6.7 to 7.5 |
| A0 / A1 / A2 / A3 | 12.7 / 24.9 / 37.8 / 39.4 | the next A track up to 14.3, VSS 4.7 to 9.7 |
| HOLD | 20.1 | NB_TAIL 9.3, EN 3.8 |
| VGT | 26.5 | VSS 13.2, VGB 5.5 |
| NB_TAIL | 45.5 | VSS 16.4, NTF 10.8, HOLD 9.3 |

NTF's couplings to the RF nets are the same on all four sides (to 0.01 fF), so they add no I/Q
difference.

What these totals hold (core I's P half, its largest partners, on the drawing of 9cddc1e with
5 um varactor fingers and a 13.7 um fixed capacitor, within 1 fF of these): IP: VSS 70.1 (16 of it the fixed
capacitor through its capm), BAI2 35.2, GIN 22.9, SIP 22.0 (the core device's own drain and source
stripes), BAI1 17.7, each varactor gate 15.2 to 15.3, GQP 14.1, IN, QP and QN 3.6 to 3.7 each;
every bias net under 1 (VBV3 0.95 on IP against 0.80 on the other three tank nodes, 1.21 when the
lanes jogged onto their column lines 2.8 um lower, nearer the topmost bus). BAI2: BBI2 55.2 (the
switch cells' interleaved source and drain stripes), IP 35.2, VSS 18.4, BD2 8.5. GIP: IN 22.9 and
QN 14.1 (capm), VSS 17.0 (the plates' metal3), SIP 5.4 and IP 4.9 (the core device). SIP: MIP
126.2 (capm), VSS 85.9 (the tails' stripes). VIP1: IP 15.2 (13.3 of it the 12.6 um capm), VCTRL
11.1, VSS 10.2 (the varactor's stripes and ring), the next slice's gate and its bias 0.5 and 0.3:
the wiring between the devices adds a few fF to each.

qvco_alone on this drawing (30 ns from its preset at the amplitude code that the bench's own
search finds in band 000, figures over the last 4 ns, merged extraction; the whole CI run of
c4de874), and on the drawing before the tail code in brackets (the whole run of deb8cb7, whose
tails followed the band):

| corner | f_high_ghz | swing_end_v | quad_err_deg |
|---|---|---|---|
| tt | 3.5664 (3.5554) | 0.5523 (0.4641) | 0.020 (0.011) |
| ss | 3.4261 (3.4112) | 0.5478 (0.2390) | 0.030 (0.007) |
| ff | 3.7214 (3.7030) | 0.5493 (0.6711) | 0.029 (0.005) |

The schematic's wire loads follow this extraction (`layout/parasitics.py --wire-loads`; every
coupling of 5 fF or more between two RF nets kept between them, every other one to VSS), so the
schematic predicts the drawing: the same bench on spice/rq_qvco.spice with those loads (a copy of
the configuration whose schematic is that file, `--schematic`, on bc9d737, with 5 um varactor
fingers and a 13.7 um fixed capacitor) gives 3.5096, 3.3575
and 3.6656 GHz and 0.4486, 0.2270 and 0.6550 V at tt, ss and ff, 1.0 to 1.6 % and 2 to 5 % under
the extraction. With each net's whole capacitance to VSS instead it gave 3.2391 GHz at ss on the
three-slice drawing, 5.5 % under, since a coupling between two moving nets then counts on both.

The fixed tank capacitors were 18.7 um squares (0.70 pF a node); with them the redrawn core
reached 3.2175 GHz at ss, under drawn_tune_high's 3.264. At 16.85 um (0.57 pF) it reached
3.3326 GHz at ss, and qvco_tune on the extraction still found each corner's target near the top
of its bands. At 15.1 um (0.46 pF) the bands on the extraction sit where the schematic with its
first wire estimates had them: qvco_tune gives 2.803 to 3.574 GHz at tt, 2.663 to 3.427 at ss and
2.936 to 3.719 at ff (signoff sim on 1d72fb6), against 2.777 to 3.553, 2.630 to 3.383 and 2.920
to 3.729 before. With the four slices the fixed capacitor is 13.3 um (0.35 pF).

## Not yet done

- The filter row's right 110 um is empty: the gate, mid-rail and PTAT capacitors could move there
  and the third reservoir row close up.

## Swing before the tail code

Before the tail code, drawn_swing was missed at ss: 0.239 V against 0.35 V (0.2443 V with three
slices), since the tails followed the band and not the tank's loss; the code fixed it (above).
What the extraction takes off, from hand runs of qvco_alone at ss on copies of the merged
  netlist with one group of nets' C lines removed (`extracted` pointed at each copy; not kept;
  the drawing of 32d44e5 with the 16.85 um capacitor):

  | C lines removed | f_high_ghz | swing_end_v |
  |---|---|---|
  | none | 3.3326 | 0.1983 |
  | tank nodes | 3.4499 | 0.2504 |
  | bank plates BAI/BBI | 3.4425 | 0.2490 |
  | core gates | 3.3587 | 0.2295 |
  | varactor gates | 3.3642 | 0.2133 |
  | sources | 3.3622 | 0.1855 |
  | source-bank plates | 3.3389 | 0.1925 |
  | MOS capacitor gates | 3.3374 | 0.1947 |

  The bank plates cost as much as the tank nodes: their capacitance is the switch cells' own
  interleaved stripes, the units' capm and their bottom plates over the substrate, none of which
  a shorter wire removes.
- The script is 608 lines, not about 400: beside the tank columns it draws the bias logic, the
  ladders and the reservoirs at explicit coordinates, which the first drawing's router placed.
- Antenna and density rules are not run.
