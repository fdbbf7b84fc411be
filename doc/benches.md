# Start-up, wake-up, loop and output benches

These benches show that the bias reference starts, that the amplifier wakes from power-down within the specification's 40 ns, that the shunt-feedback input loop is stable, and what intercept the output stage and the whole amplifier reach. Each is a plain ngspice deck in `benches/` or `benches/blocks/` with a Python measurement beside it, and you run one at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. Every figure of the first three is at trim code 8, with the core extracted from its layout and every other block simulated from its schematic. The output bench simulates the output stage and the bias block alone, from their schematics. The start-up, wake-up and loop figures come from the whole run on a clean clone of commit 6ea5878 (`make test`, which runs `signoff run signoff/lna.toml`).

## Start-up

`benches/startup.sp` runs one transient with three cases in turn.

| Case | Timing | What is read |
|---|---|---|
| Supply ramp | VDD rises from 0 V over 10 us with EN following it | voltage across Rref at the end of the ramp (10 us) |
| EN edge | EN low from 10.5 to 11.5 us on the settled supply | voltage across Rref 100 ns after the edge |
| Forced stuck state | switches in the testbench hold VP at VDD and VN at 0 V from 12 us, with EN high, and release both at 12.5 us | current of the reference device Mn2 up to 13.5 us |

The locked startup row takes the ratio of the first two readings. `benches/startup_release.py` reads the third case. It takes the settled current as the mean over the last 200 ns, and the start-up time from the release to the first crossing of 90% of that current. The reference must carry less than 10% of its current at the release, or the force is taken as broken and the run fails. A reference that does not start, or is still moving at the end, gets the whole 1 us window as its time. The design value of the branch current is 50 uA at every corner, as the bias block is sized, and it is stated once in the deck. The deck tightens the charge and current tolerances (chgtol 1e-16, abstol 1e-13), because at the default ones the EN-edge case stopped on a time step too small at ss_cold (see the design failures).

| Corner | Ratio | Settled current | Over 50 uA | Start-up time |
|---|---|---|---|---|
| tt | 1.0003 | 48.83 uA | 0.977 | 3.37 ns |
| ss_hot | 1.0004 | 47.74 uA | 0.955 | 4.91 ns |
| ss_cold | 1.0003 | 47.98 uA | 0.960 | 4.04 ns |
| ff_cold | 1.0003 | 49.98 uA | 1.000 | 2.43 ns |

The project's rows hold the current within 10% of its design value (startup_current) and the start-up time to 10 ns (startup_time) at every corner, and both are met with the reference that sets a MOS gate-source voltage across rppd (design trades, Bias reference over corners). The constant-gm reference before it gave 0.724 of 50 uA at ss_cold and 1.105 at ss_hot.

The planted fault `tests/faults/startup_gate_grounded.patch` ties the start-up device's gate to VSS. The whole run applied it to a copy and reported `caught by spec:startup_time: 999.95 ns (at most 10) at tt; 4 values from 999.95 to 999.95, 4 outside`, so the reference stayed stuck for the whole window at all four corners.

## Wake-up

`benches/wake.sp` runs two transients in its `.control` block.

| Case | Start | Power-down before the EN edge | Run after the edge |
|---|---|---|---|
| Settled start | the operating point with the supply up and EN low | 22 ns | 80 ns |
| Discharged start | every node at 0 V, the supply ramped over 1 ns | 4 ns | 80 ns |

The operating point with EN low is the state that a long power-down settles to, so the settled start needs no long run in power-down, and the drift check below confirms that it is at rest. The 5.2 GHz, -40 dBm tone starts 1 ns before the edge. The deck integrates with the trapezoidal rule at a relative tolerance of 1e-3. Gear at that tolerance takes about 12 steps a period and damps the tone by 0.6 dB, and gear at 1e-4 takes four times as long for the same figures (see the comparison below).

`benches/wake_envelope.py` demodulates the output from 3 ns before the edge and prints:

| Figure | Meaning |
|---|---|
| t_wake_ns | the later of the two cases' times from the EN edge until the envelope stays within 1 dB of its final value |
| gain_db | the lower of the two cases' final gains, against the available source power |
| pd_drift_max_mv | the largest drift of a coupled node over the last tenth of the settled start's power-down |
| pd_NODE_v, run_NODE_v | each coupled node's power-down level and its running level (mean over the last 10 ns) |
| node_max_v, node_min_v | the highest and lowest voltage of any saved core or output node from the edge on, with the node and case named in the log |

