# Design trades

## Core redesign

The redesign keeps the plan's topology. The input pair's current is held by a mirror, Mn2 and Mp2 run at low gm/ID, the output stage is cascoded with RD across LD, and every RF gate is biased through 5 kohm with a bypass switch for power-down and SETTLE. It is built on the schematic in `ip/`. Every figure below names the run that made it, and every run is on the schematic at trim code 8 (`trim/codes.sp` still holds code 8 at every corner). A hand figure says so.

### Devices and currents

RF is 220 ohm (rppd, w 4 um, l 3.13 um). Every RF device is written as repeated single fingers with `rfmode=1`.

| Device | Size (single fingers, L 0.13 um) | Current at tt | gm at tt | Bias |
|---|---|---|---|---|
| Mn1 | 15 x 3 um | 1.82 mA | 14.7 mS | gate coupled from X through 3 pF, biased through 5 kohm from a local diode at 40 uA/um, fed from NBIAS through a p mirror (45 uA a leg) |
| Mp1 | 14 x 4 um | 1.82 mA | 11.1 mS | self-biased through RF |
| Mn2 | 19 x 3 um | 4.01 mA | 25.6 mS | gate coupled through 4 pF, biased from NBIAS (one 3 um finger at 80 uA/um) through 5 kohm |
| Mp2 | 17 x 4 um | 4.04 mA | 17.9 mS | gate coupled through 4 pF, biased from W by a 5 kohm over 7.5 kohm divider |
| Mn3 | 6 x 3 um | 1.40 mA | 8.5 mS | gate coupled from Y through 2.4 pF, biased from VDDS through 5 kohm, current from the DAC |
| DAC | 75 units of 0.7 um, 61 on at code 8 | 1.40 mA | 11.6 mS | own diode of six units, fed from NBIAS (filtered, 1 kohm and 2 pF) through a 1:3 p mirror |
| M4 | 53 x 2 um, 4 ohm rsil | 8.3 mA | 49.8 mS | gate biased from VB4 through 5 kohm |
| Cascode | 130 x 2 um | 8.3 mA | | gate at VCASN, which is VDD through 2 kohm, decoupled to VDD |

The operating point is read from the sparam bench's op at tt and a probe of the same netlist. The supply current is 17.5 mA with EN high (sparam's idd_ma at tt).

### Power-down and wake-up

The header (PMOS, 1.8 mm, L 0.2 um) is the only switch of the core. There is no footer, so Mn1's diode, NBIAS and every source share VSS. In power-down PWR_N turns the header off and clamps VDDS, X (which holds F and Y through L2 and RF), W and Z to VSS. SETTLE is high, so every bypass is closed and each gate sits at its own bias source, all at 0 V. G3 returns to VDDS, so it rises with VDDS.

