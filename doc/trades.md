# Design trades

## Core redesign

The redesign keeps the plan's topology. The input pair's current is held by a mirror, Mn2 and Mp2 run at low gm/ID, the output stage is cascoded with RD across LD, and every RF gate is biased through 5 kohm with a bypass switch for power-down and SETTLE. The design is in `ip/`, and its core is drawn by `layout/lna_core.py`. Every figure below names the run that made it and is at trim code 8, because `trim/codes.sp` still holds code 8 at every corner. The results table, and every figure that names the whole run, come from `make signoff` with the core extracted from its layout. The operating point, the choice of the input network and of the output stage, and the block bench figures come from the schematic. The noise figure attempts come from the extracted core of an earlier commit. A hand figure says so.

### Devices and currents

RF is 220 ohm (rppd, w 4 um, l 3.13 um). Every RF device is written as repeated single fingers with `rfmode=1`.

| Device | Size (single fingers, L 0.13 um) | Current at tt | gm at tt | Bias |
|---|---|---|---|---|
| Mn1 | 15 x 3 um | 1.82 mA | 14.7 mS | gate coupled from X through 3 pF, biased through 5 kohm from a local diode at 40 uA/um, fed from NBIAS through a p mirror (135 uA a leg) |
| Mp1 | 14 x 4 um | 1.82 mA | 11.1 mS | self-biased through RF |
| Mn2 | 19 x 3 um | 4.01 mA | 25.6 mS | gate coupled through 4 pF, biased from NBIAS (a diode of two 3 um fingers at 80 uA/um in the bias block) through 5 kohm |
| Mp2 | 17 x 4 um | 4.04 mA | 17.9 mS | gate coupled through 4 pF, biased from W by a 5 kohm over 7.5 kohm divider |
| Mn3 | 6 x 3 um | 1.40 mA | 8.5 mS | gate coupled from Y through 2.4 pF, biased from VDDS through 5 kohm, current from the DAC |
| DAC | 75 units of 0.7 um, 61 on at code 8 | 1.40 mA | 11.6 mS | own diode of six units, fed from NBIAS (filtered, 4 kohm and 0.5 pF) through a 1:3 p mirror |
| M4 | 53 x 2 um, 4 ohm rsil | 8.3 mA | 49.8 mS | gate biased from VB4 through 5 kohm |
| Cascode | 130 x 2 um | 8.3 mA | | gate at VCASN, which is VDD through 2 kohm, decoupled to VDD |

The currents and gm were read on the schematic from the sparam bench's op at tt and a probe of the same netlist, before the bias legs were widened for wake-up, and the whole run does not print them. The supply current is 18.0 mA with EN high (sparam's idd_ma at tt in the whole run, extracted core).

### Power-down and wake-up

The header (PMOS, 1.8 mm, L 0.2 um) is the only switch of the core. There is no footer, so Mn1's diode, NBIAS and every source share VSS. In power-down PWR_N turns the header off and clamps VDDS, X (which holds F and Y through L2 and RF), W and Z to VSS. SETTLE is high, so every bypass is closed and each gate sits at its own bias source, all at 0 V. G3 returns to VDDS, so it rises with VDDS.

