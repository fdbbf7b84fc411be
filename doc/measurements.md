# Noise contributors and headroom

Two benches read the inside of the core: the noise bench, which splits the noise figure into its contributors, and the headroom bench, which holds every current source above its saturation voltage. In `signoff/lna.toml` the core is simulated as Magic extracted it. The extraction renumbers the core's devices (`X0`, `X1`, ...) and keeps the names of its labelled nets in lower case, so neither bench may name a core device. Both read the core through its nets instead, and give the same figures on the schematic and on the extracted core.

## Noise contributors

`benches/noise.sp` runs `.noise` from 3.1 to 10.6 GHz and keeps each device's output noise. `benches/noise_shares.py` refers each device to the input against the 50 ohm source at 290 K, adds the devices up by group and prints each group's excess noise factor at 3.1 and 10.6 GHz (`excess_GROUP_3g1`, `excess_GROUP_10g6`). The groups add up to F - 1, and the script fails if the devices' spectra do not add up to the output noise within 0.1%.

Devices outside the core keep their schematic names and are grouped by instance path. A device inside the core is grouped by its kind and by the nets it connects to, which the script reads from the netlist that was simulated (`cells.spice` in the run folder, where signoff writes the schematic or the extraction). The rules are one table, `CORE_RULES`, and the first rule that fits a device wins.

| Group | Core devices |
|---|---|
| dummies | MOS whose drain and source are one net |
| bias | MOS whose gate is PWR, PWR_N, SETTLE or NBIAS: the header, the footer, the bypass switches and the holders |
| cancelling | MOS whose gate is GN2 or GP2 |
| follower | MOS whose gate is G3 |
| input_pair | MOS whose gate is X, GN1 or GP1, or whose drain or source is Y |
| rf | resistor between F and Y |
| gate_bias | resistor with an end on GN1, GN2, GP1, GP2 (any GN or GP with a number), G3 or G4 |
| z_load | resistor with an end on Z or on a net whose name begins with RZ |
| floating | resistor to the simulator's ground, which ties a floating net of the extraction |
| capacitors | `cap_cmim`, `cap_rfcmim`, `cparasitic` and plain capacitors |

A MOS's drain and source are matched as a pair, since the extraction may swap them, and a resistor's ends in either order. Subcircuits that the core places are flattened first. A core device that fits no rule is counted under `other`, and the script prints it with its model and nets (`unassigned devices at 3.1 GHz`), so that you can add a rule for it. A core device in the spectra that the netlist does not hold, a missing or garbled `cells.spice`, and core devices without an `lna_core` in it, all fail the run.

When the core gains a net, add it to `CORE_RULES`. The rules already cover the nets of the planned core (VSSS, PWR, SETTLE, GN1 and a resistor from Z through RZ). `tests/cases/noise_core_schematic.sp` and `tests/cases/noise_core_extracted.sp` hold one small made-up core with those nets in both forms, and `tests/test_noise_shares.py` checks that they give the same groups.

The table below comes from `signoff sim signoff/lna.toml noise --corner tt --samples 0` (extracted core) and the same command with `--schematic` (schematic core, which no longer carries estimated wire loads), both at trim code 8. The ss_hot column is `--corner ss_hot` on the extracted core. The rest of the amplifier is schematic in every column.

| Group | tt extracted, 3.1 GHz | tt extracted, 10.6 GHz | tt schematic, 3.1 GHz | tt schematic, 10.6 GHz | ss_hot extracted, 3.1 GHz | ss_hot extracted, 10.6 GHz |
|---|---|---|---|---|---|---|
| input_pair | 0.113 | 0.372 | 0.127 | 0.585 | 0.101 | 0.269 |
| rf | 0.373 | 0.509 | 0.362 | 0.430 | 0.459 | 0.613 |
| cancelling | 1.070 | 0.909 | 1.104 | 0.910 | 1.553 | 1.542 |
| follower | 0.188 | 0.157 | 0.197 | 0.154 | 0.262 | 0.253 |
| dac | 0.249 | 0.206 | 0.260 | 0.208 | 0.368 | 0.353 |
| output | 0.296 | 0.184 | 0.306 | 0.198 | 0.540 | 0.395 |
| coils | 0.117 | 0.221 | 0.119 | 0.211 | 0.149 | 0.326 |
| gate_bias | 0.125 | 0.323 | 0.123 | 0.328 | 0.156 | 0.457 |
| bias | 0.119 | 0.116 | 0.121 | 0.122 | 0.139 | 0.125 |
| capacitors | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 | 0.005 |
| z_load, dummies, floating, other | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| F - 1 | 2.652 | 2.999 | 2.721 | 3.147 | 3.730 | 4.338 |
| NF (dB) | 5.63 | 6.02 | 5.71 | 6.18 | 6.75 | 7.27 |

