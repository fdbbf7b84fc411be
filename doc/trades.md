# Design trades

## Core redesign

The redesign keeps the plan's topology. The input pair's current is held by a mirror, Mn2 and Mp2 run at low gm/ID, the output stage is cascoded with RD across LD, and every RF gate is biased through 5 kohm with a bypass switch for power-down and SETTLE. The design is in `ip/`, and its core is drawn by `layout/lna_core.py`. Every figure below names the run that made it and is at trim code 8, the code that the trim procedure keeps at every corner (Behavioural model, Results). The results table, and every figure that names the whole run, come from `make signoff` with the core extracted from its layout. The operating point, the choice of the input network and of the output stage, and the block bench figures come from the schematic. The noise figure attempts come from the extracted core of an earlier commit. A hand figure says so.

### Devices and currents

RF is 220 ohm (rppd, w 4 um, l 3.13 um). Every RF device is written as repeated single fingers with `rfmode=1`.

| Device | Size (single fingers, L 0.13 um) | Current at tt | gm at tt | Bias |
|---|---|---|---|---|
| Mn1 | 15 x 3 um | 1.82 mA | 14.7 mS | gate coupled from X through 3 pF, biased through 5 kohm from a local diode at 40 uA/um, fed from NBIAS through a p mirror (135 uA a leg) |
| Mp1 | 14 x 4 um | 1.82 mA | 11.1 mS | self-biased through RF |
| Mn2 | 19 x 3 um | 4.01 mA | 25.6 mS | gate coupled through 4 pF, biased from NBIAS (a diode of two 3 um fingers at 80 uA/um in the bias block) through 5 kohm |
| Mp2 | 17 x 4 um | 4.04 mA | 17.9 mS | gate coupled through 4 pF, biased from W by a 5 kohm over 7.5 kohm divider |
| Mn3 | 6 x 3 um | 1.40 mA | 8.5 mS | gate coupled from Y through 2.4 pF, biased from VDDS through 5 kohm, current from the DAC |
| DAC | 75 units of 1.1 um by 0.26 um in two fingers, 61 on at code 8 | 1.40 mA | 11.6 mS | own diode of six units, fed from NBIAS (filtered, 4 kohm and 0.5 pF) through a 1:3 p mirror |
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
| S11, greatest in band | -8 dB or less | -8.89 dB | -9.51 dB | -9.37 dB | -8.32 dB | sparam |
| S21, least in band | 11.5 dB at tt, 10 dB at the worst corner | 12.29 dB | 9.73 dB | 11.84 dB | 13.84 dB | sparam |
| Rollett K, least from 0.1 to 30 GHz | 1.3 or more at ff_cold | 16.14 | 25.32 | 21.17 | 11.79 | sparam |
| Magnitude of delta, greatest | below 1 | 0.961 | 0.962 | 0.962 | 0.961 | sparam |
| Capacitance at X at 10 GHz | 0.7 pF or less | 530 fF | 523 fF | 543 fF | 535 fF | sparam |
| Gain from X to Z at 5.2 GHz | 11 to 13 dB | 6.65 dB | 4.75 dB | 5.84 dB | 8.10 dB | core_gain |
| NF, greatest in band | the specification's 5 dB | 7.23 dB | 8.93 dB | 7.01 dB | 5.98 dB | noise |
| NF at 3.1 GHz | | 5.22 dB | 6.24 dB | 4.65 dB | 4.59 dB | noise |
| NF, greatest over 10 mismatch samples | 5 dB | 7.11 to 7.39 dB | | | | noise |
| Input loop, phase and gain margin | 60 deg and 10 dB | 133.6 deg, 14.3 dB | 129.7 deg, 15.4 dB | 132.1 deg, 14.8 dB | 137.1 deg, 13.3 dB | loop |
| Supply power | 22.5 mW or less at tt | 21.37 mW | | | | supply |
| Power-down current at 85 C | 1 uA or less | 0.44 uA | 0.09 uA | 0.09 uA | 1.93 uA (1.26 V) | supply |
| Least current-source headroom | 50 mV at ss_hot and ss_cold | | 75.6 mV | 95.4 mV | | headroom |
| Header drop | | | 12.7 mV | 10.5 mV | | headroom |
| OIP3 of the output stage | +8 dBm or more at 1.14 V | +10.67 dBm | +8.39 dBm | +8.75 dBm | +12.39 dBm (1.26 V) | output, schematic |
| DAC code error | 1.5 % | 0.83 % (worst of 10 samples), 0.00008 % without mismatch | 0.00016 % | 0.00001 % | 0.00006 % | dac, schematic |
| Start-up ratio | 0.95 to 1.05 | 1.0003 | 1.0004 | 1.0003 | 1.0003 | startup |
| Reference current over its design value | 0.9 to 1.1 | 0.977 | 0.955 | 0.960 | 1.000 | startup |
| Reference start-up time | 10 ns or less | 3.37 ns | 4.91 ns | 4.04 ns | 2.43 ns | startup |
| Wake-up, later of both starts | 25 ns or less | 21.91 ns | 27.28 ns | 27.64 ns | 17.54 ns | wake |
| Gain in the wake bench's transient | 9 dB | 12.86 dB | 9.54 dB | 11.98 dB | 15.10 dB | wake |

