# rq_qvco layout

`make layout` runs `layout/rq_qvco.tcl` in batch Magic (sky130A) and writes
`build/layout/rq_qvco.mag`, `rq_qvco.gds`, the kit's generated device cells beside them, and
`build/layout/rq_qvco_nowires.spice`: `spice/rq_qvco.spice` without its ideal wire loads
(`CWn`), which the layout is matched against. `signoff run signoff/rq_qvco.toml --only drc,lvs`
judges it; `layout/plot_layout.py` draws `doc/plots/rq_qvco_layout.png`. By hand, from the
project's root after `make layout`:

    # in magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    cd build/layout; load rq_qvco; select top cell
    extract all; ext2spice lvs; ext2spice -o rq_qvco.ext.spice
    drc style drc(full); drc check; drc catchup; drc list count total
    # then, in build/layout
    netgen -batch lvs "rq_qvco.ext.spice rq_qvco" "rq_qvco_nowires.spice rq_qvco" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl rq_qvco.lvs.out

Extract before switching the DRC style: after `drc style drc(full)` in the same session Magic
extracts the snaked poly resistors without their device, and netgen finds no resistor.

## What is drawn

All 186 devices of `.subckt rq_qvco`, each from the kit's generator (`sky130::*` through
`magic::gencell_makecell`), with its own guard ring; the coils (`rq_coil`) stay outside, and
IP, IN, QP, QN are ports. A device with `m` > 1 is drawn as fingers (MOS) or as `m` equal
capacitor units named `a`, `b`, ... Every port of the subcircuit is a labelled port on metal4
or metal5 in the top cell, in the subcircuit's order.

Rows, bottom to top: pFET logic (VDD rail), nFET logic, bias and bank resistors, tails, core
row (cross-coupled pairs, MOS source capacitors, varactor slices, bank switches), then four MIM
rows: coupling, fixed tank and source capacitors; bank units and varactor coupling capacitors;
source-capacitor bank units with the bias filter capacitors; the VB_VAR and VBV2 reservoirs.

