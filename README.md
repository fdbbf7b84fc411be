# kotare-lna

kotare-lna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for a duty-cycled impulse-radio UWB receiver, on IHP SG13G2 with `sg13_lv` MOS, `rsil` and `rppd` resistors and `cap_cmim`. It runs from 1.14 to 1.26 V over -20 to 85 C. A complementary shunt-feedback pair sets the 50 ohm match, and a cancelling path (a complementary common-source stage on the input node and a source follower on the feedback node) cancels the pair's noise and third-order products at a summing node Z. A 4-bit current DAC trims the follower's current, and an inductively peaked common-source stage drives 50 ohm.

## Block diagram

```
            lna_input                     lna_core                                  lna_output
RFIN --Cblk--L1--+-- X --+-- Mn1/Mp1 ----- Y ---Cy--G3-- Mn3 (follower) --+-- Z --Cz--LG--M4--LD,RD-- VDD
             k  ||       |        \                                       |                 |    |
             L2--+-- F --|---- RF --Y                                     |               rsil   Co
                         +--Cgn--Mn2 (gate from NBIAS)                    |                      |
                         +--Cgp--Mp2 (gate from W) --- W ---Cw------------+                    RFOUT
                                                                          |
          lna_bias: MOS VGS over rppd -> NBIAS (Mn2, DAC), VB4 (M4),      lna_dac: sink at Z,
                    enable buffers -> PWR_N (header of the input pair      I3 = I3nom (0.75 + code/30)
                    and the cancelling stage)
```

Mn2 and the DAC both mirror the bias block's reference device through NBIAS, so the cancelling current and the follower current keep their ratio over corners. The noise and third-order products of Mn1/Mp1 cancel at Z when (gmn2 + gmp2) Rs = gmn3 (Rs + RF), with each transconductance taken into Z.

## Results

The table is from the last whole run, `make test` on a clean clone of commit d3cf34a (it ran in 37 minutes, with a `make two-tone` beside it), with the core extracted from its drawn layout and every other block simulated from its schematic, at the trimmed code, which is 8 at every corner. The IIP3 rows are judged on the Verilog-A model, fitted from block benches of the transistors. Their figures below come from the model in its present form, whose first stage follows the DAC current (`make two-tone` on commit 34907d7 for the corners, `signoff sim signoff/lna.toml model --corner tt` on the same commit for the mismatch samples). The run of d3cf34a, with the model fitted code by code, gave IIP3 within 0.04 dB of them. The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C, wcs passives), ss_cold (1.14 V, -20 C, wcs) and ff_cold (1.26 V, -20 C, bcs). The verdict for lna is SIGNOFF OPEN: every row that fails is on the pending list, and its rebuilt check and its four planted faults pass. The verdict for lna_core is SIGNOFF OPEN: DRC, LVS and its layout fault pass, and its gain row is pending. Neither is signed off, because only SIGNOFF PASS is. The datasheet (`doc/datasheet.md`) gives every figure at each corner, with S22 and S12.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | at least 9 dB | 12.29 | 9.73 | ss_hot | met |
| S11, greatest from 3.1 to 10.6 GHz | at most -7 dB | -8.89 | -8.32 | ff_cold | met |
| Noise figure, greatest in band | at most 5 dB | 7.23 | 8.93 | ss_hot | missed |
| Noise figure over 10 mismatch samples | at most 5 dB | | 7.39 | tt sample 5 | missed |
| Rollett K, 0.1 to 30 GHz | above 1 | 16.1 | 11.8 | ff_cold | met |
| IIP3 at 5.2 GHz after trim (model) | at least -8 dBm | -1.87 | -3.54 | ss_cold | met |
| IIP3 over 5 mismatch samples, each trimmed (model) | at least -8 dBm | | -2.58 | tt sample 4 | met |
| Model S21 at 5.2 GHz against the transistors | at most 0.7 dB | 0.007 | 0.010 | ff_cold | met |
| Input loop phase margin | at least 45 deg | 133.6 | 129.7 | ss_hot | met |
| Supply power | at most 24 mW | 21.37 | | tt only | met |
| Wake-up, later of a settled and a discharged start | at most 40 ns | 21.91 | 27.64 | ss_cold | met |
| Whole circuit, 5.2 GHz gain in transient | at least 9 dB | 12.86 | 9.54 | ss_hot | met |
| Bias start-up ratio | 0.95 to 1.05 | 1.000 | 1.000 | every corner | met |
| Reference current over its 50 uA design value (own row) | 0.9 to 1.1 | 0.977 | 0.955 | ss_hot | met |
| Reference start-up time from its stuck state (own row) | at most 10 ns | 3.37 | 4.91 | ss_hot | met |
| Least current-source headroom (own row) | at least 50 mV | | 75.6 | ss_hot | met |
| Trim DAC code error, without mismatch (own row) | at most 1.5 % | 0.00008 | 0.00016 | ss_hot | met |
| Trim DAC code error, 10 mismatch samples (own row) | at most 1.5 % | | 0.83 | tt sample 10 | met |
| Trim DAC steps at Z's running level (own row, model bench) | at most 0.5 LSB | 0.095 | 0.125 | ss_hot | met |
| Gain from X to Z at 5.2 GHz, extracted core (own row) | 11 to 13 dB | | 4.75 | ss_hot | missed |
| Drawn core area (reported) | | 72,114 um2 (250.5 x 287.9 um) | | | reported |