The gain from X to Z comes from `signoff run signoff/lna_core.toml` and every other row but the OIP3 from `signoff run signoff/lna.toml`, both in the whole run, `make test` on a clean clone of commit 6ea5878, with the core extracted and every other block from its schematic. The DAC bench simulates the DAC and the bias block alone, from their schematics. The OIP3 comes from the output stage's block bench on the schematic (`signoff sim signoff/lna.toml output`, run by `make blocks` on commit 785884a, `runs/blocks.md`).

S11, K, delta, the capacitance at X, the loop margins, the power at tt, the headroom, the OIP3 at 1.14 V, the DAC code error, the reference current, the start-up ratio and time and the wake bench's gain meet their targets. S21 meets the specification's 9 dB at every corner but misses the plan's 10 dB at ss_hot. The wake-up meets the specification's 40 ns but misses the plan's 25 ns at both ss corners. NF misses 5 dB at every corner, and the gain from X to Z misses 11 dB at every corner. The power-down current meets the specification's 2 uA stretch row at every corner but misses the plan's 1 uA at ff_cold and 85 C.

### Review findings

| Finding | Taken | What was built, or why not |
|---|---|---|
| RR1, G3's conflicting connections | yes | G3's 5 kohm and its bypass return to VDDS, which is clamped to VSS in power-down, and G3 has no clamp of its own. G3 and VDDS rise together, then Y. |
| RR2, clamps bypass the header-footer stack | yes, differently | The footer is removed and the header alone is budgeted. VDDS is clamped, so the header's leakage goes to VSS. The header leaks 1.30 uA of the 1.91 uA at ff, 1.14 V and 85 C on the schematic (design failures, Power-down current over 1 uA at ff and 85 C). |
| RR3, capacitance at Y | yes | Not recounted by hand. The input network was chosen by sparam runs of the whole circuit at every corner instead of the hand model. |
| RR4, S21 at 10.6 GHz | yes | RZ removed, output series peaking added, with ss_hot as the gate. S21 is 9.73 dB least at ss_hot in the whole run of commit 6ea5878, under the plan's 10 dB. |
| RR5, coupling dividers | yes | Cgn and Cgp are 4 pF, Mn1's coupling capacitor 3 pF. |
| RR6, VCASN settling | yes | VCASN's 4 pF goes to VDD, and VCASN sits at VDD in power-down. |
| RR7, footer and header drops | yes | Footer removed. The headroom bench prints the header's drop, 12.7 mV at ss_hot and 10.5 mV at ss_cold in the whole run of commit 6ea5878. |
| RR8, DAC headroom | yes, differently | The units are not degenerated, so the DAC's gm is 11.6 mS at tt, not 5 mS. Their least margin is 92.1 mV at ss_hot at code 8 in the whole run of commit 6ea5878. The headroom bench was run at code 15 once, at ss_hot with the earlier reference (50.2 mV, Trim DAC units), and never at code 0. |
| RR9, noise terms by scaling | yes | Every term below comes from the noise bench. |
| RR10, power at ff_cold | yes | The 22.5 mW budget is held at tt, where the specification's row applies, and the whole run of commit 6ea5878 gives 21.37 mW there. The whole run measures the power at tt only. ff_cold drew 24.05 mW on the schematic before the DAC's reference mirror became 1:3 (`signoff sim signoff/lna.toml supply --corner ff_cold`). |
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

NF is greatest at 10.6 GHz, 7.09 dB at tt and 8.77 dB at ss_hot. The term of Mn2 and Mp2 is the largest at every point, so each attempt aims at it. The design has since changed in its header delay, bias legs, gate bypasses and the DAC's filter, and the term of Mn2 and Mp2 is still the largest at every point, as the next table shows.

The table below sets the present design's terms beside the plan's corrected noise budget, whose figures are for tt at the bottom of the band. The terms come from the extracted core at trim code 8 on commit 3c3f476, the tt columns from `signoff sim signoff/lna.toml noise --corner tt --samples 0 --out build/noise_tt` and the ss_hot columns from `signoff sim signoff/lna.toml noise --corner ss_hot --samples 0 --out build/noise_ss_hot`. The bench's group is given in parentheses.

