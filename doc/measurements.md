# Noise contributors, headroom and trim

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

## Trim procedure

The trim DAC sets the follower's current, I3 = I3nom (0.75 + code/30), and with it how well the input pair's third-order products cancel at Z. The code is picked from a two-tone measurement (5.2 GHz, 10 MHz spacing) made at each of the 16 codes. `model/trim.py` reads the measurement as a table and picks the code with the best input intercept (IIP3). In this project the two-tone is run on the behavioural model by the model bench at each corner, and `make trim` writes the four codes into `trim/codes.sp`, which every bench includes.

### Input table

The table is a CSV file with a header and one row for each code 0 to 15, in any order. Other columns are ignored.

| Column | Content |
|---|---|
| `code` | DAC code, an integer from 0 to 15 |
| `pin_dbm` | available power of each input tone (dBm) |
| `pout_dbm` | output power of one fundamental tone, the mean of the two (dBm) |
| `pim3_dbm` | output power of the larger of the two third-order products (dBm) |

### Running it

To pick the code of one table, run

```
python3 model/trim.py pick TABLE.csv
```

It prints three figures on stdout, as `name = value` lines, and its progress on stderr.

| Figure | Content |
|---|---|
| `trim_code` | the picked code |
| `trim_iip3_dbm` | measured IIP3 at the picked code (dBm) |
| `trim_gain_db` | measured gain at the picked code (dB) |

To write the codes file for the four corners, run

```
python3 model/trim.py codes --tt A.csv --ss_hot B.csv --ss_cold C.csv --ff_cold D.csv --out trim/codes.sp
```

Each corner takes a table, or a code given directly as a plain integer. Without `--out` the text goes to stdout. With `--out` the file is replaced only when all four corners give a code, so a failed run leaves the old file as it was. The file's first line says that it is generated, and its `trim_code` parameter selects the code by `corner_index` (tt 0, ss_hot 1, ss_cold 2, ff_cold 3). The four bit parameters `trim_bit0` to `trim_bit3` decode `trim_code` for the TRIM pins.

A bench or test in Python can call `trim.pick(rows)` directly, with the rows as a list of dicts keyed by the column names. It returns the code, the measured IIP3 and gain there, the rule that gave the code, and the measured and fitted IIP3 at every code.

### Rule

At each code the gain is pout - pin and the IIP3 is pin + (pout - pim3)/2. The output IM3 is the vector sum of the output stage's own product and the first stage's, which moves about linearly with I3. The input-referred IM3 power, 10^(-IIP3/5) in mW for 0 dBm tones, is therefore close to a quadratic in the code, with its least value at the cancelling code. The script fits that quadratic by least squares and weights each code by the inverse of the previous pass's fit (six passes), so that the residuals are relative, as the noise of a power measurement is. A fit over all 16 codes is far less sensitive to noise of a few tenths of a dB than the single best measured code is.

| Case | Condition | Code picked |
|---|---|---|
| Peak | a code measures more than 1.5 dB above the fitted IIP3 at that code, and no lower than the measured IIP3 at the fitted code | the highest such code |
| Flat | no peak, and the fitted IIP3 spans less than 0.5 dB over codes 0 to 15 | 8 (mid-scale) |
| Fit | otherwise | the integer code where the fitted IM3 power is least |

The 1.5 dB margin is five times the 0.3 dB rms noise expected of a measurement, so only a real peak that the quadratic cannot follow passes it. On a flat curve mid-scale loses less than 0.5 dB, and it leaves the most range either way for drift. A code of 0 or 15 is picked as usual but gives a warning on stderr, because the best code may then lie beyond the DAC's range.

### Failures

The script stops with exit status 1 and a message on stderr, and prints no figure, when the table:

- does not exist or is empty,
- lacks one of the four columns, or has a row with more or fewer fields than its header,
- holds a field that is not a number, or is NaN or infinite,
- holds a code that is not an integer or lies outside 0 to 15,
- repeats a code or lacks one of the codes 0 to 15,
- has a header and no rows.

In the `codes` form the message names the corner, and a code given directly outside 0 to 15 also fails. `trim.pick` raises `trim.TrimError` for the same cases.

### Tests

`tests/test_trim.py` holds the procedure to known answers: made-up powers whose IIP3 and gain are worked by hand, quadratic IM3 curves with their null at codes 5, 12 and 6.4, the same rows in ascending, descending and shuffled order, flat and nearly flat curves, a lone peak 6 dB above its flat neighbours, and a sharp null whose neighbours are 6 dB lower. A curve whose best is code 11 (IIP3 1.5 dB down at 3 codes away) is given 0.3 dB rms noise with the fixed seeds 1 to 6, and each pick must lie within one code of 11 and within 0.3 dB of the best true IIP3. Every failure case above is run through `trim.pick` and through the command line. The generated `trim/codes.sp` is parsed back for each `corner_index`, and its bit parameters are evaluated for all 16 codes.

`tests/test_model.py` also runs the procedure on the Verilog-A model itself: a model whose first-stage cubic cancels the output stage's at code 5, or at code 12, must be trimmed to that code. On the fitted model the fitted IIP3 spans about 0.3 to 0.45 dB over the codes at the four corners, so the procedure keeps code 8 at every corner (`make trim` on commit 1e65861 and `make two-tone` on commit 34907d7, Behavioural model).