These rows are reported apart and gate nothing:

| Stretch row | Limit | Status |
|---|---|---|
| IIP3 after trim (stretch, apart from the binding -8 dBm row) | at least 0 dBm | missed: -1.87 dBm at tt, -3.54 dBm at ss_cold (model) |
| Power-down current at 85 C (stretch) | at most 2 uA | met: 1.93 uA at ff_cold, 0.44 uA at tt (supply bench, extracted core) |

Every row that is not met is listed, with its figure and reason, in `signoff/pending`, which CI prints. The transistor two-tone with the extracted core (`make two-tone` on commit 34907d7, `runs/two_tone.md`) gives IIP3 of -1.76 dBm at tt and -3.26 dBm at ss_cold, 0.12 to 0.77 dB above the model at the four corners. The curves below come from the sparam and noise benches at the four corners (`make plots` on commit ddaa2ac, whose circuits and codes are those of the last whole run, with the core extracted).

![S21, S11 and NF over frequency at the four corners](doc/curves.png)

The core (`lna_core`) is drawn by `layout/lna_core.py` from its schematic and judged as drawn: `signoff/lna_core.toml` holds it to DRC, LVS and its own gain row on the extracted netlist, and `signoff/lna.toml` simulates every transistor row with the extracted core. Its floorplan, wiring and extracted figures are in `doc/layout.md`.

The behavioural model, its fit and its bench are described in `doc/model.md`, and the trim procedure in `doc/measurements.md`. The trades behind the noise figure, and the attempts made at it, are in `doc/trades.md`. How the noise bench splits the noise figure into its contributors, and how the headroom bench reads the core's current sources, is described in `doc/measurements.md`. The start-up, wake-up, loop and output benches, and their figures, are described in `doc/benches.md`. Block results at the corners and the crossings are in `runs/blocks.md`.

## Commands

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Python 3 with NumPy, pytest and scikit-rf, and `signoff`, the project's sign-off command. The machine image provides the PDK, ngspice, OpenVAF and `signoff`, and `.ci/run` installs the rest.

| Command | What it does |
|---|---|
| `make` | Runs every bench at the typical corner and prints the results table. |
| `make test` | CI's check: the project's own tests, the core's layout and the model, then `signoff run` whole on `signoff/lna_core.toml` and `signoff/lna.toml`, with `make trim-fresh` beside the first, then the pending list (about 35 minutes on 8 cores). |
| `make model` | Compiles `model/lna.va` with OpenVAF into `build/model/lna.osdi`. |
| `make trim` | Runs the model bench at the four corners and writes the trimmed codes into `trim/codes.sp`. `make trim-fresh` writes them into `build/trim/codes.sp` only, which sign-off holds equal to the committed file. |
| `make two-tone` | Runs the model bench and the transistor two-tone of the whole amplifier at the four corners, and tables them side by side in `runs/two_tone.md` (about 20 minutes). |
| `make layout` | Draws the core from `ip/lna_core.sp` into `build/gds/lna_core.gds` (needs gdstk, and KLayout's Python module in `$PYTHON_EXE` for the kit's PCells). |
| `make picture` | Redraws `doc/layout.png` from that GDS (needs `klayout`). |
| `make gmid` | Writes the gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos` (summary in `design/gmid_tables.md`). |
| `make blocks` | Runs the DAC, bias and output block benches, the core's gain and the sparam bench at the four corners and the crossings, two simulations at a time (`JOBS=2`), and tables them in `runs/blocks.md` (about 30 minutes). |
| `make touchstone` | Runs the sparam bench at the four corners, two simulations at a time, and writes the S-parameter view `build/touchstone/kotare_lna_CORNER.s2p` (Touchstone 1.1, 0.1 to 31.6 GHz) from its wide sweep. |
| `make plots` | Runs `make touchstone`, then the noise and wake benches at the four corners, and redraws the datasheet pictures in `doc/`: `curves.png` (S21, S11, NF), `curves_s22_s12.png`, `smith.png` (S11 and S22 from the Touchstone files) `wake.png` (output envelope after the EN edge) and, after `make trim-fresh`, `trim.png` (IIP3 and gain against the trim code). It needs matplotlib and scikit-rf, and takes about 20 minutes. |

`signoff` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI passes on it. SIGNOFF FAIL fails CI.

## Layout of the project

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and `lna_top.sp` joining them |
| `benches/` | ngspice decks that sign-off runs, their measurements, block benches in `benches/blocks/` and the model's block benches in `benches/model/` |
| `design/` | gm/ID sweeps, the input network and curve scripts, the split-corner configuration of the bias reference, and design attempts as patches with their runner `design/attempt.sh` |
| `model/` | The Verilog-A model, its fit, the model bench and the trim procedure |
| `trim/codes.sp` | The trim code of each corner, written by `make trim` |
| `layout/` | The core's layout script, the reader of the kit's PCells and the picture script |
| `signoff/` | Sign-off configurations of the amplifier and the drawn core, the locked limits and the pending list |
| `doc/` | Datasheet, behavioural model, design review table, design failures, design trades, the core layout, the noise, headroom and trim measurements, the benches and the datasheet pictures |
| `runs/` | Recorded results of runs that CI does not repeat: the crossings configuration, block results, the transistor two-tone beside the model, and each design attempt's printout in `runs/attempts/` |
| `tests/` | Tests of the project's own measurements and scripts, their cases, and the planted faults in `tests/faults/` |