The coupled nodes are X, Y, F, W, Z, G3, GN2, GP2, M4's gate, VB4 and NBIAS. The run fails if a coupled node drifts more than 1 mV over the last tenth of power-down, or if the envelope still moves more than 0.2 dB over the final 10 ns, because either would make the case's start or its final value untrue. The internal node names are listed once, at the top of the `.control` block.

In power-down every coupled node rests at 0 V. After the EN edge the bias block starts first, PWR_N falls about 13 ns later (16 ns at the ss corners) and turns the core on into a settled bias, and SETTLE falls about 8 ns after PWR_N.

| Corner | t_wake, settled | t_wake, discharged | Gain (lower case) | Highest node | Lowest node |
|---|---|---|---|---|---|
| tt | 21.91 ns | 21.91 ns | 12.86 dB | 1.205 V (G3) | -0.087 V (RFOUT) |
| ss_hot | 27.28 ns | 27.27 ns | 9.54 dB | 1.140 V (G3) | -0.054 V (RFOUT) |
| ss_cold | 27.64 ns | 27.62 ns | 11.98 dB | 1.143 V (M4 drain) | -0.060 V (RFOUT) |
| ff_cold | 17.54 ns | 17.54 ns | 15.10 dB | 1.270 V (G3) | -0.183 V (RFOUT) |

The figures come from the whole run of commit 6ea5878 (`signoff run signoff/lna.toml`, wake bench) with the extracted core at code 8. G3 rises 5 mV above the supply at tt and 10 mV at ff_cold for a moment as SETTLE falls, through Cy. The lowest node is RFOUT, which swings below 0 V through Co while the output stage wakes. The gain in the final 10 ns lies up to a few tenths of a dB under the sparam bench's S21 at 5.2 GHz, because Mn2's and Mp2's gates are still creeping through their 5 kohm resistors. The wake-up time is set by SETTLE's fall, where the envelope steps from about -3 dB to within 0.6 dB, so it does not move with that tail.

The integration was checked against the sign-off's own setting, gear at 1e-4, with `design/attempt.sh design/attempts/wake_gear_reltol_1e-4.patch wake tt` (record in `runs/attempts/wake_gear_reltol_1e-4/wake_tt.log`). It gave a wake-up of 22.02 ns and a gain of 12.68 dB, against 22.03 ns and 12.75 dB from the bench's own setting at tt, and took about eight times as long on a loaded machine.

## Input loop

`ip/lna_top.sp` carries a loop probe in the feedback net between the core's end of RF (F_CORE) and the feedback coil (F): a 0 V source in series and a 0 A current source into F. Both have zero AC value, so every other bench sees one node. `benches/loop.sp` instantiates lna_top and uses `alter` to inject 1 V through the series source, then 1 A through the shunt source, and writes the probe readings. `benches/loop_margins.py` combines them into the return ratio by Tian's method and prints the phase margin at every 0 dB crossing (pm_deg is the least) and the gain margin wherever the return ratio crosses the negative real axis (gm_db is the least). The run fails if the loop gain never reaches 0 dB, which would mean the probe is not in the loop, or if it is still above 0 dB at the top of the sweep.

The measurement is proved on `tests/cases/loop_known.sp`, a three-pole loop (10 MHz, 1 GHz, 5 GHz, DC gain 100 with loading on both sides of the probe), whose margins from the formula are 46.48 deg and 16.50 dB.

| Corner | pm_deg | 0 dB crossing | gm_db | -180 deg crossing | Loop gain in band, greatest |
|---|---|---|---|---|---|
| tt | 133.61 | 0.369 GHz | 14.29 | 12.46 GHz | -4.72 dB |
| ss_hot | 129.71 | 0.255 GHz | 15.43 | 12.29 GHz | -6.20 dB |
| ss_cold | 132.10 | 0.303 GHz | 14.82 | 12.32 GHz | -5.46 dB |
| ff_cold | 137.09 | 0.561 GHz | 13.34 | 12.61 GHz | -3.40 dB |

Each corner has one 0 dB crossing and one -180 deg crossing. The 0 dB crossing is the low one that Cblk and the bias networks set, so pm_deg does not judge the band. The gain margin above the band is the figure that does, and it is least at ff_cold. The plan's 60 deg and 10 dB are met at every corner.

