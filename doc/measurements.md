# Noise contributors and headroom

Two benches read the inside of the core: the noise bench, which splits the noise figure into its contributors, and the headroom bench, which holds every current source above its saturation voltage. In `signoff/lna.toml` the core is simulated as Magic extracted it. The extraction renumbers the core's devices (`X0`, `X1`, ...) and keeps the names of its labelled nets in lower case, so neither bench may name a core device. Both read the core through its nets instead, so that they work alike on the schematic and on the extracted core.

## Noise contributors

`benches/noise.sp` runs `.noise` from 3.1 to 10.6 GHz and keeps each device's output noise. `benches/noise_shares.py` refers each device to the input against the 50 ohm source at 290 K, adds the devices up by group and prints each group's excess noise factor at 3.1 and 10.6 GHz (`excess_GROUP_3g1`, `excess_GROUP_10g6`). The groups add up to F - 1, and the script fails if the devices' spectra do not add up to the output noise within 0.1%.

Devices outside the core keep their schematic names and are grouped by instance path, in the table `GROUPS`. The output group holds M4, its cascode, rsil and RD, the coils group the loss resistors of L1, L2, LG, LD and LO, and the output stage's gate bypass and its SETTLE_N inverter go under bias. A device inside the core is grouped by its kind and by the nets it connects to, which the script reads from the netlist that was simulated (`cells.spice` in the run folder, where signoff writes the schematic or the extraction). The rules are one table, `CORE_RULES`, and the first rule that fits a device wins.

| Group | Core devices |
|---|---|
| dummies | MOS whose drain and source are one net |
| bias | MOS whose gate is PWR_N, SETTLE, SETTLE_N, NBIAS, PB1 or NB1: the header, the clamps, the SETTLE_N inverter, every bypass switch and Mn1's bias leg |
| cancelling | MOS whose gate is GN2 or GP2 |
| follower | MOS whose gate is G3 |
| input_pair | MOS whose gate is X or GN1 |
| rf | resistor between F and Y |
| gate_bias | resistor with an end on GN1, GN2, GP2 or G3 |
| floating | resistor to the simulator's ground, which ties a floating net of the extraction |
| capacitors | `cap_cmim`, `cap_rfcmim`, `cparasitic` and plain capacitors |

Mn1's bias leg is grouped with the bias block, because it is a bias generator fed from NBIAS like the NBIAS diode that biases Mn2. A resistor's ends are matched in either order, since the extraction may swap them. Subcircuits that the core places are flattened first. A noise source that fits no group fails the run, and the script names the largest of them with its model and nets, so that you can give it a group. A core device in the spectra that the netlist does not hold, a missing or garbled `cells.spice`, and core devices without an `lna_core` in it, also fail the run.

When a block gains a device or the core gains a net, add it to `GROUPS` or `CORE_RULES`. `tests/test_noise_shares.py` checks that every noisy device in `ip/` falls in a group and that every name in the two tables exists there. `tests/cases/noise_core_schematic.sp` and `tests/cases/noise_core_extracted.sp` hold one small made-up core with the present core's nets in both forms, and the tests check that they give the same groups. `tests/cases/noise_grouped.csv` lists one or two sources of every group with their shares at four frequencies, and the tests write it out as an ngspice noise plot with a gain of 6 falling to 3.

The table below comes from the whole run on a clean clone of commit 6ea5878 (`make test`, which runs `signoff run signoff/lna.toml`, noise bench at tt and ss_hot, no mismatch), with the core extracted, every other block from its schematic, and trim code 8.

| Group | tt, 3.1 GHz | tt, 10.6 GHz | ss_hot, 3.1 GHz | ss_hot, 10.6 GHz |
|---|---|---|---|---|
| input_pair | 0.068 | 0.558 | 0.081 | 0.636 |
| rf | 0.328 | 0.634 | 0.384 | 0.825 |
| cancelling | 1.028 | 1.601 | 1.467 | 2.784 |
| follower | 0.164 | 0.254 | 0.226 | 0.423 |
| dac | 0.268 | 0.309 | 0.317 | 0.501 |
| output | 0.215 | 0.387 | 0.392 | 0.853 |
| coils | 0.156 | 0.328 | 0.221 | 0.516 |
| gate_bias | 0.070 | 0.160 | 0.082 | 0.208 |
| bias | 0.028 | 0.051 | 0.037 | 0.066 |
| capacitors | 0.003 | 0.004 | 0.003 | 0.007 |
| dummies, floating | 0.000 | 0.000 | 0.000 | 0.000 |
| F - 1 | 2.327 | 4.288 | 3.210 | 6.819 |
| NF (dB) | 5.22 | 7.23 | 6.24 | 8.93 |

