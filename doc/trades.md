# Design trades

## Core redesign

The redesign keeps the plan's topology and changes what the first cut lacked against the plan's Noise budget section. The input pair is sized for its matched gain, and its current is held by a mirror. Mn2 and Mp2 run at low gm/ID so that more gm fits in the 0.7 pF at X. A resistor at Z holds the gain from X to Z at 12 dB, the output stage is cascoded with RD across LD, and every RF gate is biased through 5 kohm or more with a bypass switch for power-down and SETTLE. It is not built yet. Every figure in this section is hand analysis from the gm/ID tables unless it names a run, and every run named is on the schematic.

### Sources of the figures

Device rows are from the gm/ID summary and its full tables, both made by `make gmid` (L 0.13 um, VDS = VDD/2, VSB = 0). Mp2's gm/ID of 4 is interpolated from the full tables, which reach below the summary's first column. Every other device sits on a row of the summary. The overlap capacitance Cgdol comes from the same sweep's operating points. It is 0.45 fF/um for NMOS and 0.41 fF/um for PMOS at every gm/ID, which makes Cgd the term that grows fastest with the Miller gain.

| Row (tt, L 0.13 um) | ID/W (uA/um) | fT (GHz) | Vdsat at ss_cold (V) | Cgg/gm (fF/mS) | Cgd/gm (fF/mS) |
|---|---|---|---|---|---|
| NMOS, gm/ID 6 | 79.7 | 54.3 | 0.267 | 2.93 | 0.95 |
| NMOS, gm/ID 8 | 40.7 | 38.5 | 0.218 | 4.13 | 1.38 |
| NMOS, gm/ID 10 | 21.7 | 26.7 | 0.182 | 5.94 | 2.06 |
| PMOS, gm/ID 4 | 68.6 | 33.0 | 0.371 | 4.82 | 1.53 |
| PMOS, gm/ID 6 | 33.0 | 24.6 | 0.274 | 6.46 | 2.08 |

The capacitance at X is the sum of each gate's Cgg and its Cgd times the gain from X to its drain. The same arithmetic gives 452 fF for the first cut in single-finger form, against 477 fF that `signoff sim signoff/lna.toml sparam --corner tt` prints (cx_10g_ff). The noise terms use the plan's formulas with gamma of 1.5. On the first cut they give 1.05 for Mn2 and Mp2 at 43 mS, against the 1.09 that `signoff sim signoff/lna.toml noise --corner tt` prints (excess_cancelling_3g1).

### Devices and currents

RF is 220 ohm (rppd, w 4 um, l about 3.1 um). The matched gain of the input pair is then 1 - RF/Rs = -3.4.

| Device | Row | Current | gm | Size (single fingers, L 0.13 um) | Reason |
|---|---|---|---|---|---|
| Mn1 | NMOS gm/ID 8 | 1.82 mA | 14.6 mS | 15 x 3 um | gm1 = 25.5 mS gives vY/vX = (1 - gm1 RF)/(1 + RF gds1) = -3.4 with gds1 of 1.6 mS. Vdsat 0.22 V leaves 80 mV at ss_cold with X at 0.31 V. |
| Mp1 | PMOS gm/ID 6 | 1.82 mA | 10.9 mS | 14 x 4 um | Self-biased through RF, so it sets X and Y at VDD less its VSG. gm/ID 6 keeps its fT at 24.6 GHz. |
| Mn2 | NMOS gm/ID 6 | 4.6 mA | 27.6 mS | 19 x 3 um | The larger share of gm2, at the NBIAS diode's density. |
| Mp2 | PMOS gm/ID 4 | 4.6 mA | 18.4 mS | 17 x 4 um | The lowest Cgd per mS the tables give for PMOS. |
| Mn3 | NMOS gm/ID 6 | 1.42 mA | 8.5 mS | 6 x 3 um | gm3 = gm2 Rs/(Rs + RF) = 8.5 mS. gm/ID 6 is kept for the follower's swing (IIP3). |
| M4 | NMOS gm/ID 6 | 8.5 mA | 51 mS | 53 x 2 um | The plan's 8 to 9 mA for OIP3. gm/ID 6 rather than 5 keeps 70 mV of margin at ss_cold under the cascode, at 150 fF of gate. |
| Cascode | NMOS gm/ID 10 | 8.5 mA | 85 mS | 196 x 2 um | Low VGS, so M4 keeps 70 mV at ss_cold with the cascode's gate at VDD (see the output stage). |