## Output stage

`benches/blocks/output.sp` simulates the output stage from its schematic with the bias block held enabled and the estimated wire loads of both, and drives Z from the follower's 40 ohm. It reads the operating point, then the gain from Z to RFOUT and the capacitance into Z from 3.1 to 10.6 GHz, and then runs a two-tone transient with 0.1 V a tone at 5.20 and 5.21 GHz. `benches/blocks/two_tone.py` correlates RFOUT with each tone and each third-order product (5.19 and 5.22 GHz) over the saved window, and prints the mean output power a tone and the lower of the two sides' intercepts. No row judges the bench. `make blocks` runs it at the four corners and the crossings, and tables its figures in `runs/blocks.md`.

| Figure | Meaning |
|---|---|
| i_m4_ma | current that the stage draws from its own supply, which is M4's |
| v_drain, v_gate | the cascode's drain D and M4's gate G at the operating point |
| gain_3g1_db, gain_5g2_db, gain_10g6_db | small-signal gain from Z to RFOUT |
| gain_spread_db | greatest less least of that gain over the band |
| cin_max_ff | greatest capacitance into Z over the band |
| pout_tone_dbm | output power a tone into 50 ohm, mean of the two tones |
| oip3_dbm | output intercept, the lower of the two sides |

The transient runs 110 ns at a 5 ps step and saves the last 100 ns, exactly one period of the 10 MHz beat. Every tone and product then has a whole number of cycles in the window, so no window function is needed. The measurement refuses a window more than 0.1% away from a whole number of beats, because each tone would then leak into the products at about -60 dBc.

At 0.1 V a tone the stage is already compressed by about 0.5 dB, so the bench reads the intercept a few tenths of a dB low, which is the safe side against the plan's +8 dBm. At ss_hot, half the drive gave -12.21 dBm a tone against -6.75 dBm (5.46 dB less for 6.02 dB less drive) and an intercept of +8.91 dBm against +8.51 dBm (`design/attempt.sh design/attempts/output_two_tone_half_drive.patch output ss_hot`, record in `runs/attempts/output_two_tone_half_drive/`).

In `make blocks` on commit 785884a, with the reference that sets a MOS gate-source voltage across rppd and the larger DAC units, the bench took 6.0 minutes for the four corners (`signoff sim signoff/lna.toml output -j 2 --out build/blocks/lna_output`) and 5.9 minutes for the crossings (`signoff sim runs/crossings.toml output -j 2 --out build/blocks/crossings_output`), two corners at a time, and gave these figures (schematic). The other figures are in `runs/blocks.md`.

| Corner | Supply | pout_tone_dbm | oip3_dbm |
|---|---|---|---|
| tt | 1.2 V | -4.933 | 10.671 |
| ss_hot | 1.14 V | -6.871 | 8.392 |
| ss_cold | 1.14 V | -5.511 | 8.751 |
| ff_cold | 1.26 V | -3.522 | 12.392 |
| ss_bcs | 1.14 V | -4.905 | 9.291 |
| ff_low_hot | 1.14 V | -5.408 | 10.130 |
| sf | 1.2 V | -5.016 | 10.405 |
| fs | 1.2 V | -4.890 | 10.899 |

The plan's +8 dBm at 1.14 V is met at all four corners with that supply, with the least margin at ss_hot (0.39 dB), where M4 carries 8.0 mA.

The gain spread and the capacitance into Z (16 dB and about 0.8 pF at every corner, against about 7 dB and 258 fF in the first cut, which had no LG) are read against Z's own voltage, which moves with the stage's input impedance, LG in series with M4's gate, across the band. Their cause was not traced further, and no row or budget reads them. The whole amplifier's S21 is in the sparam bench.

### Run time

The first version of the bench ran 120 ns at a 1 ps step with ngspice's default sparse solver. It did not finish within signoff's 30 minutes at tt, ss_cold and every crossing in `make blocks`, and at tt alone it stopped the same way (`signoff sim signoff/lna.toml output --corner tt --out build/blocks_out_tt`). ngspice's own statistics (`rusage all`) on a 10 ns cut of that deck at tt show where the time went. That cut was run with `signoff sim` outside the project's configurations and is not kept.