At the EN edge the bias block starts at once, but PWR_N falls only after its own delay (20 kohm into 0.72 pF, emptied at once by ENB), about 13 ns later at tt and 16 ns at the ss corners. By then the reference, NBIAS, VB4 and the DAC are up, so when the header turns the core on, Z rises straight to its running level with the DAC already sinking I3, and the gate couplings are charged by the bias legs rather than by the signal path. SETTLE falls about 8 ns after PWR_N (20 kohm into 0.6 pF, started from the header's delay). To charge the coupling capacitors within the header delay, the NBIAS leg carries twice and Mn1's bias leg three times what their diodes need, at the same density, and the bypass gates of GN1, GN2 and M4's gate have 16 um p devices. With the extra legs the supply power at tt is 21.62 mW, against 20.37 mW before (whole runs, extracted core). The design failure Wake-up set by the charge of the bias nodes at ss_cold gives the order of events before this change.

Mp2's gate divider keeps its ratio during SETTLE (500 and 750 ohm of the same poly switched across 5 and 7.5 kohm), so no step is left when SETTLE falls. The cascode's gate sits at VDD in power-down and when running, so it never charges.

### Input network and output stage

The input network has L1 of 0.8 nH, L2 of 3 nH, k of -0.3 and Cblk of 8 pF, with coils of Q 10 at 6 GHz. The hand model's k of -0.5 with L2 of 2 nH gave S11 of -19.7 dB but lost 5 dB from the source to X at 10.6 GHz (design failures, Negative coupling of the input coils costs gain at 10.6 GHz). L1, L2 and k were chosen from a grid of 48 networks run with `signoff sim signoff/lna.toml sparam --corner tt` (3 values of L1, 4 of L2 and 4 of k), then checked at the other corners.

RZ was removed. It cost 2 dB of gain from X to Z, and S21 missed 9 dB at the slow corners with it. The output stage drives the load through Co (1.5 pF) and a 1 nH series coil LO, which with LD (2 nH) and the drain capacitance step the 50 ohm load up at the drain at both ends of the band. RD is about 1.2 kohm (rsil) across LD. The choice came from 28 variants of LD, RD, Co and LO run with the sparam bench at ss_hot.

### Results on the schematic

| Row | Target | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| S11, greatest in band | -8 dB or less | -8.98 dB | -9.54 dB | -9.12 dB | -8.61 dB | sparam |
| S21, least in band | 11.5 dB at tt, 10 dB worst | 12.71 dB | 10.24 dB | 10.80 dB | 14.16 dB | sparam |
| Rollett K, least from 0.1 to 30 GHz | 1.3 at ff_cold, above 1 | 12.6 | 18.6 | 21.6 | 9.8 | sparam |
| Magnitude of delta, greatest | below 1 | 0.952 | 0.953 | 0.953 | 0.952 | sparam |
| NF, greatest in band | as low as the rows allow | 6.77 dB | 8.41 dB | 6.92 dB | 5.60 dB | noise, `--samples 0` |
| NF at 3.1 GHz | | 5.11 dB | 6.12 dB | 4.78 dB | 4.47 dB | noise, `--samples 0` |
| Supply power | 22.5 mW or less at tt | 20.40 mW | 17.16 mW | | 24.05 mW | supply |
| Power-down current | 1 uA or less at 85 C | 0.47 uA (85 C) | 0.10 uA | | 2.00 uA (85 C) | supply (`temp=85` line) |
| Least current-source headroom | 50 mV at ss_hot and ss_cold | | 51.1 mV | 160.7 mV | | headroom |
| Header drop | | | 13.3 mV | 7.7 mV | | headroom |
| OIP3 of the output stage at 1.14 V | +8 dBm | | +8.51 dBm | +8.19 dBm | | output |
| DAC code error | 1.5 % | 0.86 % (worst of 10 samples) | 0.00001 % | 0.00004 % | 0.00005 % | dac |
| Start-up ratio | 0.95 to 1.05 | 1.00 | | | | startup |
| Wake-up | 25 ns or less | 50.1 ns | not run | not settled in 75 ns (before the DAC change) | 47.5 ns (before the DAC change) | wake |
| Gain in the wake bench's transient | 9 dB | 12.10 dB | not run | not read | 14.48 dB (before the DAC change) | wake |

Each figure comes from `signoff sim signoff/lna.toml BENCH --corner CORNER`, one bench at one corner, on the last committed design. The power-down current at ff, 1.14 V and 85 C is 1.91 uA (`signoff sim runs/crossings.toml supply --corner ff_low_hot`). The output bench's OIP3 was run before the bypass switches of M4's gate were returned to their first width, which does not change the stage's linearity. The DAC's ten mismatch samples, the power at ss_hot and ff_cold, the power-down currents and the start-up ratio were run before the DAC's reference mirror became 1:3 and SETTLE was lengthened, and the other figures after.

S11, S21, K, power at tt, OIP3, headroom, the DAC and start-up meet their targets. The wake-up misses both the plan's 25 ns and the specification's 40 ns, NF misses 5 dB at every corner, and the power-down current misses the plan's 1 uA at ff and 85 C but stays within the specification's 2 uA stretch row.

### Review findings

| Finding | Taken | What was built, or why not |
|---|---|---|
| RR1, G3's conflicting connections | yes | G3's 5 kohm and its bypass return to VDDS, which is clamped to VSS in power-down, and G3 has no clamp of its own. G3 and VDDS rise together, then Y. |
| RR2, clamps bypass the header-footer stack | yes, differently | The footer is removed and the header alone is budgeted. VDDS is clamped, so the header's leakage goes to VSS. The header leaks 1.30 uA of the 1.91 uA at ff, 1.14 V and 85 C (design failures, Power-down current over 1 uA at ff and 85 C). |
| RR3, capacitance at Y | yes | Not recounted by hand. The input network was chosen by sparam runs of the whole circuit at every corner instead of the hand model. |
| RR4, S21 at 10.6 GHz | yes | RZ removed, output series peaking added, with ss_hot as the gate. S21 is 10.3 dB least at ss_hot. |
| RR5, coupling dividers | yes | Cgn and Cgp are 4 pF, Mn1's coupling capacitor 3 pF. |
| RR6, VCASN settling | yes | VCASN's 4 pF goes to VDD, and VCASN sits at VDD in power-down. |
| RR7, footer and header drops | yes | Footer removed. The header drops 13.3 mV at ss_hot and 7.5 mV at ss_cold, printed by the headroom bench. |
| RR8, DAC headroom | yes, differently | The units are not degenerated, so the DAC's gm is 11.6 mS at tt, not 5 mS. Their least margin is 80 mV at ss_hot at code 8. Codes 0 and 15 were not run at the slow corners. |
| RR9, noise terms by scaling | yes | Every term below comes from the noise bench. |
| RR10, power at ff_cold | yes | 24.0 mW at ff_cold (supply bench), 20.0 mW at tt. The 22.5 mW budget is held at tt, where the specification's row applies. |
| RR11, Mp2's shift network | yes | A divider of the same poly with resistors switched across, so no MOS path sets the shift and no sink adds noise. |

### Noise figure attempts

The noise bench splits F - 1 of the built design into its contributors, each referred to the 50 ohm source. The figures below are from the extracted core at trim code 8, the tt columns from `runs/attempts/built/noise_tt.log` and the ss_hot columns from `runs/attempts/built/noise_ss_hot.log`. Mn2 and Mp2 are the bench's cancelling group.

| Term | tt 3.1 GHz | tt 10.6 GHz | ss_hot 3.1 GHz | ss_hot 10.6 GHz |
|---|---|---|---|---|
| Mn2 and Mp2 | 1.02 | 1.54 | 1.45 | 2.65 |
| RF | 0.33 | 0.63 | 0.38 | 0.82 |
| Input pair, not cancelled | 0.06 | 0.54 | 0.08 | 0.62 |
| Output stage | 0.21 | 0.36 | 0.39 | 0.80 |
| DAC | 0.26 | 0.30 | 0.34 | 0.51 |
| Coils | 0.15 | 0.31 | 0.20 | 0.47 |
| Follower | 0.16 | 0.24 | 0.22 | 0.40 |
| Gate bias resistors | 0.07 | 0.16 | 0.08 | 0.21 |
| Bias, capacitors and the rest | 0.03 | 0.03 | 0.05 | 0.04 |
| F - 1 | 2.30 | 4.11 | 3.19 | 6.53 |

NF is greatest at 10.6 GHz, 7.09 dB at tt and 8.77 dB at ss_hot. The term of Mn2 and Mp2 is the largest at every point, so each attempt aims at it.

Each attempt is a patch in `design/attempts/` against `ip/lna_core.sp` and `ip/lna_dac.sp`. You run one with `design/attempt.sh design/attempts/NAME.patch BENCH CORNER`, or with `none` in place of the patch for the built design. The script applies the patch to a copy of the committed project, draws the core, runs `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` and keeps the printout in `runs/attempts/NAME/BENCH_CORNER.log`, whose first lines give the commit and the exact command. Every record below was made on commit bb9f435, from the extracted core at code 8. In the table, the NF and the term come from `noise_tt.log` and `noise_ss_hot.log` in the record's folder, and the sparam rows from `sparam_tt.log`, `sparam_ss_hot.log`, `sparam_ss_cold.log` and `sparam_ff_cold.log`.

| Attempt, record folder | Change | NF greatest, tt / ss_hot | Mn2 and Mp2 at 10.6 GHz, tt / ss_hot | sparam rows missed | Why it fell short |
|---|---|---|---|---|---|
| Built, `runs/attempts/built` | | 7.09 / 8.77 dB | 1.54 / 2.65 | S21 9.94 dB at ss_hot | |
| 1, `runs/attempts/nf_wider_cancelling_path` | Mn2 25, Mp2 22 and Mn3 8 fingers (from 19, 17 and 6), XMref_s 1.2 um (from 0.9 um) so that I3 scales with them | 6.97 / 8.60 dB | 1.38 / 2.38 | S11 -7.99 dB at ff_cold | The term fell by a quarter at 3.1 GHz (0.77 at tt) but by a tenth at 10.6 GHz. The added capacitance at X (594 fF against 516 fF at 10 GHz, tt) took the gain from the source to X at 10.6 GHz from -2.52 to -3.56 dB, and the input pair's term rose to 0.58. The supply current rose from 17.6 to 19.5 mA at tt. |
| 2, `runs/attempts/nf_wider_mn2` | Mn2 25 and Mn3 7 fingers, Mp2 unchanged, XMref_s 1.05 um | 6.91 / 8.78 dB | 1.42 / 2.60 | S21 9.66 dB at ss_hot | Mp2 carries Mn2's larger current at its old width and needs more VSG, so W sits at 0.28 V at ss_hot instead of 0.37 V. There the gain from X to Z at 10.6 GHz fell from 6.62 to 6.40 dB and the output stage's term rose from 0.80 to 0.89, so NF at ss_hot did not improve. |
| 3, `runs/attempts/nf_longer_rf` | RF l 3.59 um (about 250 ohm, from 220 ohm), XMref_s 0.82 um so that I3 falls to keep the cancellation | 7.38 / 9.10 dB | 1.74 / 2.99 | none | The terms of RF and of Mn2 and Mp2 fell at 3.1 GHz but rose at 10.6 GHz (0.70 and 1.74 at tt). The gain from the source to X at 10.6 GHz fell from -2.52 to -2.94 dB at tt, while the gain from X to Z rose by only 0.10 dB. The cause of the loss at X was not traced. |

The rows are judged against the limits in `signoff/lna.limits.toml` (S21 9 dB, S11 -7 dB, K 1), which every run met at every corner, and against the targets (S11 -8 dB or less, S21 11.5 dB at tt and 10 dB at every corner). A corner that the table does not name met both. The built design already misses 10 dB of S21 at ss_hot on the extracted core, and attempts 1 and 3 reach it (10.01 and 10.06 dB).

None of the attempts was kept. A 5 dB NF needs F - 1 of 2.16 across the band. Every attempt brings NF at 3.1 GHz at tt under 5 dB (4.73, 4.84 and 4.95 dB), but the term of Mn2 and Mp2 alone exceeds 2.16 at ss_hot and 10.6 GHz in every attempt.

### What is not shown

The loop bench still rebuilds the top level by hand with the old ports, so the input loop's phase margin was not run. Codes 0 and 15 were not run at the slow corners. The startup bench was run at tt only. The wake bench was not run at ss_hot. No crossing other than the power-down current at ff, 1.14 V and 85 C was run.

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