- Symmetry: every row is mirrored about x = 0, the I core left and the Q core right; within a
  core the P and N halves mirror about the core's centre, which is the same x in every row.
  A mirrored twin (IN, QP, the Q core's switches and the right-hand twin in the shared rows)
  is drawn mirrored: its kit cell flipped, its straps, gate strap and risers the mirror image
  of its twin's.
- Coupling capacitors: all eight on the axis, crossed in a common centroid. From the axis
  outward on the I side CCIP, CQQN (IN on top), CQQP, CCIN (IP on top), so each P/N pair
  shares one centroid and no tank node crosses the axis (only gate nets do); the Q side is the
  mirror image with the Q tanks on top (its quadrature pair with P and N exchanged, as the
  coupling's sign is), so all eight share the centroid x = 0.
- Tails: per core the 50-unit fixed tails nearest the core's centre, band segments outward, P
  and N mirrored. Banks: every P unit has its N twin mirrored about the core's centre; the
  switches sit across the centre, between the halves.
- Wiring: terminals are strapped on metal2 inside each device and rise on metal3 to metal4
  tracks in the channel above their row; one metal5 trunk joins a net's tracks. A net and its
  I/Q twin share a track height and have mirror-image trunks. Tank nodes: 8 um metal5 trunks,
  6 um metal4 tracks, 3 um risers from the tank capacitors and three 1.5 um risers per core
  drain (about 24 mA rms at the port).
- Substrate: each device's own ring ties on a metal1 rail under its row; a p+ ring on VSS
  surrounds the cell, and an n-well ring on VDD surrounds that.

## Results (commit of this file)

| check | result |
|---|---|
| Magic DRC, `drc(full)` | 0 errors |
| signoff drc (KLayout deck and Magic) | pass |
| Magic `extract all`, `ext2spice lvs`, netgen with sky130A_setup.tcl | circuits match uniquely, 186 devices, 80 nets, 14 ports |
| size | 615.6 x 479.6 um (295,240 um2) |
| signoff faults: qvco_missing_contact (XCCIP's top-plate via3 left out) | DRC-clean, LVS fails: caught |

Tank and gate nodes from Magic's extraction (c only, no resistance), to VSS: IP 80.4 fF,
QP 80.1 fF, IN 75.0 fF, QN 76.5 fF; GIP 42.2 fF, GQP 42.7 fF, GIN 37.7 fF, GQN 32.9 fF; IP to IN
9.5 fF, QP to QN 9.5 fF. Each tank node also couples 33 to 39 fF to its core's source node and
about 25 to 50 fF to each bank and varactor node; of the latter, 8.4 fF per 9.4 um bank unit
is what Magic extracts between the two plates of the kit's capacitor cell alone. The gate nets differ between the cores by up
to 4.8 fF because the quadrature coupling's sign keeps their wiring from being a mirror image.

## Not yet done

- drawn_tune_high (benches/qvco_alone.sp, the extracted core alone at the top of its highest
  band) is missed at tt and ss: 3.1675 and 3.0386 GHz against 3.264 (3.3017 at ff). Each tank
  node carries 440 to 465 fF of parasitic capacitance in all, far above the schematic's 50 fF
  estimate (CW1 to CW4), and P and N differ by up to 5.4 fF to VSS (doc/failures.md, Layout of
  rq_qvco).
- Magic extracts each finger of a multi-finger device as a device of its own (1214 against 186),
  which makes a simulation of the extraction about seven times slower; the loop's rows do not
  simulate it yet. A hand trial, not in the project: the extracted netlist of the run of 042f89f
  with the transistors that share nets and size merged into one device with m (1067 into 109;
  fingers with source and drain swapped were left apart) ran qvco_alone's deck at tt in 8 s
  against 53 s, at 3.1681 against 3.1675 GHz. signoff's `extracted` key takes such a netlist if
  it matches the schematic and keeps at least half of Magic's capacitance.
- Antenna and density rules are not run.

## Merged extraction

`make layout` ends with the extraction. `signoff extract` writes Magic's flat netlist,
`build/extracted/rq_qvco.spice`, through a copy of `signoff/rq_qvco.toml` without its `extracted`
key (with the key, signoff hands back the merged netlist, or fails while it is not yet made).
`layout/merge_fingers.py` writes `build/extracted/rq_qvco_merged.spice`, which `extracted` names, and
`layout/parasitics.py` prints the total extracted capacitance of each tank node and internal RF
net of both cores, with the Q-I and N-P differences, and the device counts. A Magic DRC error, a
failed extraction or a failed merge fails the make.

MOS fingers with the same model, w, l, gate, bulk and pair {drain, source} become one device with
`mult=N m=N`. A group keeps the orientation that most of its fingers have (on a tie, the drain is
the net whose name sorts first); a finger drawn the other way round has its ad/as and pd/ps
exchanged first. MIM units of one size with the same top and bottom nets merge the same way.
Resistors and every C line are copied as they are; a line the script cannot read fails it.

The kit's MOS devices take ad, as, pd and ps per finger, and ngspice multiplies the device by m,
so the merged device carries each sum divided by N. Drain capacitance of an off nfet_01v8,
w = 5 um, l = 0.5 um, drain at 0.9 V, AC at 1 MHz, tt (a hand ngspice run, not kept):

| ad (um2) | pd (um) | m | mult | C (fF) |
|---|---|---|---|---|
| 0 | 0 | 1 | 1 | 1.93 |
| 0 | 0 | 2 | 1 | 3.86 |
| 10 | 0 | 1 | 1 | 11.40 |
| 10 | 0 | 2 | 1 | 22.80 |
| 10 | 0 | 1 | 2 | 11.40 |
| 0 | 2.5 | 1 | 1 | 1.93 |
| 0 | 15 | 1 | 1 | 2.30 |
| 0 | 30 | 1 | 1 | 2.85 |

The model counts a junction's perimeter less w and never below zero, so the sums hold exactly
except where Magic gives a finger that shares its diffusion a perimeter under w: on this drawing
one varactor slice's group (vin1, on VCTRL) loses 65 of 1,899 um of source sidewall, about 2.4 fF
at 0.9 V, and one MOS source capacitor's group (mqn) 90 um on a junction from VSS to VSS.

Extraction at commit be03f2a; `signoff sim signoff/rq_qvco.toml qvco_alone --corner tt`, and the
same run with the `extracted` key taken out of a copy of the configuration. CPU time is ngspice's
alone, one thread, re-run on signoff's `run.sp` in its folder.

| | Magic's extraction | merged |
|---|---|---|
| devices (MOS, MIM, resistors) | 1214 (1067, 95, 52) | 186 (77, 57, 52), as the schematic |
| capacitors | 1372, 10,981 fF | the same lines |
| qvco_alone f_high_ghz, tt | 3.167515 | 3.167518 |
| qvco_alone f_q_ghz, tt | 3.166727 | 3.166728 |
| ngspice CPU time | 49.2 s | 7.7 s |

`signoff run signoff/rq_qvco.toml -j 2` on the merged netlist: lock, DRC, LVS (186 devices and 14
ports match) and pex (10,981 fF) pass; drawn_tune_high gives 3.1675, 3.0386 and 3.3017 GHz at
tt, ss and ff, as the unmerged extraction did. The fault qvco_missing_contact is not caught:
its build, `make layout`, now stops at the extraction, which refuses the mismatch, and signoff
counts a failed build as no catch. Given as `command = "make layout"` with
`says = "the layout does not match the schematic"` in place of `build` and `fails`, it was caught
(a copy of the configuration, `--only faults`).