| Item | 10 ns at tt |
|---|---|
| Equations | 8097 |
| Time points | 10058, each 1 ps, the tran step |
| Newton iterations | 29699, 3 a point |
| Factoring the matrix | 126 s |
| Loading the devices | 88 s |
| Whole transient | 237 s |

The 183 single-finger RF devices make the matrix large, and the local error never limited the step below the tran step, so the time grew with the number of points. Three changes bring a corner to 3 to 4 minutes. Gear integration at a relative tolerance of 1e-4 is kept.

| Change | Effect |
|---|---|
| KLU in place of the sparse solver | It solves the same equations. On the 10 ns cut, factoring took 19 s in place of 126 s, the whole transient 96 s, and the waveform agreed within 1 nV. |
| 5 ps step in place of 1 ps | It leaves 38 points a cycle at 5.2 GHz and 13 at the third harmonic, and about 4 times fewer points. |
| 10 ns of settling in place of 20 ns | On a 1 ps waveform saved from 0 ns at tt (also outside the project), a window starting at 10 ns gave the same intercept as one starting at 20 ns within 0.01 dB. |

The step and the settling were compared with the first version's at ss_hot, both with KLU. Only the transient differs, so the small-signal figures are the same.

| Step and settling | pout_tone_dbm | oip3_dbm | Wall time of the attempt | Record in `runs/attempts/` |
|---|---|---|---|---|
| 5 ps and 10 ns, the bench | -6.749 | 8.511 | 3.8 min | `built/output_ss_hot.log` |
| 1 ps and 20 ns | -6.768 | 8.511 | 15.7 min | `output_two_tone_1ps/output_ss_hot.log` |

The runs are `design/attempt.sh none output ss_hot` and `design/attempt.sh design/attempts/output_two_tone_1ps.patch output ss_hot` on commit 0dc29a9, and each wall time includes copying the project and drawing the core. The first version, with the sparse solver, gave +8.51 dBm at ss_hot on commit f4d2cf0 (design trades, Results of the whole run), whose output stage and bias block differ from these only in comments.

The bias bench (`benches/blocks/bias.sp`) loads VB4 with the same output stage over a 400 ns transient, so it solves with KLU as well. With the default sparse solver it gives every figure at tt to the printed digits (`design/attempt.sh design/attempts/bias_sparse_solver.patch bias tt` on commit 1747197, record in `runs/attempts/bias_sparse_solver/`, against the bias table of `runs/blocks.md`), in 5.1 minutes of simulation against 3.1 minutes with KLU, the two run side by side.

## Whole amplifier two-tone

`benches/two_tone.sp` drives the whole amplifier (`ip/lna_top.sp`) the way the sparam and wake benches do. A 50 ohm source and a 50 ohm load each have 100 fF of pad on their RF pin, EN is raised through a kit buffer, and the TRIM pins are set to the corner's code from `trim/codes.sp`. The core is extracted from its layout and every other block is simulated from its schematic. Two tones at 5.20 and 5.21 GHz, each of 20 mV peak EMF (-30 dBm available), come through the source's 50 ohm. No row judges the bench. `make two-tone` runs it at the four corners and writes `runs/two_tone.md`, where the model's IIP3 stands beside it.

`benches/two_tone_iip3.py` correlates the output and the source EMF with each tone and each third-order product (5.19 and 5.22 GHz) over the saved window, and prints:

| Figure | Meaning |
|---|---|
| trim_code | trim code of the run, printed by the deck |
| iip3_dbm | input intercept, the lower of the two sides, referred to the available input power of a tone |
| gain_db | output power a tone into 50 ohm over the available input power a tone |
| pin_tone_dbm | available input power a tone, mean of the two tones |
| pout_tone_dbm | output power a tone into 50 ohm, mean of the two tones |
| im3_low_dbm, im3_high_dbm | output power of the products at 5.19 and 5.22 GHz |

The script fails on a missing file or column, a field that is not a number, fewer than 1000 rows, a time axis that does not rise, a step longer than a tenth of a cycle at 5.22 GHz, source tones more than 0.1 dB apart, and a window more than 1e-6 of a beat away from a whole number of beats. `tests/test_two_tone_iip3.py` checks it on a cubic whose intercept (-2.00 dBm) and gain are known, and on products 6 dB apart in either order.

### Window, level and step

