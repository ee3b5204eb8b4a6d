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