| Term (group) | Plan's budget | tt 3.1 GHz | tt 10.6 GHz | ss_hot 3.1 GHz | ss_hot 10.6 GHz |
|---|---|---|---|---|---|
| RF, not cancelled (rf) | 0.23 | 0.33 | 0.63 | 0.38 | 0.82 |
| Mn2 and Mp2 (cancelling) | 0.82 | 1.03 | 1.60 | 1.46 | 2.75 |
| Mn3 (follower) | 0.15 | 0.16 | 0.25 | 0.22 | 0.42 |
| DAC sink (dac) | 0.08 | 0.27 | 0.31 | 0.34 | 0.53 |
| Bias resistors on RF gates (gate_bias) | 0.02 | 0.07 | 0.16 | 0.08 | 0.21 |
| Bias block, Mn1's bias leg, header, clamps and switches (bias) | 0.02 | 0.03 | 0.05 | 0.04 | 0.07 |
| Output stage, M4 with its cascode, rsil and RD (output) | 0.20 | 0.21 | 0.38 | 0.39 | 0.84 |
| Coils' loss, L1, L2, LG, LD and LO (coils) | 0.10 | 0.15 | 0.32 | 0.22 | 0.50 |
| Mn1 and Mp1, not cancelled (input_pair) | | 0.07 | 0.56 | 0.08 | 0.65 |
| Series resistance of the MIM capacitors (capacitors) | | 0.00 | 0.00 | 0.00 | 0.01 |
| F - 1 | 1.6 | 2.32 | 4.28 | 3.22 | 6.79 |
| NF | 4.1 dB | 5.21 dB | 7.22 dB | 6.25 dB | 8.92 dB |

Every noise source of the bench falls in a group, and the printed groups add up to the printed F - 1 within 0.0002. The two groups not shown, the layout's dummies and the ties of floating nets, give less than 0.00005. The plan's budget has no row for Mn1 and Mp1, whose noise it takes as cancelled, nor for the capacitors. Its coil row counts L1 and L2 only. At 3.1 GHz they give 0.08 of the coils' 0.15 at tt and 0.10 of 0.22 at ss_hot.

At tt and 3.1 GHz the follower and the output stage sit at their budget. Mn2 and Mp2 run 0.21 over theirs, the DAC 0.19 over, because its units are not degenerated (11.6 mS against 5 mS), and RF 0.10 over. Mn1's bias leg gives less than 0.001. About half of the bias group at 10.6 GHz (0.026 of 0.052 at tt, 0.039 of 0.067 at ss_hot) comes from the p device of the output stage's SETTLE_N inverter (`xdut.xoutput.xmst_p`). Its path to the output was not traced. The likely one is the 16 um p bypass of M4's gate, whose gate SETTLE_N drives.

Each attempt is a patch in `design/attempts/` against `ip/lna_core.sp` and `ip/lna_dac.sp`. You run one with `design/attempt.sh design/attempts/NAME.patch BENCH CORNER`, or with `none` in place of the patch for the built design. The script applies the patch to a copy of the committed project, draws the core, runs `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` and keeps the printout in `runs/attempts/NAME/BENCH_CORNER.log`, whose first lines give the commit and the exact command. Every record below was made on commit bb9f435, from the extracted core at code 8. In the table, the NF and the term come from `noise_tt.log` and `noise_ss_hot.log` in the record's folder, and the sparam rows from `sparam_tt.log`, `sparam_ss_hot.log`, `sparam_ss_cold.log` and `sparam_ff_cold.log`.

| Attempt, record folder | Change | NF greatest, tt / ss_hot | Mn2 and Mp2 at 10.6 GHz, tt / ss_hot | sparam rows missed | Why it fell short |
|---|---|---|---|---|---|
| Built, `runs/attempts/built` | | 7.09 / 8.77 dB | 1.54 / 2.65 | S21 9.94 dB at ss_hot | |
| 1, `runs/attempts/nf_wider_cancelling_path` | Mn2 25, Mp2 22 and Mn3 8 fingers (from 19, 17 and 6), XMref_s 1.2 um (from 0.9 um) so that I3 scales with them | 6.97 / 8.60 dB | 1.38 / 2.38 | S11 -7.99 dB at ff_cold | The term fell by a quarter at 3.1 GHz (0.77 at tt) but by a tenth at 10.6 GHz. The added capacitance at X (594 fF against 516 fF at 10 GHz, tt) took the gain from the source to X at 10.6 GHz from -2.52 to -3.56 dB, and the input pair's term rose to 0.58. The supply current rose from 17.6 to 19.5 mA at tt. |
| 2, `runs/attempts/nf_wider_mn2` | Mn2 25 and Mn3 7 fingers, Mp2 unchanged, XMref_s 1.05 um | 6.91 / 8.78 dB | 1.42 / 2.60 | S21 9.66 dB at ss_hot | Mp2 carries Mn2's larger current at its old width and needs more VSG, so W sits at 0.28 V at ss_hot instead of 0.37 V. There the gain from X to Z at 10.6 GHz fell from 6.62 to 6.40 dB and the output stage's term rose from 0.80 to 0.89, so NF at ss_hot did not improve. |
| 3, `runs/attempts/nf_longer_rf` | RF l 3.59 um (about 250 ohm, from 220 ohm), XMref_s 0.82 um so that I3 falls to keep the cancellation | 7.38 / 9.10 dB | 1.74 / 2.99 | none | The terms of RF and of Mn2 and Mp2 fell at 3.1 GHz but rose at 10.6 GHz (0.70 and 1.74 at tt). The gain from the source to X at 10.6 GHz fell from -2.52 to -2.94 dB at tt, while the gain from X to Z rose by only 0.10 dB. The cause of the loss at X was not traced. |