A one-off comparison on the schematic's tt run found every core device in the same group as under the instance-name patterns that the script used before.

## Headroom

`benches/headroom.sp` finds the operating point and prints VDS and Vdsat (PSP's `vdss`) of one finger or unit of each current source, and `benches/headroom.py` prints the least margin, `headroom_min_v`, which the project's headroom row holds to 50 mV at ss_hot and ss_cold. The header runs in triode by design, so its drop is printed as `header_drop_mv` and left out of the margin.

The DAC, the output stage and the bias block are read directly by instance name. The core's current sources (Mn2, Mp2 and Mn3) are read through replicas. A replica is one finger of the same kit device and size, placed in the bench itself, whose drain, gate, source and body are driven by unity voltage-controlled sources that copy the voltages of the core's nets (`xdut.xcore.w`, `xdut.xcore.gn2`, ...). It sits at exactly the bias of that device and gives its Vdsat. The controlling inputs draw no current, so the core's operating point does not move. Because the extraction has no wire resistance, every finger of a group sees the same four voltages.

The replicas are one line each in the bench, under "core current sources", with their four nets and their finger's w and l. When the core's sizes or nets change, edit those lines. `benches/headroom.py` then checks each replica against the netlist that was simulated: it must copy at least one finger of the core with the same model, w and l (within 0.1%), `rfmode`, gate, body, and drain and source, and its operating point must be read. Otherwise the run fails, as it does when the bench holds no replica. The check reads `run.sp` and `cells.spice` in the run folder. A new current source in the core (for example Mn1 once its gate is biased from a mirror) needs a replica line of its own, because the check cannot tell that one is missing.

Every net that a replica copies must be labelled in the core's layout, or the extraction gives it another name. The present layout labels w, gn2, gp2, g3 and vdds, and Z is a port. The planned core will need vsss (the footer's rail, the source of Mn1 and Mn2) and gn1 labelled as well.

On the schematic at tt, each replica's margin equals that of the core's own first finger read directly to within 0.01 mV, which `tests/test_headroom.py` checks (2 mV tolerance) on every run of the tests:

| Device | Replica margin (mV) | Core finger read directly (mV) |
|---|---|---|
| Mn2 | 206.01 | 206.01 |
| Mp2 | 439.82 | 439.82 |
| Mn3 | 532.05 | 532.05 |

The least margins come from `signoff sim signoff/lna.toml headroom --corner ss_hot` and `--corner ss_cold`, with the extracted core and with `--schematic`. The capacitance-only extraction does not change the operating point, so both give the same figures.

| Corner | Least margin (mV) | Where | Mn2 | Mp2 | Mn3 | DAC units | Header drop (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot | -25.0 | bias block, Mpv (VDS 254.6 mV, Vdsat 279.6 mV) | 90.7 | 468.6 | 555.5 | 48.9 | 11.5 |
| ss_cold | 115.1 | bias block, Mpv (VDS 310.0 mV, Vdsat 195.0 mV) | 177.9 | 520.4 | 578.3 | 139.0 | 6.5 |

At ss_hot the row is missed by the bias block's Mpv, which runs in triode, and the DAC's fixed part and largest slice have 48.9 mV, just under 50 mV. Both lie outside the core (the first-cut review, FC8). The core's own current sources keep 90 mV or more.