Mn1's gate is coupled from X through 2 pF and biased through 5 kohm from a local diode at Mn1's density (gm/ID 8). The diode is fed from NBIAS through a small mirror, 90 uA in all, so Mn1's current follows the constant-gm reference and Rin stays near 50 ohm at every corner. Mp1 is the only self-biased device of the pair. Mn2's gate is coupled from X through 2.4 pF and biased from NBIAS through 5 kohm. Mp2's gate is coupled from X through 1 pF and biased from W through 5 kohm with a 0.2 V shift, made by a 40 uA sink from NBIAS at the gate. The shift lets Mp2 run with VSD below its VSG, which it needs at gm/ID 4. Without it, W would sit 0.96 V below VDD at ss_cold and Mn2 would be in triode. W then sits at 0.52 V at tt and 0.37 V at ss_cold, which leaves Mn2 93 mV and Mp2 0.39 V of margin at ss_cold.

### Capacitance at X and at Z

The Miller gain of Mn2 and Mp2 is the gain from X to Z (3.98 at 3.1 GHz), because Cw makes W follow Z.

| At X | Cgg (fF) | Cgd x gain (fF) | Total (fF) |
|---|---|---|---|
| Mn1, Mp1 (gain 3.4) | 129 | 146 | 275 |
| Mn2 (gain 3.98) | 81 | 105 | 186 |
| Mp2 (gain 3.98, through 1 pF) | 82 | 112 | 194 |
| RF, coupling plates, wires (estimate) | | | 40 |
| Sum | | | 695 |

