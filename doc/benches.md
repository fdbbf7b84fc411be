# Start-up, wake-up and loop benches

These three benches show that the bias reference starts, that the amplifier wakes from power-down within the specification's 40 ns, and that the shunt-feedback input loop is stable. Each is a plain ngspice deck in `benches/` with a Python measurement beside it, and you run one at one corner with `signoff sim signoff/lna.toml BENCH --corner tt`. Every figure below is at trim code 8. The wake-up, loop and start-up figures are with the extracted core.

## Start-up

`benches/startup.sp` runs one transient with three cases in turn.

| Case | Timing | What is read |
|---|---|---|
| Supply ramp | VDD rises from 0 V over 10 us with EN following it | voltage across Rref at the end of the ramp (10 us) |
| EN edge | EN low from 10.5 to 11.5 us on the settled supply | voltage across Rref 100 ns after the edge |
| Forced stuck state | switches in the testbench hold VP at VDD and VN at 0 V from 12 us, with EN high, and release both at 12.5 us | current of the reference device Mn2 up to 13.5 us |

The locked startup row takes the ratio of the first two readings. `benches/startup_release.py` reads the third case. It takes the settled current as the mean over the last 200 ns, and the start-up time from the release to the first crossing of 90% of that current. The reference must carry less than 10% of its current at the release, or the force is taken as broken and the run fails. A reference that does not start, or is still moving at the end, gets the whole 1 us window as its time. The design value of the branch current is 50 uA at every corner, as the bias block is sized, and it is stated once in the deck.

| Corner | Ratio | Settled current | Over 50 uA | Start-up time |
|---|---|---|---|---|
| tt | 1.0003 | 48.83 uA | 0.977 | 2.52 ns |
| ss_hot | 1.0005 | 47.74 uA | 0.955 | 3.64 ns |
| ss_cold | 1.0003 | 47.98 uA | 0.960 | 3.00 ns |
| ff_cold | 1.0002 | 49.98 uA | 1.000 | 1.82 ns |

The figures come from `signoff sim signoff/lna.toml startup --corner NAME` at each corner, with the extracted core. The project's rows hold the current within 10% of its design value (startup_current) and the start-up time to 10 ns (startup_time) at every corner, and both are met. The bench's SREF is the voltage across Rref, which is the gate-source voltage of the reference's Mvt.

The planted fault `tests/faults/startup_gate_grounded.patch` ties the start-up device's gate to VSS. `signoff run signoff/lna.toml --only faults -j 1` applied it to a copy and reported `pass startup_gate_grounded: caught by spec:startup_time: 999.95 ns (at most 10) at tt; 4 values from 999.95 to 999.95, 4 outside`, so the reference stayed stuck for the whole window at all four corners. With the present reference, `signoff sim signoff/lna.toml startup --corner NAME` on a copy with the patch applied gives 999.95 ns at each of the four corners as well.

## Wake-up

`benches/wake.sp` runs two transients in its `.control` block, each from every node at 0 V.

| Case | Supply | Power-down before the EN edge | Run after the edge |
|---|---|---|---|
| Settled start | ramps over 1 us | 1 s | 80 ns |
| Discharged start | ramps over 1 ns | 4 ns | 55 ns |

The 5.2 GHz, -40 dBm tone starts 1 ns before the edge. Some coupled nodes are held only by leakage in power-down and settle over most of a second at ss_cold, so the settled start holds EN low for 1 s, in long steps until the tone starts. Note that ngspice must write 15 digits (`numdgt`) to keep picosecond steps apart 1 s into the run.

`benches/wake_envelope.py` demodulates the output from 3 ns before the edge and prints:

| Figure | Meaning |
|---|---|
| t_wake_ns | the later of the two cases' times from the EN edge until the envelope stays within 1 dB of its final value |
| gain_db | the lower of the two cases' final gains, against the available source power |
| pd_drift_max_mv | the largest drift of a coupled node over the last tenth of the settled start's power-down |
| pd_NODE_v, run_NODE_v | each coupled node's power-down level and its running level (mean over the last 10 ns) |
| node_max_v, node_min_v | the highest and lowest voltage of any saved core or output node from the edge on, with the node and case named in the log |

The coupled nodes are X, Y, F, W, Z, G3, GN2, GP2, M4's gate, VB4 and NBIAS. The run fails if a coupled node drifts more than 1 mV over the last tenth of power-down, or if the envelope still moves more than 0.2 dB over the final 10 ns, because either would make the case's start or its final value untrue. The internal node names are listed once, at the top of the `.control` block.

| Corner | t_wake, settled | t_wake, discharged | Gain | Z in power-down | Z running | Highest node |
|---|---|---|---|---|---|---|
| tt | 29.25 ns | 18.05 ns | 11.64 dB | 1.014 V | 0.370 V | Z, 1.889 V |
| ss_hot | 33.54 ns | 21.84 ns | 8.52 dB | 0.959 V | 0.288 V | Z, 1.647 V |
| ss_cold | 44.91 ns | 26.32 ns | 8.84 dB | 0.954 V | 0.326 V | Z, 1.723 V |
| ff_cold | 23.72 ns | 13.77 ns | 14.10 dB | 1.072 V | 0.444 V | Z, 2.008 V |

The figures come from `signoff sim signoff/lna.toml wake --corner NAME`. The settled start is the later case at every corner, and it misses the 40 ns row at ss_cold. Every corner drives a node of an lv device above the supply at the edge. The wake bench takes about 6 minutes at one corner with the extracted core, most of it in the 135 ns of tone at steps of about 5 ps.

## Input loop

`ip/lna_top.sp` carries a loop probe in the feedback net between the core's end of RF (F_CORE) and the feedback coil (F): a 0 V source in series and a 0 A current source into F. Both have zero AC value, so every other bench sees one node. `benches/loop.sp` instantiates lna_top and uses `alter` to inject 1 V through the series source, then 1 A through the shunt source, and writes the probe readings. `benches/loop_margins.py` combines them into the return ratio by Tian's method and prints the phase margin at every 0 dB crossing (pm_deg is the least) and the gain margin wherever the return ratio crosses the negative real axis (gm_db is the least). The run fails if the loop gain never reaches 0 dB, which would mean the probe is not in the loop, or if it is still above 0 dB at the top of the sweep.

The measurement is proved on `tests/cases/loop_known.sp`, a three-pole loop (10 MHz, 1 GHz, 5 GHz, DC gain 100 with loading on both sides of the probe), whose margins from the formula are 46.48 deg and 16.50 dB.

| Corner | pm_deg | 0 dB crossing | gm_db | -180 deg crossing | Loop gain in band, greatest |
|---|---|---|---|---|---|
| tt | 117.44 | 0.202 GHz | 14.21 | 9.99 GHz | -8.92 dB |
| ss_hot | 111.24 | 0.104 GHz | 18.50 | 10.30 GHz | -12.66 dB |
| ss_cold | 106.28 | 0.071 GHz | 21.00 | 10.91 GHz | -14.90 dB |
| ff_cold | 123.25 | 0.392 GHz | 10.71 | 9.87 GHz | -5.65 dB |

The figures come from `signoff sim signoff/lna.toml loop --corner NAME`. The only 0 dB crossing is the low one that Cblk and the bias networks set, so pm_deg does not judge the band. The gain margin near 10 GHz is the figure that does, and it is least at ff_cold.
