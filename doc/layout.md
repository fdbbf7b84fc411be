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
| Switch rows | MOS that are not RF and not on the supply rails, such as bypass switches |
| Capacitor bands | The coupling capacitors, those on Y, Z and W nearest the rows and the channel, then the decoupling capacitors |
| Supply rows | The header and footer, whose source and drain are both on supply nets |

The RF fingers sit nearest the channel because their nets cost the most capacitance. The width of the capacitor and switch bands is chosen when the core is drawn: the script draws the core at every band width from the widest RF row upwards in 5 um steps and keeps the outline whose longer side is shortest.

The common-centroid order is mirrored about the row's centre, with the groups spread evenly in each half. When two groups both have an odd finger count an exact centroid is impossible, and the script prints each group's offset in fingers as it draws (Mn2 -0.02 and Mn3 +0.10 fingers in 28 for the present core).

## Wiring

Each finger's source and drain strips are taken down in Metal1 to second-metal tracks under its row, and each gate is contacted on poly above the active and taken up to a track over the row. Every other single finger has its drain on the left, so that neighbours face each other drain to drain and source to source, which took 14 fF off W. The body of each row is a tap strip under the lowest track. Every track runs right to its net's third-metal spine in the channel, one spine a net, and each port is labelled on its spine's top end (`Metal3` pin). Signal tracks are 0.3 um wide and 0.6 um apart, signal spines 0.4 um wide and 1 um apart, and supply tracks and spines 0.8 um and 2 um wide. The tracks of W, Y and Z lie nearest their row and their spines nearest the bands, in that order, because of the orders and spacings tried this one gave the most gain from X to Z (4.06 dB at tt before, 4.45 dB after). Nets that the script does not know by name follow them.

A MIM capacitor's first pin is its top plate, which leaves on TopMetal1, and its second pin is its bottom plate, which leaves on Metal5. The schematic's pin order therefore decides which net carries the bottom plate's larger capacitance to the substrate. A bare 70 um by 70 um `cap_cmim` extracts with 44 fF from its bottom plate to the substrate and 10 fF from its top plate.

The schematic's estimated wire loads (`cparasitic`) are not drawn. The drawn wires replace them, and LVS refuses a schematic that still holds them, so they must leave `ip/lna_core.sp` once the core is judged as drawn.

## Results

The figures below come from the extracted layout of the present core (`make layout`, then `signoff run signoff/lna_core.toml` and `signoff extract signoff/lna_core.toml`, signoff 1.6c), run on a copy of the schematic without its three wire loads. The gain is from the core_gain bench, with the input network, DAC, bias and output stage as schematics around the extracted core, at trim code 8.

| Figure | Value |
|---|---|
| Outline | 166.3 um by 190.0 um (31,613 um2), inside the plan's 250 um by 250 um |
| DRC (kit deck, one thread) | no violation, 7 to 11 s |
| LVS (Magic and Netgen) | 82 devices and 7 ports match, 1 to 2 s |
| Extraction | 1 to 2 s |
| Layout fault, planted and caught | 8 to 10 s |
| Whole `signoff run signoff/lna_core.toml` | 27 s |
| Layout script | 2 s with the PCells cached, 5 s without |

Wiring capacitance of each RF net, summed over every other net, from the extracted netlist:

| Net | Wiring capacitance (fF) | Largest part |
|---|---|---|
| X | 48 | 24 to VSS |
| Y | 50 | 20 to VSS, 15 to VDDS |
| Z | 78 | 54 to VSS, mostly Cw's bottom plate |
| W | 62 | 25 to VSS, 15 to VDDS |
| G3 | 39 | 22 to VSS |
| GN2 | 50 | 32 to VSS |
| GP2 | 39 | 19 to VSS |

Gain from X to Z at 5.2 GHz (`signoff sim signoff/lna_core.toml core_gain`):

| Corner | Extracted core (dB) | Schematic with wire loads (dB) |
|---|---|---|
| tt | 4.45 | 4.99 |
| ss_hot | 2.70 | 3.19 |
| ss_cold | 2.15 | 2.66 |
| ff_cold | 6.17 | 6.70 |

The plan budgets 11 to 13 dB, so the row stands in `signoff/pending`. The layout costs 0.5 dB against the schematic's estimates, because W and Y carry about 1 fF for each finger's drain strip and stub, where the schematic allowed 15 fF a net, and Z carries Cw's bottom plate.

With the extracted core in the whole amplifier at tt (`signoff sim signoff/lna.toml sparam --corner tt` and `noise --corner tt --samples 0`, code 8), S21 runs from 10.20 to 15.53 dB in band, S11 reaches -4.14 dB, Rollett K falls to 0.31 and NF reaches 6.02 dB. The schematic with its wire loads gives 10.03 to 14.72 dB, -4.62 dB, 0.71 and 6.48 dB. The sparam figures come from a copy of the bench without its two lines that read Mn3's first finger by instance name, because the extracted netlist renumbers the devices. The other corners and the whole `signoff run signoff/lna.toml` were not run with the extracted core.

## Checks

`signoff/lna_core.toml` holds the core to the kit's DRC deck, to LVS against `ip/lna_core.sp`, and to the core_gain row on the extracted netlist at the four corners. `signoff/lna.toml` gives `lna_core` its layout, so every transistor row of the whole amplifier is simulated with the extracted core.

The layout fault (`tests/faults/layout_mn2_on_mn3.patch`) draws one Mn2 finger of the common-centroid row with its drain on Mn3's source net. It is applied to a copy of the script, `make layout` redraws the core, and LVS must fail. On the present core LVS reports an extra NMOS source or drain on Z and leaves the gate nets of Mn2 and Mn3 unmatched.

`tests/test_layout.py` checks the script on its own: length parsing, the common-centroid order, the reading of the schematic, refusal of a garbled, ideal or multi-finger RF schematic, and a drawn test core with a footer, bypass switches and new finger counts (`tests/cases/lna_core_redesign.sp`), which also passes DRC and LVS when run through signoff.

Not checked here: antenna rules and density (signoff runs neither on this cell), wire resistance (the extraction is capacitance only), and the GDS's abutment to the other blocks, which are not drawn.