The rows are judged against the limits in `signoff/lna.limits.toml` (S21 9 dB, S11 -7 dB, K 1), which every run met at every corner, and against the targets (S11 -8 dB or less, S21 11.5 dB at tt and 10 dB at every corner). A corner that the table does not name met both. The built design already misses 10 dB of S21 at ss_hot on the extracted core, and attempts 1 and 3 reach it (10.01 and 10.06 dB).

None of the attempts was kept. A 5 dB NF needs F - 1 of 2.16 across the band. Every attempt brings NF at 3.1 GHz at tt under 5 dB (4.73, 4.84 and 4.95 dB), but the term of Mn2 and Mp2 alone exceeds 2.16 at ss_hot and 10.6 GHz in every attempt.

A fourth attempt used the trim range. The model shows that the code moves the intercept by less than 0.5 dB at every corner (Behavioural model, Results), so the code is free to serve the noise figure if it helps. At ss_hot, code 0 gives 8.82 dB and code 15 gives 9.03 dB (`runs/attempts/nf_trim_code_0` and `runs/attempts/nf_trim_code_15`, commit 5b3d81c, extracted core), against 8.93 dB at code 8 in the whole run of commit 6ea5878. From code 0 to code 15 the term of Mn2 and Mp2 at 10.6 GHz falls from 2.90 to 2.70 as the follower carries more of the cancelling current, while the terms of the input pair, the DAC, the follower and the output stage rise by 0.53 together. The trim can move NF by 0.2 dB, far short of the 3.9 dB by which ss_hot misses, so the trim keeps its rule and mid-scale.

### What is not shown