At the EN edge the bias block starts at once, but PWR_N falls only after its own delay (20 kohm into 0.72 pF, emptied at once by ENB), about 13 ns later at tt and 16 ns at the ss corners. By then the reference, NBIAS, VB4 and the DAC are up, so when the header turns the core on, Z rises straight to its running level with the DAC already sinking I3, and the gate couplings are charged by the bias legs rather than by the signal path. SETTLE falls about 8 ns after PWR_N (20 kohm into 0.6 pF, started from the header's delay). To charge the coupling capacitors within the header delay, the NBIAS leg carries twice and Mn1's bias leg three times what their diodes need, at the same density, and the bypass gates of GN1, GN2 and M4's gate have 16 um p devices. With the extra legs the supply power at tt is 21.62 mW, against 20.37 mW before (whole runs, extracted core). The design failure Wake-up set by the charge of the bias nodes at ss_cold gives the order of events before this change.

Mp2's gate divider keeps its ratio during SETTLE (500 and 750 ohm of the same poly switched across 5 and 7.5 kohm), so no step is left when SETTLE falls. The cascode's gate sits at VDD in power-down and when running, so it never charges.

### Input network and output stage

The input network has L1 of 0.8 nH, L2 of 3 nH, k of -0.3 and Cblk of 8 pF, with coils of Q 10 at 6 GHz. The hand model's k of -0.5 with L2 of 2 nH gave S11 of -19.7 dB but lost 5 dB from the source to X at 10.6 GHz (design failures, Negative coupling of the input coils costs gain at 10.6 GHz). L1, L2 and k were chosen from a grid of 48 networks run with `signoff sim signoff/lna.toml sparam --corner tt` (3 values of L1, 4 of L2 and 4 of k), then checked at the other corners.

RZ was removed. It cost 2 dB of gain from X to Z, and S21 missed 9 dB at the slow corners with it. The output stage drives the load through Co (1.5 pF) and a 1 nH series coil LO, which with LD (2 nH) and the drain capacitance step the 50 ohm load up at the drain at both ends of the band. RD is about 1.2 kohm (rsil) across LD. The choice came from 28 variants of LD, RD, Co and LO run with the sparam bench at ss_hot.

### Results of the whole run

| Row | Target | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| S11, greatest in band | -8 dB or less | -9.20 dB | -9.79 dB | -9.67 dB | -8.64 dB | sparam |
| S21, least in band | 11.5 dB at tt, 10 dB at the worst corner | 12.24 dB | 9.67 dB | 10.15 dB | 13.81 dB | sparam |
| Rollett K, least from 0.1 to 30 GHz | 1.3 or more at ff_cold | 15.96 | 24.21 | 28.34 | 11.81 | sparam |
| Magnitude of delta, greatest | below 1 | 0.961 | 0.962 | 0.962 | 0.961 | sparam |
| Capacitance at X at 10 GHz | 0.7 pF or less | 535 fF | 528 fF | 539 fF | 541 fF | sparam |
| Gain from X to Z at 5.2 GHz | 11 to 13 dB | 6.58 dB | 4.75 dB | 4.46 dB | 8.04 dB | core_gain |
| NF, greatest in band | the specification's 5 dB | 7.38 dB | 9.07 dB | 7.54 dB | 6.12 dB | noise |
| NF at 3.1 GHz | | 5.28 dB | 6.34 dB | 4.97 dB | 4.61 dB | noise |
| NF, greatest over 10 mismatch samples | 5 dB | 7.31 to 7.47 dB | | | | noise |
| Input loop, phase and gain margin | 60 deg and 10 dB | 133.3 deg, 14.4 dB | 129.7 deg, 15.4 dB | 129.5 deg, 15.7 dB | 136.7 deg, 13.5 dB | loop |
| Supply power | 22.5 mW or less at tt | 21.62 mW | | | | supply |
| Power-down current at 85 C | 1 uA or less | 0.49 uA | stopped | stopped | 2.07 uA (1.26 V) | supply |
| Least current-source headroom | 50 mV at ss_hot and ss_cold | | 51.1 mV | 160.7 mV | | headroom |
| Header drop | | | 13.3 mV | 7.7 mV | | headroom |
| OIP3 of the output stage | +8 dBm or more at 1.14 V | not finished | +8.51 dBm | not finished | +12.41 dBm (1.26 V) | output, schematic |
| DAC code error | 1.5 % | 1.97 % (worst of 10 samples), 0.00001 % without mismatch | 0.00005 % | 0.00001 % | 0.00004 % | dac, schematic |
| Start-up ratio | 0.95 to 1.05 | 1.0002 | 1.0003 | 1.0003 | 1.0003 | startup |
| Reference current over its design value | 0.9 to 1.1 | 1.066 | 1.105 | 0.724 | 1.081 | startup |
| Reference start-up time | 10 ns or less | 3.38 ns | 5.01 ns | 3.80 ns | 2.45 ns | startup |
| Wake-up, later of both starts | 25 ns or less | 22.03 ns | 27.24 ns | 27.78 ns | 17.59 ns | wake |
| Gain in the wake bench's transient | 9 dB | 12.75 dB | 9.53 dB | 9.66 dB | 15.03 dB | wake |

The gain from X to Z comes from `signoff run signoff/lna_core.toml` and every other row but the OIP3 from `signoff run signoff/lna.toml`, both in the whole run, `make signoff`, with the core extracted and every other block from its schematic. The DAC bench simulates the DAC and the bias block alone, from their schematics. The OIP3 comes from the output stage's block bench on the schematic (`signoff sim signoff/lna.toml output`, run by `make blocks`), which had not finished at tt and ss_cold after 30 minutes. The supply runs at ss_hot and ss_cold at 85 C stopped with "timestep too small" on the loop probe's source, so the power-down current has no figure there.

S11, K, delta, the capacitance at X, the loop margins, the power at tt, the headroom, the start-up ratio and time, the DAC without mismatch and the wake bench's gain meet their targets. S21 meets the specification's 9 dB at every corner but misses the plan's 10 dB at ss_hot. The wake-up meets the specification's 40 ns but misses the plan's 25 ns at both ss corners. NF misses 5 dB at every corner, the gain from X to Z misses 11 dB at every corner, and the reference current is outside 10% at ss_cold and ss_hot. The DAC code error misses 1.5% in mismatch sample 6, which the pending list does not yet carry. The power-down current misses the plan's 1 uA and the specification's 2 uA stretch row at ff_cold and 85 C.

### Review findings

| Finding | Taken | What was built, or why not |
|---|---|---|
| RR1, G3's conflicting connections | yes | G3's 5 kohm and its bypass return to VDDS, which is clamped to VSS in power-down, and G3 has no clamp of its own. G3 and VDDS rise together, then Y. |
| RR2, clamps bypass the header-footer stack | yes, differently | The footer is removed and the header alone is budgeted. VDDS is clamped, so the header's leakage goes to VSS. The header leaks 1.30 uA of the 1.91 uA at ff, 1.14 V and 85 C on the schematic (design failures, Power-down current over 1 uA at ff and 85 C). |
| RR3, capacitance at Y | yes | Not recounted by hand. The input network was chosen by sparam runs of the whole circuit at every corner instead of the hand model. |
| RR4, S21 at 10.6 GHz | yes | RZ removed, output series peaking added, with ss_hot as the gate. S21 is 9.67 dB least at ss_hot in the whole run, under the plan's 10 dB. |
| RR5, coupling dividers | yes | Cgn and Cgp are 4 pF, Mn1's coupling capacitor 3 pF. |
| RR6, VCASN settling | yes | VCASN's 4 pF goes to VDD, and VCASN sits at VDD in power-down. |
| RR7, footer and header drops | yes | Footer removed. The headroom bench prints the header's drop, 13.3 mV at ss_hot and 7.7 mV at ss_cold in the whole run. |
| RR8, DAC headroom | yes, differently | The units are not degenerated, so the DAC's gm is 11.6 mS at tt, not 5 mS. Their least margin is 79.9 mV at ss_hot at code 8 in the whole run. The headroom bench was not run at codes 0 and 15. |
| RR9, noise terms by scaling | yes | Every term below comes from the noise bench. |
| RR10, power at ff_cold | yes | The 22.5 mW budget is held at tt, where the specification's row applies, and the whole run gives 21.62 mW there. The whole run measures the power at tt only. ff_cold drew 24.05 mW on the schematic before the DAC's reference mirror became 1:3 (`signoff sim signoff/lna.toml supply --corner ff_cold`). |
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

NF is greatest at 10.6 GHz, 7.09 dB at tt and 8.77 dB at ss_hot. The term of Mn2 and Mp2 is the largest at every point, so each attempt aims at it. The design has since changed in its header delay, bias legs, gate bypasses and the DAC's filter, and the whole run gives 7.38 dB at tt and 9.07 dB at ss_hot, where the term of Mn2 and Mp2 is still the largest at every point (the noise contributors section of the measurements document).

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

The Verilog-A model, its block benches, the model bench and the trim procedure are not built, so the iip3, iip3_mismatch and model_agreement rows have no figure and every corner runs at code 8. The extracted transistor two-tone is not built either. The output stage's OIP3 has no figure at tt, ss_cold or any crossing, because its block bench had not finished after 30 minutes, and the power-down current has none at ss_hot and ss_cold at 85 C, because the supply bench stopped there. Codes 0 and 15 were run in the DAC's own bench only, never in the whole amplifier. At the crossings (ss_bcs, ff_low_hot, sf and fs) `make blocks` runs the block benches, the core's gain and the sparam bench's operating point, and no row of the whole amplifier is judged there.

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

The review of the first cut found the output stage giving 14 to 21% of the output noise at tt, because the gain from X to Z was only 8.0 dB at 3.1 GHz and 2.9 dB at 10.6 GHz (Review of the first cut, FC5). The gate coil LG lifts the top of the band, but not the gain ahead of M4.

### Attempts at the noise figure

The first cut's noise figure did not reach 5 dB at any corner. It was attacked at tt on the schematic by the first integration, by a gate coil LG followed by a bounded random search over the core's sizes, the coils and the DAC unit, by a version of that search held to the follower's linearity and to short coupling time constants, and by variants of the last with a longer Mn1, a larger cancelling path and a larger M4. Those runs and their scripts were not kept, so no figure of them is given. The last search gave the first cut's design. The review of the first cut found its noise figure limited by the design rather than by its trim and called for a larger change of the core and its summing node (design review, FC5), which is the redesign above.