In the whole run of commit c518ac0, before every source had a group, an `other` group held 38 devices. Nearly all of it was the loss resistor of the output coil LO (`xdut.xoutput.rlo`, 0.008 at tt and 0.017 at ss_hot at 3.1 GHz), now under coils. The rest were the devices of Mn1's bias leg on PB1 and NB1 and the p bypasses driven from SETTLE_N, now under bias, which give under 0.001. The present design's groups are given beside the plan's budget in the design trades (Noise figure attempts).

## Headroom

`benches/headroom.sp` finds the operating point and prints VDS and Vdsat (PSP's `vdss`) of one finger or unit of each current source, and `benches/headroom.py` prints the least margin, `headroom_min_v`, which the project's headroom row holds to 50 mV at ss_hot and ss_cold. The header runs in triode by design, so its drop is printed as `header_drop_mv` and left out of the margin.

The DAC, the output stage and the bias block are read directly by instance name. The core's current sources (Mn1, the sink and the p mirror of Mn1's bias leg, Mn2, Mp2 and Mn3) are read through replicas. A replica is one finger of the same kit device and size, placed in the bench itself, whose drain, gate, source and body are driven by unity voltage-controlled sources that copy the voltages of the core's nets (`xdut.xcore.w`, `xdut.xcore.gn2`, ...). It sits at exactly the bias of that device and gives its Vdsat. The controlling inputs draw no current, so the core's operating point does not move. Because the extraction has no wire resistance, every finger of a group sees the same four voltages.

The replicas are one line each in the bench, under "core current sources", with their four nets and their finger's w and l. When the core's sizes or nets change, edit those lines. `benches/headroom.py` then checks each replica against the netlist that was simulated: it must copy at least one finger of the core with the same model, w and l (within 0.1%), `rfmode`, gate, body, and drain and source, and its operating point must be read. Otherwise the run fails, as it does when the bench holds no replica. The check reads `run.sp` and `cells.spice` in the run folder. A new current source in the core needs a replica line of its own, because the check cannot tell that one is missing.

Every net that a replica copies must be labelled in the core's layout, or the extraction gives it another name. The present layout labels y, gn1, pb1, nb1, w, gn2, gp2, g3 and vdds, and Z, NBIAS, VDD and VSS are ports.

`tests/test_headroom.py` simulates the bench on the schematic at tt on every run of the tests and holds the margins of the Mn2, Mp2 and Mn3 replicas to those of the core's own first fingers, read directly, within 2 mV.

The least margins come from the whole run on a clean clone of commit 6ea5878 (`make test`, which runs `signoff run signoff/lna.toml`, headroom bench at ss_hot and ss_cold), with the core extracted, every other block from its schematic, and trim code 8. Each core column is the margin of its replica, and the DAC column is the least of its fixed part and slices.

| Corner | Least margin (mV) | Where | Mn1 | Mn2 | Mp2 | Mn3 | Mn1's bias leg | DAC units | M4 | Header drop (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 75.6 | bias block, Mpv (VDS 269.8 mV, Vdsat 194.2 mV) | 142.7 | 106.9 | 352.7 | 547.0 | 184.9 | 92.1 | 91.2 | 12.7 |
| ss_cold | 95.4 | output stage, M4 (VDS 360.6 mV, Vdsat 265.1 mV) | 151.8 | 125.5 | 416.3 | 591.5 | 204.4 | 124.1 | 95.4 | 10.5 |

The row is met, by 25.6 mV at ss_hot, where the bias block's Mpv sets the least margin. The core's own current sources keep 106 mV or more.