Every corner runs at code 8, which the trim procedure keeps because the model's intercept moves by less than 0.5 dB over the codes (Behavioural model, Results). Codes 0 and 15 were run in the whole amplifier's noise bench at ss_hot (Noise figure attempts), in the model bench at every corner, and once in the headroom bench, code 15 at ss_hot (Trim DAC units). The DAC's own bench holds Z at 0.45 V. The model bench reads the DAC at Z's running level, where the code law is 1.5 to 2.2% off and the steps within 0.13 LSB of one LSB (design failures, DAC code law off at Z's running level). At the crossings (ss_bcs, ff_low_hot, sf and fs) `make blocks` runs the block benches, the core's gain and the sparam bench's operating point (`runs/blocks.md`), and no row of the whole amplifier is judged there. The model bench is not run at the crossings.

### Bias reference over corners

This study was made on commit a2a02dc, before the header delay and the wider bias legs. "Committed design" below means that commit, and "built design" means commit 4176820, which is that commit with attempt 2 and the bias block's wire loads. Attempt 2's reference and the wire loads were then carried onto the bias block with the header delay, and its figures are at the end of this section.

The constant-gm reference holds gm of Mn1 near 1/Rref, so its branch goes as 2/(mu Cox (W/L) Rref^2) and follows both the mobility and the resistor. The table moves one part of a corner away from tt at a time, with every other part at tt. Each figure is Mn2's settled current from the startup bench on the committed constant-gm design (`signoff sim design/reference_corners.toml startup --corner NAME`, extracted core, code 8).

| Part moved from tt | Corner in the run | Branch (uA) | Over tt |
|---|---|---|---|
| None | tt | 53.28 | 1.000 |
| rppd wcs, +10% | res_wcs | 46.44 | 0.872 |
| rppd bcs, -10% | res_bcs | 62.12 | 1.166 |
| -20 C | cold | 44.18 | 0.829 |
| 85 C | hot | 66.88 | 1.255 |
| MOS ss | mos_ss | 51.96 | 0.975 |
| MOS ff | mos_ff | 54.56 | 1.024 |
| Supply 1.14 V | low_vdd | 51.82 | 0.973 |
| Supply 1.26 V | high_vdd | 54.66 | 1.026 |

At ss_cold the higher mobility at -20 C takes 17% and the wcs Rref 13%. The slow MOS and the lower supply take about 3% each, the latter because the reference's mirrors have no cascode and lose headroom at 1.14 V. The product of the four parts, 0.686 of tt, is within 1% of the 36.19 uA that the whole corner gives (0.724 of 50 uA). At ss_hot the lower mobility at 85 C adds 26% against the same resistor and supply losses, which gives 55.27 uA (1.105), and at ff_cold the bcs Rref and the mobility at -20 C nearly cancel (54.06 uA, 1.081). These three are from `signoff sim signoff/lna.toml startup --corner NAME`. Mobility with temperature is the largest cause at both ss corners, and the resistor corner the next.

A branch that goes as 1/R of one kit resistor keeps that resistor's corner. rppd moves by 10% each way (234 and 286 against 260 ohm/sq), which is the whole window, and rsil (6.02 to 7.98 against 7 ohm/sq) and rhigh (1020 to 1700 against 1360 ohm/sq) move more, so no series mix of them moves less than rppd alone. A weak-inversion beta multiplier (n VT ln K / R) with rsil, whose 3100 ppm/K nearly cancels the thermal voltage's 1/T, would be flat in temperature. By the kit's sheet resistances and coefficients it would still give 0.87 of tt at ss_cold and 1.15 at ff_cold, a spread of 1.33 where the window allows 1.22 whatever the design value, so it was not run. A bandgap-style sum of a PTAT and a CTAT current also goes as 1/R, and gains over rppd alone only if its CTAT term moves with the process.

The MOS threshold is what moves against the resistor in the signed-off corners, because ss is paired with wcs resistors and ff with bcs. A MOS gate-source voltage across rppd therefore keeps its current, provided the MOS runs near the density where its VGS hardly moves with temperature. The built reference works this way. Mvt (1 um by 1 um) carries a quarter of a branch at about 12 uA/um, and its VGS, which is the voltage across Rref and the bench's SREF reading, is 0.547 V at tt. It is 7.0% higher at ss_hot, 5.3% higher at ss_cold and 6.7% lower at ff_cold, while Rref, read as SREF over half of Mn2's current, moves by +9.4%, +7.2% and -8.9%.

The attempts were run with `design/attempt.sh design/attempts/NAME.patch BENCH CORNER` on a copy of the committed project, with the core drawn and extracted, at code 8. Their printouts are kept in `runs/attempts/NAME/`.

| Attempt | Change | tt | ss_hot | ss_cold | ff_cold | Start-up time |
|---|---|---|---|---|---|---|
| 1, vgs_reference | Constant-gm core replaced by Mvt's VGS over 22 kohm of rppd, start-up also turned off by SREF through a 0.5 um by 0.5 um NMOS, NBIAS and VB4 legs 7% wider | 48.83 uA (0.977) | 47.74 (0.955) | 47.98 (0.960) | 49.98 (1.000) | 1.87 to 3.57 ns |
| 2, vgs_reference_su1u | As 1, with the SREF-driven NMOS at 1 um by 1 um | 48.83 (0.977) | 47.74 (0.955) | 47.98 (0.960) | 49.98 (1.000) | 1.78 to 3.50 ns |

Both meet the startup_current and startup_time rows at every corner. Mn2 carries one branch, Mp2 feeds VN three quarters of one, Mn1 takes half and Mvt the remaining quarter, and Rref carries half. Mvt's quarter is the difference of two mirrored currents, so a mirror error reaches the branch three times over, which is most of the 4.5% between ss_hot and ff_cold. Rref carries half a branch rather than a quarter so that SREF's pole stays fast against VP's. With a quarter, a trial in a block-level deck that is not kept in the project rang for tens of nanoseconds after the release. The branch rings once after the release. In the built design at ff_cold it reaches 58.5 uA 2 ns after the release, falls to 11.4 uA at 4 ns and stays within 2% of its final value from about 12 ns, while the constant-gm core overshot to 82 uA and came within 2% only after about 20 ns (the startup runs' own waveforms). The start-up time row reads the first crossing of 90% and so does not see the dip. The start-up senses SREF as well as VN, because VN falls again when the current is too high (Mvt then takes all of Mp2's current), and a start-up that senses VN alone can hold VP low in that state.

The other rows with the attempts, against the committed design, are below (attempt 2's records, which equal attempt 1's to the printed digits in sparam and headroom; before from `signoff sim signoff/lna.toml BENCH --corner NAME`, extracted core, code 8).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S11 greatest in band, before / after (dB) | -8.99 / -8.99 | -9.65 / -9.65 | -9.53 / -9.49 | -8.39 / -8.38 |
| S21 least in band, before / after (dB) | 12.49 / 12.42 | 9.94 / 9.87 | 10.53 / 12.15 | 14.02 / 13.98 |
| Supply current in sparam's operating point, before / after (mA) | 17.57 / 17.31 | 16.57 / 15.57 | 11.13 / 15.15 | 19.39 / 19.25 |
| Least current-source headroom, before / after (mV) | | 51.1 / 75.6 | 160.7 / 95.4 | |

The current moves most at ss_cold, where the amplifier now draws 4 mA more and S21 rises by 1.6 dB. At ss_hot the 14% lower current costs 0.07 dB of S21 and gives the bias mirrors 25 mV more headroom.

The supply bench often fails its first time step from the power-down operating point ("Timestep too small" 0.2 to 0.4 ps into the run, at the branch of the input loop's source), and whether it does depends on details that do not move the operating point. The attempts' operating points at tt equal the committed design's to 0.1%, and the same circuit converges or fails with the start-up's SREF-driven NMOS at 0.5 um or 1 um, or with the wire loads added. The committed design fails it too, at ss_cold.

| Supply run | Committed design | Attempt 1 | Attempt 2 | Built |
|---|---|---|---|---|
| tt | 20.37 mW | failed | failed | 19.95 mW |
| tt at 85 C | 25.09 mW, 0.47 uA in power-down | 20.48 mW, 0.43 uA | 20.48 mW, 0.43 uA | 20.49 mW, 0.43 uA |
| ss_hot | not run | not run | failed | 16.28 mW, 0.09 uA |
| ss_cold | failed | not run | failed | failed |
| ss_cold at 85 C | 17.47 mW, 0.10 uA | not run | failed | 16.28 mW, 0.09 uA |
| ff_cold | 24.24 mW | not run | 23.96 mW | failed |
| ff_cold at 85 C | 34.87 mW, 2.00 uA | not run | 25.11 mW, 1.86 uA | 25.11 mW, 1.86 uA |

Each entry is from `signoff sim signoff/lna.toml supply --corner NAME` (the attempts through `design/attempt.sh`). The power row holds at tt alone and the power-down row at 85 C, so the built design gives every figure that a row reads, and no row reads the failed runs. Attempt 2 differs from attempt 1 only in the size that let the built design converge at tt, and it is the one carried onto the branch, with the wire loads below. The power-down current at ff_cold and 85 C now meets the 2 uA stretch row. Its fall was not traced.

The built design keeps the other rows that were run. The input loop's phase margin is 133.5 degrees at tt and 132.0 degrees at ss_cold (`signoff sim signoff/lna.toml loop --corner NAME`). The DAC's code error is 1.12% in the worst of its 10 mismatch samples at tt, against 0.99% before, because the reference's own mismatch now moves NBIAS (`signoff sim signoff/lna.toml dac --corner tt -j 1`), and without mismatch it stays under 0.0001% at every corner. The wake bench did not finish inside signoff's 30 minutes at tt, for the committed design or the built one, on a loaded machine. Its settled case had finished, and the bench's own measurement applied to that case alone gives 70.1 ns and 12.66 dB for the built design against 64.8 ns and 12.80 dB before, so the wake-up, already missed, is about 5 ns longer at tt. The noise bench was not run.

The reference now depends on the MOS and the resistor moving together. At the crossings, with the resistors against the MOS, the built design gives 61.55 uA (1.231) at ss_bcs (ss MOS, bcs resistors, 1.14 V, -20 C) and 50.08 uA (1.002) at ff_low_hot (ff MOS, bcs resistors, 1.14 V, 85 C), against 48.37 uA and 77.94 uA for the constant-gm core (`signoff sim design/reference_corners.toml startup --corner NAME`). No row is judged there, but a process in which the MOS and rppd corners do not track would take the current up to about 23% from its design value.

The bias block draws 537.7 uA at tt against 541.5 uA before (bias bench), both over the plan's 0.4 mA for the bias, the reference and the DAC's reference together. The NBIAS and VB4 legs take 430 uA of it. The reference's own three branches take about 110 uA, where the constant-gm core took 108 uA.

The bias block's inner nets had no wire loads (first-cut review, FC12). The block is not drawn, so they are estimated for a block of about 120 um by 80 um placed against the core (about 250 um by 290 um as drawn), wired in the core's style of 0.3 um tracks at about 0.1 fF/um with their neighbours (the kit's extraction rules give 0.075 fF/um to the substrate for such a Metal2 track). The runs between the blocks stay in `lna_top`.

| Net | Run inside the block | Load |
|---|---|---|
| VP | along both PMOS mirror rows, 133 fingers | 20 fF |
| VN | inside the reference | 5 fF |
| SREF | inside the reference | 5 fF |
| NBIAS | along Mpn's 61 drains, then to the block's edge | 15 fF |
| VB4 | along Mpv's 45 drains, then to the edge | 10 fF |
| PWR_N | from the enable driver to the edge, a wide track | 15 fF |
| SETTLE | from the settle driver to the edge | 10 fF |

The figures at tt before and after the loads are below, with the committed constant-gm design for reference. The middle column is attempt 1's record (`runs/attempts/vgs_reference/`), and the last is the built design (`signoff sim signoff/lna.toml startup --corner tt` and `signoff sim signoff/lna.toml bias --corner tt`).

| Figure at tt | Constant-gm, no loads | New reference, no loads | New reference, with loads |
|---|---|---|---|
| Reference branch, startup bench | 53.28 uA | 48.83 uA | 48.83 uA |
| Start-up time from the stuck state | 2.54 ns | 2.51 ns | 2.52 ns |
| Bias bench i_ref (Mn1, half a branch in the new reference) | 54.26 uA | 23.50 uA | 23.50 uA |
| NBIAS leg current | 250.3 uA | 245.8 uA | 245.8 uA |
| Bias block current | 541.5 uA | 537.7 uA | 537.7 uA |
| M4 current | 8.78 mA | 8.64 mA | 8.64 mA |
| NBIAS settled within 1% after EN | 11.32 ns | 9.74 ns | 11.87 ns |
| VB4 settled within 1% after EN | 48.07 ns | 52.53 ns | 52.18 ns |
| PWR_N fall after EN | 0.659 ns | 0.659 ns | 0.662 ns |
| PWR_N rise after EN falls | 0.716 ns | 0.716 ns | 0.720 ns |

The loads add 2.1 ns to NBIAS's settling and under 0.01 ns to PWR_N's edges. VB4 settles about 4 ns later with the new reference than with the constant-gm core, with or without the loads.

#### On the bias block with the header delay

The reference core, the SREF-driven start-up device and the wire loads are as in attempt 2. The NBIAS leg keeps twice what its diodes need, now 124 fingers for 500 uA, and the VB4 leg has 45. The block is taken as about 120 um by 100 um for the longer rows, so VP's and NBIAS's loads are 30 fF and 25 fF. Before is the design with the constant-gm core (`design/attempt.sh none BENCH CORNER` on commit 472857b, records in `runs/attempts/built/`, and the whole run of that commit), and after is `signoff sim signoff/lna.toml BENCH --corner NAME` on the design with the new reference, both with the core extracted, at code 8.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Reference branch over 50 uA, before / after | 1.066 / 0.977 | 1.105 / 0.955 | 0.724 / 0.960 | 1.081 / 1.000 |
| Start-up time from the stuck state, before / after (ns) | 3.38 / 3.37 | 4.98 / 4.91 | 3.79 / 4.04 | 2.45 / 2.43 |
| S21 least in band, before / after (dB) | 12.44 / 12.39 | 9.88 / 9.81 | 10.46 / 11.94 | 13.98 / 13.96 |
| S11 greatest in band, before / after (dB) | -8.85 / -8.84 | -9.46 / -9.45 | -9.35 / -9.31 | -8.28 / -8.28 |
| Wake-up, later of both starts, before / after (ns) | 21.91 / 21.91 | 27.28 / 27.28 | 27.66 / 27.65 | 17.53 / 17.55 |
| Gain in the wake bench, before / after (dB) | 13.02 / 12.92 | 9.83 / 9.59 | 9.95 / 12.04 | 15.27 / 15.18 |

At tt the bias bench gives 499.5 uA in the NBIAS leg against 500.6 uA, 791.1 uA for the block against 791.4 uA, 8.65 mA in M4 against 8.79 mA, and PWR_N's fall 12.59 ns after EN as before. NBIAS settles within 1% 8.7 ns after EN against 13.4 ns, and VB4 47.2 ns against 40.4 ns, which the core does not wait for because the header and SETTLE do. The wake-up is unchanged at every corner, because it is set by the header and settle delays. S21 and the wake bench's gain fall by up to 0.25 dB at ss_hot, where the branch is now 4.5% low, and rise by 1.5 to 2.1 dB at ss_cold, where it was 28% low.

### Trim DAC units

Each DAC unit, the six of the diode included, is 1.1 um by 0.26 um in two fingers that share the drain. The size is set by the code error under mismatch, the capacitance at Z and the headroom at ss_hot. The normalisation to codes 0 and 15 removes whatever moves every unit alike (the reference diode, the p mirror, XMref_s and NBIAS itself), so only the units' own spread counts, and each code's error is about 0.045 times a unit's current spread. The kit's threshold spread of 3.9 mV um over the root of the area gives 12.9 mV for the former 0.7 um by 0.13 um unit and 7.3 mV for the new one, and a scratch deck of 100 units in each of four samples, which is not kept, read 10.7% and 6.5% of current. By a hand estimate that draws the unit sums, the worst of ten samples is then about 1.2% before and 0.73% after.

Scaling W and L together (1.4 um by 0.26 um) buys the spread at twice the capacitance. At 0.13 um the kit's threshold is about 0.12 V higher than at 0.26 um, so the longer unit runs at a higher gm/ID and gives back 17 mV of Vdsat at ss_hot that the design does not need. A longer unit of less width keeps the Vdsat instead, and two fingers sharing the drain carry about a quarter less capacitance than one finger of the same width (0.55 against 0.76 fF for 1.05 um at 0.26 um in the scratch deck). Fewer, wider units for the fixed part were not taken. Its spread depends on its total area and its capacitance on its total width, so they would save only a few fF of junction sidewall, while a width other than the diode's would add a systematic error that moves with the corner. The DAC is not drawn, so a common-centroid arrangement of the slices is left to its layout, and the benches see random mismatch alone.

The candidates below were run on working copies of `ip/lna_dac.sp` that are not kept, with the decoupling as it was and XMref_s between 0.817 and 0.9 um, which moves neither the code error nor the capacitance. The code error and dac_cout_ff come from `signoff sim signoff/lna.toml dac --corner tt --samples 10 -j 1` (schematic DAC and bias block). The margins are the DAC units' own VDS minus Vdsat from `signoff sim signoff/lna.toml headroom --corner ss_hot` (schematic DAC with the extracted core), at code 8 and, with a copy of `trim/codes.sp` that sets code 15 at ss_hot and is not kept, at code 15.

| Unit | Code error, 10 samples | dac_cout_ff at tt | Margin at ss_hot, code 8 / code 15 |
|---|---|---|---|
| 0.7 x 0.13 um, one finger (before) | 0.35 to 1.97% | 50.7 fF | 79.9 / 50.4 mV |
| 1.0 x 0.30 um, two fingers | 0.17 to 0.75% | 51.9 fF | 64.3 / 33.2 mV |
| 1.1 x 0.26 um, two fingers (built) | 0.17 to 0.85% | 56.6 fF | 80.3 / 50.2 mV |
| 1.2 x 0.26 um, two fingers | 0.17 to 0.85% | 61.0 fF | 87.4 / 57.4 mV |
| 1.2 x 0.30 um, two fingers | 0.15 to 0.72% | 60.9 fF | 77.7 / 46.5 mV |
| 1.4 x 0.35 um, two fingers | 0.14 to 0.62% | 69.3 fF | 76.8 / 45.2 mV |

The built unit is the one with the least capacitance that keeps the DAC's margin at code 15 at ss_hot, 50 mV, as before. The trim may pick any code, and the headroom row is judged at the trimmed code. The 1.0 um unit adds almost no capacitance but leaves 33 mV there. XMref_s is 0.825 um, because the long units lose less current between the diode's drain and Z than the short ones did. Z's operating point moves by +0.3 mV at tt, -0.7 mV at ss_hot and +0.6 mV at ss_cold (sparam and wake benches below), which puts I3 within 0.5% of its former value. The dac bench, which holds Z at 0.45 V, reads 0.8 to 1.2% less at every corner.

The units' gates put about 80 fF more on DG and 25 fF more on G3. With the decoupling unchanged, DG reached 98.6% and G3 97.9% of their final values at tt when PWR_N fell, against 99.3% and 99.1% before, and G3 only 94.8% at ss_cold, where the switch passes DG (now near 0.59 V rather than 0.71 V) slowly. DG's capacitor was therefore cut from 14 to 12 um square and the slice capacitors to 2.2, 3.0, 4.2 and 5.0 um square, which restores the order. These levels come from a scratch deck of the bias block and the DAC with EN stepped (`signoff sim` of that deck at tt and ss_cold, not kept). The gates' capacitors also hold the units' gates against their own Cgd, and the smaller ones let Z's swing reach the gates. This adds about 0.2 mS of loss at Z (gz_10g_ms) and costs 0.06 to 0.07 dB of S21 against the full capacitors, which gave 12.413 and 9.855 dB at tt and ss_hot on a working copy (`signoff sim signoff/lna.toml sparam --corner NAME`, extracted core).

| Figure | Before | After | Run |
|---|---|---|---|
| Code error, worst and best of 10 samples at tt | 1.97% (sample 6), 0.35% (sample 1) | 0.85% (sample 10), 0.17% (sample 9) | `signoff sim signoff/lna.toml dac --corner tt --samples 10 -j 1` |
| dac_cout_ff at tt, ss_hot, ss_cold, ff_cold | 50.70, 51.73, 50.90, 50.09 fF | 55.59, 56.30, 55.35, 55.40 fF | `signoff sim signoff/lna.toml dac --corner NAME --samples 0` |
| dac_gm_ms at tt, ss_hot, ss_cold, ff_cold | 8.81, 7.23, 6.88, 10.45 mS | 8.70, 7.20, 6.76, 10.31 mS | the same |
| Slice step to 99% (dac_settle_ns) at tt and ss_cold | 2.87, 4.47 ns | 2.62, 6.00 ns | the same |
| Least headroom at ss_hot and ss_cold | 51.1, 160.7 mV | 51.1, 160.7 mV | `signoff sim signoff/lna.toml headroom --corner NAME` |
| DAC units' margin at ss_hot and ss_cold | 79.9, 163.5 mV | 80.3, 183.3 mV | the same |
| S21, least in band, at tt and ss_hot | 12.436, 9.885 dB | 12.342, 9.797 dB | `signoff sim signoff/lna.toml sparam --corner NAME` |
| Z at tt and ss_hot | 0.3892, 0.3146 V | 0.3895, 0.3139 V | the same |
| NF, greatest in band, at tt and ss_hot | 7.222, 8.917 dB | 7.230, 8.914 dB | `signoff sim signoff/lna.toml noise --corner NAME --samples 0` |
| DAC's share of F - 1 at 3.1 GHz, tt and ss_hot | 0.265, 0.339 | 0.267, 0.319 | the same |
| Wake-up and gain at ss_cold | 27.655 ns, 9.95 dB | 27.653 ns, 9.90 dB | `signoff sim signoff/lna.toml wake --corner ss_cold` |
| DG, G3 and the sink at PWR_N's fall, tt | 99.3, 99.1, 95.9% | 99.3, 99.1, 96.6% | scratch deck |
| DG, G3 and the sink at PWR_N's fall, ss_cold | 100.8, 100.6, 105.9% | 101.0, 99.0, 103.4% | scratch deck |

The dac bench runs the DAC and the bias block from their schematics, and the sparam, noise, headroom and wake figures come from the schematic DAC with the extracted core, at code 8. Before is commit 472857b. The wake-up at ss_cold is unchanged and still misses the plan's 25 ns, where the header delay alone is 16 ns. The wake bench was run at ss_cold only. The slower slice step at ss_cold comes from the lower DG and does not matter for static trim pins.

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