| At Z | Capacitance (fF) |
|---|---|
| W through Cw: 125 um of drains (about 1.1 fF/um, from the first cut's 257 fF on W) and Cgd of Mn2 and Mp2 | 220 |
| Mn3's source (its Cgs is bootstrapped, since Y and Z swing in phase) | 20 |
| DAC drains | 70 |
| M4's gate branch through Cz and LG, cascoded | 170 |
| RZ, plates, wires | 20 |
| Sum | 500 |

The capacitance at Z is over the plan's 0.4 pF, mostly W's drains. The pole at Z is G_Z/(2 pi C_Z), 6.0 GHz, so the gain from X to Z falls by about 6 dB to 10.6 GHz. LG and LD have to make up most of that, as they did on the first cut (6.8 dB from Z to RFOUT at 10.6 GHz, gain_out_db_10g6). At 10 GHz the first cut's Z already looks inductive (cz_10g_ff of -72 fF in the sparam run above), because the LG branch is near its series resonance. The bench's figure at Z must be read at 3.1 GHz.

### Conductance at Z and the gain from X to Z

The gain from X to Z is 2(RF/Rs)gm3/G_Z = 8.8 gm3/G_Z.

| Part of G_Z | mS |
|---|---|
| gm3 + gmb3 (gmb3 about 0.18 gm3) | 10.05 |
| gds3 | 0.51 |
| W's output conductance (gds of Mn2 and Mp2, through Cw) | 3.64 |
| DAC and Mp2's shift network | 0.25 |
| RZ, 230 ohm rppd in series with 5 pF to VSS | 4.4 |
| Sum | 18.8 |

Without RZ the gain would be 14.3 dB, and the Miller term at X would grow by 70 fF. RZ holds it at 12.0 dB at 3.1 GHz, inside the plan's 11 to 13 dB, at a cost of 0.06 in F - 1.

### Branch currents and power

| Branch | tt (mA) |
|---|---|
| Input pair | 1.82 |
| Mn1's bias leg | 0.09 |
| Mn2 and Mp2 | 4.60 |
| Mp2's shift sink | 0.04 |
| Follower and DAC (I3, code 8) | 1.42 |
| Output stage | 8.50 |
| Bias block (reference 0.1, NBIAS leg 0.15, VB4 leg 0.1, DAC reference 0.05) | 0.40 |
| Sum | 16.9 |

That is 20.2 mW at 1.2 V. At ff_cold (1.26 V) about 5% more current gives 22.3 mW, so the 22.5 mW budget has almost no margin left there. Mp2's SETTLE sink adds 0.4 mA during SETTLE only.

### Input network

The pad's 100 fF is the first shunt element, then Cblk and the transformer (L1 in series to X, L2 in the feedback path from F to X), then the 0.69 pF at X. The starting values come from a grid over L1, L2, k and Cblk with the core as gm1, gds1, RF, 100 fF at Y and 0.69 pF at X, and coils of Q 10 at 6 GHz (`python3 design/input_match.py`, 14535 networks, run at tt values).

| Sign of k | L1 | L2 | k | Cblk | Hand model's S11, greatest in band |
|---|---|---|---|---|---|
| negative (taken) | 0.80 nH | 2.00 nH | -0.50 | 8 pF | -23.5 dB |
| positive (best) | 0.80 nH | 0.50 nH | +0.10 | 2 pF | -3.4 dB |

The hand model holds -14 dB or better with k from -0.3 to -0.66, with 0.6 to 0.8 pF at X, and with gm1 20% either side of 25.5 mS. Its absolute figure is not trusted. It leaves out the real part at X (the first cut shows 4.8 mS at 10 GHz) and the gate resistance, and it reads worse than the circuit. On the first cut's network it gives -0.1 dB against the sparam bench's -4.62 dB, and on the refitted network of the plan's Noise budget section -2.1 dB against -7.0 dB. It is used to choose the sign of k and the starting values. S11 of -8 to -12 dB is expected, and the sparam bench decides it. Only a negative k matches 0.69 pF, and on the first cut a negative k cost S21 through the loop (10.0 to 4.8 dB least at -0.66). The loop and the S21 with this k have to be shown before the rest is tuned.

### Input pair gain and its corners

The matched gain vY/vX is 1 - RF/Rs = -3.4, which the sizes above give at tt. The first cut's self-biased pair gave 1.4 and fell to 7.2 mS at ss_hot. With Mn1's current from the mirror, gm1 moves only with gm/ID at a fixed current, about -10% at ss_hot (the tables' gm/ID at the same ID/W), so Rin stays within 45 to 56 ohm. Mp1 moves X from 0.31 V (ss_cold) to 0.55 V (ff_cold), which is why Mn1 runs at gm/ID 8. The pole at Y, (1 + RF gds1)/(2 pi RF C_Y), is 9.8 GHz with 100 fF at Y, so vY/vX lags by 47 degrees at 10.6 GHz, as on the first cut, and the input pair's noise is cancelled no better there.

### Bias filtering

| Node | Where it is filtered | Filter | Attenuation at 3.1 GHz |
|---|---|---|---|
| Mn1's local diode and NBIAS at Mn2's gate | lna_core | 5 kohm into the gate, whose AC ground is X (about 25 ohm) through the coupling capacitor | 46 dB |
| NBIAS at the DAC | lna_dac, at its input | 1 kohm rppd and 2 pF to VSS (2 ns) | 32 dB |
| VB4 at M4's gate | lna_output | 5 kohm into the gate, AC-grounded through Cz to Z (53 ohm) | 40 dB |
| VCASN at the cascode's gate | lna_output | 2 kohm from lna_bias and 4 pF to VSS | 44 dB |
| VDDS and VSSS (header and footer) | lna_core | 20 pF on each switched rail | the rail's own impedance |

Without the DAC's filter, the NBIAS diode's noise (150 uA at gm/ID 6) would put about 46 pA/rtHz into Z through the DAC's gm, ten times the DAC's own noise power.

The DAC units are degenerated with rsil, but they mirror a degenerated diode in lna_dac with the same unit and resistor, fed from NBIAS. Without that diode the units followed rsil's sheet resistance (+34% at ss_hot), as recorded in the design failures (Degenerated DAC units do not track the reference). Z sits at only about 0.30 V at ss_hot, because Mn3's gate is at VDD. With the units at gm/ID 10 (Vdsat 0.19 V) and 50 mV of margin, they get 62 mV of degeneration, which gives an effective gm of 8.8 mS, not 5 mS. Reaching 5 mS needs Z at 0.44 V at ss_hot, so Mn3 at gm/ID 10, which costs the follower about 4 dB of swing. The follower is kept at gm/ID 6, because the iip3 row is binding and the nf row is already out of reach.

### Output stage

Z feeds M4's gate through Cz (3.5 pF) and LG (1.5 nH), and M4's gate is biased from VB4 through 5 kohm. M4 is degenerated by 4 ohm of rsil (gm 42 mS effective, a 34 mV drop). The cascode's gate is VCASN, which lna_bias holds at VDD through 2 kohm. A replica bias for the cascode does not fit at 1.14 V: at ss_cold M4 needs 0.32 V, the rsil 34 mV and the cascode's VGS 0.77 V with its body effect (0.70 V in the table at VSB = 0), which is already 1.12 V, and the replica's own current source needs more than the 20 mV left. With its gate at VDD and gm/ID 10, the cascode leaves M4 0.34 V, 70 mV above its Vdsat at ss_cold. The cascode's 196 fingers put about 0.35 pF on the drain. LD (2 nH) carries M4's current and resonates the drain, the pad and Co near 5 GHz, and RD (150 ohm rsil) across LD sets the Q, so the drain sits at VDD and drops no DC. The gain from Z to RFOUT is about +2 dB at 3.1 GHz (42 mS into 32 ohm, with Co's loss). With the first cut's source-to-X gain (0.9 dB at 3.1 GHz, -1.0 dB at 10.6 GHz) and its peaking from Z to RFOUT, S21 comes to about 14 dB at 3.1 GHz and 11 dB at 10.6 GHz at tt.

The swing is set by current, since the drain can fall 0.6 V below VDD and 8.5 mA into 32 ohm is only 0.27 V. From the design review's DR3 case (OIP3 of +5 dBm at 5 mA), 8.5 mA gives +9.6 dBm by the square of the current, so about +9 dBm at 1.14 V with the cascode, against the +8 dBm target. The output stage's block bench at 1.14 V decides it.

### Power-down and wake-up

In power-down, PWR_N turns off the header (PMOS, L 0.2 um) and PWR the footer (NMOS) of the core's switched rails, and Mn3's drain moves onto the switched rail as well, so it can no longer charge Z to 1.0 V as in the first-cut review (FC2). Small clamps driven by PWR_N hold X, F, Y, W and Z at VSS. Every bypass switch is closed, so each gate sits at its bias source (NBIAS, VB4 and W at 0 V). G3 is held at VSS by its own clamp. Every coupling capacitor then has 0 V across it and every node is at VSS, inside the supply.

Holding the nodes at their running levels (0.37 to 0.58 V) would need a biased reference, and the 1 uA budget at 85 C does not allow one. Instead, each capacitor is charged to its running voltage through the bypass switches during SETTLE. The largest step is Cy's 0.62 V. G3's PMOS bypass to VDD has to pull faster than the header lifts Y, or G3 will rise above VDD. The wake bench prints this node's extreme.

| Gate bias resistor | Value | Capacitance | Without bypass | Bypass |
|---|---|---|---|---|
| Mn1's gate | 5 kohm | 2 pF | 10 ns | NMOS to the local diode |
| Mn2's gate | 5 kohm | 2.4 pF | 12 ns | NMOS to NBIAS |
| Mp2's gate (shift kept, below) | 5 kohm | 1.1 pF | 5.5 ns | 500 ohm path, with the shift sink raised to 440 uA |
| Mn3's gate | 5 kohm | 2.4 pF | 12 ns | PMOS to VDD |
| M4's gate | 5 kohm | 3.6 pF | 18 ns | NMOS to VB4 |

Mp2's bypass must keep its 0.2 V shift, or the shift would return after SETTLE with a 5.5 ns tail. During SETTLE a 500 ohm path is switched across the 5 kohm and the sink is raised to 440 uA, which gives 0.20 V through 455 ohm with a 0.5 ns time constant. At the end of SETTLE the shift is 5 kohm times 40 uA, also 0.20 V, so only the mismatch of the two currents is left as a step. SETTLE is high in power-down and for 5 ns after the reference reaches 90% of its current (10 ns or less from the EN edge). Wake-up is then expected at 18 to 22 ns from either start.

The power-down current is the leakage of the header and footer in series, M4 and its cascode in series, and the bias block. That comes to 0.3 to 0.6 uA at 85 C, scaled from the first cut's 1.39 uA at ff_cold (with one header alone). ff at 85 C is a crossing, and it is the case most likely to exceed 1 uA.

### Noise against the corrected budget

Each term is the plan's corrected formula at the sizes above. The first-cut columns are the excess_* figures of `signoff sim signoff/lna.toml noise --corner tt` and `--corner ss_hot` (nominal sample).

| Term | Formula | tt 3.1 GHz | tt 10.6 GHz | ss_hot 3.1 GHz | ss_hot 10.6 GHz | First cut, tt 3.1 / 10.6 GHz | First cut, ss_hot 3.1 / 10.6 GHz |
|---|---|---|---|---|---|---|---|
| RF | Rs/RF | 0.23 | 0.29 | 0.29 | 0.37 | 0.37 / 0.47 | 0.46 / 0.58 |
| Mn2 and Mp2 | gamma/(gm2 Rs) ((Rs + RF)/RF)^2 | 0.98 | 0.97 | 1.42 | 1.64 | 1.09 / 1.08 | 1.59 / 1.84 |
| Mn3 | gamma (Rs + RF)/(gm2 RF^2) | 0.18 | 0.17 | 0.25 | 0.27 | 0.20 / 0.18 | 0.27 / 0.30 |
| DAC (8.8 mS) | gamma gmDAC (Rs + RF)^2/(gm2^2 RF^2 Rs) | 0.19 | 0.18 | 0.27 | 0.30 | 0.26 / 0.25 | 0.38 / 0.42 |
| RZ | as the DAC, gamma 1 | 0.06 | 0.06 | 0.08 | 0.08 | | |
| Output stage | gamma/(gm4 Rs \|vZ/vs\|^2) | 0.13 | 0.10 | 0.23 | 0.21 | 0.31 / 0.23 | 0.56 / 0.49 |
| Input and gate coils | | 0.12 | 0.23 | 0.15 | 0.34 | 0.12 / 0.23 | 0.15 / 0.34 |
| Gate bias resistors (5 kohm) | about Rs/R each | 0.03 | 0.09 | 0.04 | 0.12 | 0.12 / 0.35 | 0.15 / 0.50 |
| Bias block and header, filtered | | 0.04 | 0.05 | 0.05 | 0.05 | 0.12 / 0.14 | 0.14 / 0.14 |
| Input pair, not cancelled | phase of vY/vX | 0.08 | 0.35 | 0.10 | 0.45 | 0.12 / 0.50 | 0.11 / 0.39 |
| F - 1 | | 2.04 | 2.49 | 2.88 | 3.83 | 2.72 / 3.44 | 3.82 / 4.99 |
| NF | | 4.8 dB | 5.4 dB | 5.9 dB | 6.8 dB | 5.71 / 6.48 dB | 6.83 / 7.78 dB |

The expected NF is 5.4 dB greatest in band at tt and 6.8 dB at ss_hot, both at 10.6 GHz, so the nf row is missed by about 0.4 dB at tt and 1.8 dB at ss_hot. A 5 dB NF needs F - 1 of 2.16. Mn2 and Mp2 alone take about 1.0 of that at tt and 1.4 to 1.6 at ss_hot (devices at 358 K, gm2 about 15% lower). Their term falls only as 1/gm2, and gm2 is held at 46 mS by the 0.7 pF at X, because every mS costs 6.7 fF on Mn2 and 10.5 fF on Mp2 at a gain of 4 from X to Z. RF's 0.23 and the coils' 0.12 to 0.34 are fixed by RF/Rs (IIP3) and the coils' Q of 10. Even twice the gm2, which puts about 1.1 pF on X, leaves F - 1 near 2.7 at ss_hot and 10.6 GHz. The feasibility run in the plan's Noise budget section lost the match at 1.28 pF with every network that it tried.

The ss_hot and 10.6 GHz columns scale each term of the tt column at 3.1 GHz by the same term's ratio in the first cut's runs. RF is scaled by 358/290 and the first cut's rise with frequency. The input pair's residual is an estimate from the pole at Y, because the first cut's pair collapsed at ss_hot.

### Ports

| Cell | Ports |
|---|---|
| lna_core | X F Z NBIAS VDD VSS PWR_N PWR SETTLE |
| lna_bias | EN NBIAS VB4 VCASN PWR_N PWR SETTLE VDD VSS |
| lna_output | Z VB4 VCASN RFOUT SETTLE VDD VSS |
| lna_dac | Z NBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS (unchanged) |

lna_output departs from the plan by the SETTLE port. M4's gate bias resistor needs a bypass too, because 5 kohm with Cz gives 18 ns, and its switch is driven by SETTLE. RZ and its capacitor sit in lna_core, at Z.

### Expected rows on the schematic

| Row | Target | Expected | Basis |
|---|---|---|---|
| S11 | -8 dB or less, every corner | -8 to -12 dB | hand model, not trusted in absolute (see the input network) |
| S21 | 11.5 dB at tt, 10 dB worst | about 14 dB at 3.1 GHz and 11 dB at 10.6 GHz at tt, about 1.5 dB less at ss_hot | stage gains above; the Z pole at 6.0 GHz is the risk |
| Rollett K | 1.3 or more at ff_cold, \|delta\| below 1 | not derived by hand | the cascode cuts S12, and the damping that the first cut lost is not restored |
| Power | 22.5 mW or less | 20.2 mW at tt, about 22.3 mW at ff_cold | current table |
| OIP3 at 1.14 V | +8 dBm | about +9 dBm | scaled from the design review's DR3 case |
| Wake-up | 25 ns or less from either start | 18 to 22 ns | reference and SETTLE |
| Nodes in power-down and wake-up | inside the supply | every node at VSS in power-down; G3 at risk during wake-up | power-down section |
| Power-down current at 85 C | 1 uA or less | 0.3 to 0.6 uA, ff at 85 C at risk | scaled from the first cut |
| NF | as low as the other rows allow | 5.4 dB at tt, 6.8 dB at ss_hot | noise table |

These points are not settled by this note. The sign of k against the loop and S21 comes first. Then the DAC's 8.8 mS against the budget's 5 mS, which is a headroom limit at ss_hot. The capacitance at Z of 0.5 pF is over its 0.4 pF budget and threatens S21 at 10.6 GHz. S21 at 3.1 GHz is about 2.5 dB over its target, while the output stage alone would limit IIP3 to about -5 dBm. A larger RZ can trade that gain for IIP3 and for less Miller capacitance at X. The pole at Y leaves the input pair's noise as uncancelled at 10.6 GHz as on the first cut, unless L2's peaking lifts it. The power margin at ff_cold is about 0.2 mW. Rollett K has no hand figure at all.

## First cut

### Noise, match and linearity against gm2 and RF

The noise of Mn1/Mp1 cancels at Z when (gmn2 + gmp2) Rs = gmn3 (Rs + RF). What is left is the noise of Mn2/Mp2, RF, Mn3, the DAC and the output stage, and each of these falls as the gain from X to Z rises. That gain is about (gm2 + gm3 (RF/Rs - 1)) over (gm3 + gmb3 + jw C_Z), so it rises with gm2, gm3 and RF.

Each of those costs something else:

| More of | Buys | Costs |
|---|---|---|
| gm2 (Mn2/Mp2 width and current) | less noise from Mn2/Mp2 | capacitance at X with its Miller term (S11 at 10.6 GHz), capacitance at Z through Cw, current |
| gm3 (I3 and Mn3 width) | gain at 10.6 GHz, a higher cancellation target | a larger gm2 to keep the cancellation, capacitance at Z, current |
| gm3 at the same current (higher gm/ID) | gain | the follower cuts off at a smaller input, vX of (Rs/RF) over Mn3's gm/ID, so IIP3 falls |
| RF | less noise from RF, more gain | a larger swing at Y for the follower, so IIP3 falls (RF/Rs of 4 is the compromise) |

The output stage's noise reaches 14 to 17% of the output noise at tt, because the gain ahead of it is only 8 dB at 3.1 GHz and 3 dB at 10.6 GHz. The gate coil LG lifts the top of the band, but not the gain ahead of M4.

### Attempts at the noise figure

The noise figure is greatest in band at every corner and does not meet 5 dB. Three attempts are recorded here, each run on the schematic at tt through the sparam and noise benches with the real bias, DAC and output stage.

| Attempt | What changed | NF greatest (dB) | S21 least (dB) | S11 greatest (dB) | Supply (mA) |
|---|---|---|---|---|---|
| 1 | First integration, RF 280 ohm, no gate coil | 6.81 | 6.64 | -8.86 | 14.1 |
| 2 | Gate coil LG, then a bounded random search over the core's sizes, the coils and the DAC unit at tt | 5.75 | 11.00 | -8.50 | 13.6 |
| 3 | As 2, but with RF held at 205 ohm, I3 of 1.5 mA or more, Mn3 at gm/ID 6 or less, and every coupling time constant near 2 ns | 6.80 | 10.06 | -8.44 | 14.5 |

After attempt 3 the header's L was raised from 0.13 um to 0.2 um to cut power-down leakage (1.39 uA at ff_cold at 85 C instead of 3.41 uA), which moved the tt figures to NF 6.83 dB, S21 10.01 dB and S11 -8.38 dB.

The script and the record of attempt 2's random search were not kept in the project, so its row cannot be rerun and its figures support no decision. As recorded at the time, attempt 2 reached its figure with I3 of about 0.65 mA and RF/Rs of 5.5. The follower would then cut off near vX of 30 mV, so the IIP3 row would fail, and its 10 kohm gate resistor on Mp2 made wake-up miss 40 ns at ss_hot. It was not taken. Attempt 3 is the design in `ip/`.

Three further variants of attempt 3 were run and not taken: Mn1 at L 0.3 um (NF 7.0 to 7.3 dB at tt), the whole cancelling path and the DAC scaled up by 1.4 (NF 7.40 dB, S21 8.67 dB, 16.5 mA), and M4 at 120 um or 160 um with and without a larger gate coil (NF 6.8 to 7.4 dB, S21 at 10.6 GHz falls). In each, the larger devices added more capacitance at X or Z than they gave in gm.

The remaining way forward is a larger change: more current in the cancelling path together with an input network of higher order that absorbs the larger capacitance at X. That is left to the next revision of the core.
