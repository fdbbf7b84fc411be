# Core layout

The drawn core, `lna_core`, is made by `layout/lna_core.py` from the schematic in `ip/lna_core.sp`. The script reads the subcircuit's ports and devices, takes every device from the kit's PCells (through `$PYTHON_EXE` with KLayout, one PCell a run, kept in `build/layout/pcells`), and places and wires them itself with gdstk. Nothing about the devices is written into the script, so a change of finger count, size, net or device list in the schematic reaches the layout at the next `make layout`. The GDS goes to `build/gds/lna_core.gds` and is never committed.

![lna_core as drawn, ports on the right](layout.png)

The picture is made by `make picture` from the same GDS.

## Floorplan

The core is a stack of horizontal bands, each right-aligned to one wiring channel on the right edge. From the bottom up:

| Band | Contents |
|---|---|
| NMOS RF row | Mn2 and Mn3 in one common-centroid block, then Mn1, a dummy at each end and between the groups |
| PMOS RF row | Mp2 in its own block, then Mp1, dummies as in the NMOS row, in one n-well on the PMOS body net |
| Resistor row | Every rppd and rsil, with RF at the channel end, beside the Y spine |
| Switch rows | MOS that are not RF and not on the supply rails, such as the bypass switches, the clamps and Mn1's bias leg |
| Capacitor bands | The coupling capacitors, those on Y, Z and W nearest the rows and the channel, then the decoupling capacitors |
| Supply row | The header, whose source and drain are both on supply nets |

The RF fingers sit nearest the channel because their nets cost the most capacitance. The width of the capacitor and switch bands is chosen when the core is drawn: the script draws the core at every band width from the widest RF row upwards in 5 um steps and keeps the outline whose longer side is shortest.

The common-centroid order is mirrored about the row's centre, with the groups spread evenly in each half. When two groups both have an odd finger count an exact centroid is impossible. The script prints each group's offset in fingers as it draws. For the present core `make layout` prints +0.00 fingers for Mn2 and Mn3 (19 and 6 in a row of 25) and for Mp2 (17).

## Wiring

Each finger's source and drain strips are taken down in Metal1 to second-metal tracks under its row, and each gate is contacted on poly above the active and taken up to a track over the row. Every other single finger has its drain on the left, so that neighbours face each other drain to drain and source to source, which took 14 fF off W on the first drawn core. The body of each row is a tap strip under the lowest track. Every track runs right to its net's third-metal spine in the channel, one spine a net, and each port is labelled on its spine's top end (`Metal3` pin). Signal tracks are 0.3 um wide and 0.6 um apart, signal spines 0.4 um wide and 1 um apart, and supply tracks and spines 0.8 um and 2 um wide. The tracks of W, Y and Z lie nearest their row and their spines nearest the bands, in that order, because of the orders and spacings tried on the first drawn core this one gave the most gain from X to Z at 5.2 GHz (4.06 dB at tt before, 4.45 dB after, extracted, `signoff sim signoff/lna_core.toml core_gain --corner tt`, code 8). Nets that the script does not know by name follow them.

A MIM capacitor's first pin is its top plate, which leaves on TopMetal1, and its second pin is its bottom plate, which leaves on Metal5. The schematic's pin order therefore decides which net carries the bottom plate's larger capacitance to the substrate. A bare 70 um by 70 um `cap_cmim` extracts with 44 fF from its bottom plate to the substrate and 10 fF from its top plate.

The schematic's estimated wire loads (`cparasitic`) are not drawn. The drawn wires replace them, and LVS refuses a schematic that still holds them, so `ip/lna_core.sp` holds none.

## Results

The figures below come from the whole run `make signoff` on commit c518ac0, before the W-side switch of Mp2's divider was narrowed to 8 um again, whose first part, `signoff run signoff/lna_core.toml` (signoff 1.6c), checks and extracts the core that `make layout` has just drawn. The gain is from that run's core_gain bench, with the input network, DAC, bias block and output stage as schematics around the extracted core, at trim code 8.

| Figure | Value |
|---|---|
| Outline | 250.5 um by 287.9 um (72,114 um2), 37.9 um taller than the plan's 250 um by 250 um |
| Devices | 105 in `ip/lna_core.sp`: 89 MOS (51 NMOS, 38 PMOS, of which 71 are RF single fingers), 8 `cap_cmim` and 8 `rppd` |
| Ports | 8 on the `.subckt` line: X, F, Z, NBIAS, VDD, VSS, PWR_N and SETTLE |
| DRC (kit deck, one thread) | no violation, 9.7 s |
| LVS (Magic and Netgen) | 105 devices and 8 ports match, 1.9 s |
| Extraction | 1126 fF of wiring capacitance, no resistors, 1.8 s |
| Layout fault, planted and caught | 5.8 s |
| core_gain at the four corners | 13.7 s |
| Layout script, run alone (`make layout`) | 5 s with the PCells cached, 17 s without |

The outline misses the plan's square because no band width that the script tries gives a longer side under 287.9 um. The bands are drawn 220.6 um wide.

Wiring capacitance of each RF net, summed over every other net, from the whole run's extracted netlist (`build/signoff/lna_core/netlists/lna_core.spice`):

| Net | Wiring capacitance (fF) | Largest part |
|---|---|---|
| X | 79 | 33 to VSS |
| Y | 67 | 25 to VSS, 19 to VDDS |
| Z | 92 | 56 to VSS, mostly Cw's bottom plate |
| W | 75 | 27 to VSS, 13 to VDDS |
| G3 | 49 | 24 to VSS |
| GN1 | 77 | 38 to VSS |
| GN2 | 87 | 48 to VSS |
| GP2 | 64 | 41 to VSS |

GN1, GN2, GP2 and G3 carry the bottom plates of Cg1, Cgn, Cgp and Cy, as Z carries Cw's.

Gain from X to Z at 5.2 GHz (core_gain_xz, extracted core, code 8):

| Corner | Gain (dB) |
|---|---|
| tt | 6.58 |
| ss_hot | 4.75 |
| ss_cold | 4.46 |
| ff_cold | 8.04 |

The plan budgets 11 to 13 dB, so the row stands in `signoff/pending`. The pole at Z near 6 GHz takes the gain at 5.2 GHz below the budget.

The second part of the whole run, `signoff run signoff/lna.toml`, simulates every transistor row with this extracted core. Its figures are in the design trades (Core redesign) and in the design review.

## Checks

`signoff/lna_core.toml` holds the core to the kit's DRC deck, to LVS against `ip/lna_core.sp`, and to the core_gain row on the extracted netlist at the four corners. `signoff/lna.toml` gives `lna_core` its layout, so every transistor row of the whole amplifier is simulated with the extracted core.

The layout fault (`tests/faults/layout_mn2_on_mn3.patch`) draws one Mn2 finger of the common-centroid row with its drain on Mn3's source net. It is applied to a copy of the script, `make layout` redraws the core, and LVS must fail. In the whole run LVS counted 15 NMOS in the layout against 14 in the schematic, found an extra NMOS source or drain on Z and on VSS, and left GN1 and GN2 unmatched.

`tests/test_layout.py` checks the script on its own: length parsing, the common-centroid order, the reading of the schematic, refusal of a garbled, ideal or multi-finger RF schematic, and a drawn test core with a footer, bypass switches and new finger counts (`tests/cases/lna_core_redesign.sp`), which also passes DRC and LVS when run through signoff.

Not checked here: antenna rules and density (signoff runs neither on this cell), wire resistance (the extraction is capacitance only), and the GDS's abutment to the other blocks, which are not drawn.