The transient runs 150 ns at a 10 ps step with the trapezoidal rule at a relative tolerance of 1e-3 and KLU, and saves the last 100 ns, exactly one beat of the tones. A window off a whole beat by a small fraction leaks each tone into the products at that fraction of its amplitude, which for one step (1e-4) is -80 dBc against products near -57 dBc. A flat PWL source therefore places a breakpoint at the start of the window, so that the first saved point falls on it rather than up to a step later.

The first 50 ns let the bias nodes take up the tones' average. Runs at tt and ss_cold saved from 0 ns to 210 ns (the deck with its window moved, `signoff sim signoff/lna.toml two_tone --corner tt --out build/tone_explore_tt` and the same at ss_cold, not kept) gave windows starting between 1 and 40 ns up to 0.14 dB away from the later ones, and windows starting from 50 to 110 ns within 0.02 dB of each other.

The settling, the level and the step were each checked at tt against the bench on commit 1f4e7c8, with `design/attempt.sh none two_tone tt` and `design/attempt.sh design/attempts/NAME.patch two_tone tt` for NAME two_tone_settle_110ns, two_tone_5db_lower and two_tone_gear_1ps. The records are in `runs/attempts/`.

| Case | Input a tone | Output a tone | Low product | High product | IIP3 | Gain | Wall time | Record |
|---|---|---|---|---|---|---|---|---|
| The bench | -30 dBm | -17.160 dBm | -73.647 dBm | -73.651 dBm | -1.756 dBm | 12.840 dB | 4.4 min | `built/two_tone_tt.log` |
| Window from 110 ns | -30 dBm | -17.16 dBm | -73.645 dBm | -73.742 dBm | -1.757 dBm | 12.84 dB | 6.9 min | `two_tone_settle_110ns/two_tone_tt.log` |
| 5 dB less drive | -35 dBm | -22.133 dBm | -88.546 dBm | -88.574 dBm | -1.793 dBm | 12.867 dB | 5.5 min | `two_tone_5db_lower/two_tone_tt.log` |
| Gear at 1e-4, 1 ps step | -30 dBm | -17.172 dBm | -73.747 dBm | -73.761 dBm | -1.713 dBm | 12.828 dB | 44.4 min | `two_tone_gear_1ps/two_tone_tt.log` |

A later window moves the intercept by 0.001 dB, so 50 ns of settling is enough at tt. With 5 dB less drive the output tones fall by 4.97 dB and the products by 14.90 and 14.92 dB, a slope of 2.98 against the input, and the intercept moves by 0.04 dB. The bench's level is therefore in the region where the products follow their 3:1 slope, about 28 dB under the intercept at tt. Gear at a relative tolerance of 1e-4 with a tenth of the step reads the intercept 0.04 dB higher and the gain 0.01 dB lower, in ten times the time. Each wall time includes copying the project and drawing the core, with two attempts running side by side.

### Results

`make two-tone` on commit 34907d7 gave these figures, with the core extracted and the trimmed code, 8 at every corner. Each corner ran as its own command, `signoff sim signoff/lna.toml two_tone --corner CORNER --out build/two_tone/CORNER`, in about 5 to 6.5 minutes with two corners side by side on a loaded machine. `runs/two_tone.md` holds the same table with both products, every command and the model's figures.

| Corner | Supply | IIP3 | Gain | Output a tone | IIP3, model |
|---|---|---|---|---|---|
| tt | 1.2 V | -1.76 dBm | 12.84 dB | -17.16 dBm | -1.87 dBm |
| ss_hot | 1.14 V | -1.66 dBm | 9.81 dB | -20.19 dBm | -2.43 dBm |
| ss_cold | 1.14 V | -3.26 dBm | 12.25 dB | -17.75 dBm | -3.54 dBm |
| ff_cold | 1.26 V | -1.81 dBm | 14.90 dB | -15.10 dBm | -2.20 dBm |

On transistors every corner is above the specification's -8 dBm and the plan's -6 dBm, and none reaches the 0 dBm stretch. The intercept is least at ss_cold, where the tones are still 27 dB under it. The 3:1 slope was checked at tt alone. These figures judge no row, since the iip3 rows read the model.

`make two-tone` first runs the model bench at the four corners (`make trim-fresh`) and tables its IIP3 beside the transistors'. The transistors read 0.12 to 0.77 dB higher than the model, within the 2 dB that the plan allows, with the largest gap at ss_hot. You can table another model run with `make two-tone MODEL_VALUES=PATH`, where PATH is the `spec/values.csv` of a model run.
