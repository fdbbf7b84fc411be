# Start-up, wake-up and loop benches

These three benches show that the bias reference starts, that the amplifier wakes from power-down within the specification's 40 ns, and that the shunt-feedback input loop is stable. Each is a plain ngspice deck in `benches/` with a Python measurement beside it, and you run one at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. Every figure below is at trim code 8, with the core extracted from its layout and every other block simulated from its schematic. The start-up and loop figures come from the whole run, `make signoff` (`signoff run signoff/lna.toml`).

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
| tt | 21.91 ns | 21.91 ns | 13.02 dB | 1.206 V (G3) | -0.079 V (RFOUT) |
| ss_hot | 27.28 ns | 27.27 ns | 9.83 dB | 1.141 V (G3) | -0.046 V (RFOUT) |
| ss_cold | 27.66 ns | 27.61 ns | 9.95 dB | 1.148 V (M4 drain) | -0.089 V (RFOUT) |
| ff_cold | 17.52 ns | 17.52 ns | 15.27 dB | 1.270 V (G3) | -0.151 V (RFOUT) |

The figures come from `signoff sim signoff/lna.toml wake --corner NAME` with the extracted core at code 8. G3 rises 6 mV above the supply at tt and 10 mV at ff_cold for a moment as SETTLE falls, through Cy. The lowest node is RFOUT, which swings below 0 V through Co while the output stage wakes. The gain in the final 10 ns lies up to a few tenths of a dB under the sparam bench's S21 at 5.2 GHz, because Mn2's and Mp2's gates are still creeping through their 5 kohm resistors. The wake-up time is set by SETTLE's fall, where the envelope steps from about -3 dB to within 0.6 dB, so it does not move with that tail.

The integration was checked against the sign-off's own setting, gear at 1e-4, with `design/attempt.sh design/attempts/wake_gear_reltol_1e-4.patch wake tt` (record in `runs/attempts/wake_gear_reltol_1e-4/wake_tt.log`). It gave a wake-up of 22.02 ns and a gain of 12.68 dB, against 22.03 ns and 12.75 dB from the bench's own setting at tt, and took about eight times as long on a loaded machine.

## Input loop

`ip/lna_top.sp` carries a loop probe in the feedback net between the core's end of RF (F_CORE) and the feedback coil (F): a 0 V source in series and a 0 A current source into F. Both have zero AC value, so every other bench sees one node. `benches/loop.sp` instantiates lna_top and uses `alter` to inject 1 V through the series source, then 1 A through the shunt source, and writes the probe readings. `benches/loop_margins.py` combines them into the return ratio by Tian's method and prints the phase margin at every 0 dB crossing (pm_deg is the least) and the gain margin wherever the return ratio crosses the negative real axis (gm_db is the least). The run fails if the loop gain never reaches 0 dB, which would mean the probe is not in the loop, or if it is still above 0 dB at the top of the sweep.

The measurement is proved on `tests/cases/loop_known.sp`, a three-pole loop (10 MHz, 1 GHz, 5 GHz, DC gain 100 with loading on both sides of the probe), whose margins from the formula are 46.48 deg and 16.50 dB.

| Corner | pm_deg | 0 dB crossing | gm_db | -180 deg crossing | Loop gain in band, greatest |
|---|---|---|---|---|---|
| tt | 133.34 | 0.368 GHz | 14.38 | 12.50 GHz | -4.84 dB |
| ss_hot | 129.72 | 0.257 GHz | 15.40 | 12.33 GHz | -6.26 dB |
| ss_cold | 129.45 | 0.258 GHz | 15.66 | 12.25 GHz | -6.26 dB |
| ff_cold | 136.68 | 0.553 GHz | 13.48 | 12.67 GHz | -3.54 dB |

Each corner has one 0 dB crossing and one -180 deg crossing. The 0 dB crossing is the low one that Cblk and the bias networks set, so pm_deg does not judge the band. The gain margin above the band is the figure that does, and it is least at ff_cold. The plan's 60 deg and 10 dB are met at every corner.
