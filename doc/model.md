# Behavioural model

`model/lna.va` is the amplifier as a two-port in continuous-time Verilog-A, compiled with OpenVAF by `make model` into `build/model/lna.osdi`. It carries the input admittance, the first stage as a polynomial transconductance from RFIN into Z between linear poles, and the output stage as a second polynomial from Z into RFOUT. The DAC current I3 is an instance parameter, the model's trim input, and every first-stage parameter is a quadratic in it. The coefficients are fitted from block benches of the transistors at all 16 codes, so one model card belongs to one corner and one mismatch sample, and each code is the same card at that code's DAC current. A DAC whose current departs from its code law moves the model's figures with it. The IIP3 rows of the specification are judged on the model.

## Equations

With s the Laplace variable and v_in the voltage at RFIN:

| Part | Equation |
|---|---|
| Input | i_in = gin v_in + j bin v_in, a capacitance when bin is positive and an inductance when it is negative, exact at fref (5.2 GHz) |
| Input pole | u = v_in / (1 + s tin) |
| First stage | i_z = gm1 u + gm3 (A3 u)^3 |
| Load at Z | v_z = i_z / (gz + s cz) |
| Output pole | w = v_z / (1 + s tout) |
| Output stage | i_out = gmo1 w + gmo3 (Ao w)^3, into gout and j bout (as at the input) in parallel with the load |
| All-pass | A3 = (1 - s t3) / (1 + s t3), Ao = (1 - s to3) / (1 + s to3) |
| DAC current | each of gin, bin, tin, gm1, gm3, t3, gz and cz is p_0 + p_1 d + p_2 d^2, with d = i3 / i3ref - 1 |

The transistors' third-order products lag or lead the fundamental (AM-PM): the front end's by 53 to 63 degrees over the codes and the output stage's by 164 degrees at tt. A real polynomial alone gives a product at 0 or 180 degrees, so the two stages' products would add in phase or cancel, where in the transistors they add at an angle. The first-order all-pass ahead of each cubic turns its product by -2 atan(w t3), 0 to -180 degrees, and the sign of the coefficient gives the other half turn. Without it the model read the IIP3 1.95 dB higher than the front-end run's own transistor two-tone at tt at code 8. With it the two agree within 0.62 dB at every corner (Results, below).

The output stage sits behind Cz, so the DAC current does not reach its parameters. i3ref is the DAC current at code 8. The model has no reverse transmission, no noise and no second-order terms. Its S21 and its input and output admittances are fitted at 5.2 GHz only, where the quadratics in I3 keep S21 within 0.01 dB of the transistors' at the trimmed code at the four corners and within 0.23 dB over the mismatch samples, and it follows each stage's phase there with one pole.

## Fit

The model bench (`model/model_bench.py`, bench `model` in `signoff/lna.toml`) runs two block benches of the transistors at the run's corner and sample. It includes the run's header and netlist, with the core extracted from its layout and the other blocks from their schematics.

| Bench | Drives | Fits |
|---|---|---|
| `benches/model/front_end.sp` | The whole amplifier from 50 ohm through the real input network, so that X and Y move together into the real load at Z, at each of the 16 codes | DAC current at the code, gin and bin, gm1 and tin, gz and cz, gm3 and t3 |
| `benches/model/output_stage.sp` | The output stage alone from a source at Z into 50 ohm | gout and bout, gmo1 and tout, gmo3 and to3 |

At each code the front-end bench reads the DAC's current through the zero-volt probe in `ip/lna_top.sp`, with Z at its running level. It then runs an AC analysis from the source, one with a current injected at Z, and a two-tone transient of -31 dBm a tone at 5.2 and 5.4 GHz (2 ns of settling and one 5 ns beat, trapezoidal rule at a 10 ps step). The input admittance comes from the current into RFIN, and the load at Z from the injection. The transconductance into Z is v_z / v_in times that load, and its phase at 5.2 GHz gives the sign of gm1 and the input pole. The lower and upper third-order currents, each taken as the product at Z over Z's impedance at its frequency, are divided by 3/4 of the drive products u1^2 u2* and u2^2 u1*. Their mean is a complex coefficient, whose magnitude gives gm3 and whose phase gives t3 and the sign. The output stage is fitted the same way from v_rfout, with the current taken through the stage's own admittance and the load. Each first-stage parameter is then fitted over the 16 codes as a least-squares quadratic in the DAC current that the same run measured at each code, and the bench prints the worst departure of the quadratics from the per-code fits (`current_fit_error_pct`). The per-code fits go to `model_parameters.csv` and the model card to `model_card.txt` in the run folder.

The spacing of 200 MHz keeps the front-end run at 16 transients of 7 ns, about 15 s each on an idle core. Tones at 5.2 and 5.6 GHz with a 0.5 ns raised-cosine onset, 1.5 ns of settling and a 2.5 ns window cut each transient to 4 ns, but that fit read the IIP3 2.0 dB higher than the run's own transistor two-tone at code 8, against 0.4 dB at 200 MHz (tt, `signoff sim signoff/lna.toml model --corner tt --samples 0` on a copy with those decks, not kept).

## Model bench

After the fit, the bench simulates the model card at the DAC current of every code in one ngspice run: an AC run at 5.2 GHz for S21 and a two-tone at 5.20 and 5.21 GHz, -30 dBm a tone available from 50 ohm, over one 100 ns beat at a 1 ps step. Each RF port carries the 100 fF pad estimate, as in the transistor benches. The two-tone table goes to `model/trim.py`, which picks the code (Trim procedure, in Noise contributors, headroom and trim). The bench prints these figures at the picked code.

| Figure | Content | Row |
|---|---|---|
| `iip3_dbm` | model IIP3, referred to the available power of a tone, worse side | iip3, iip3_mismatch, iip3_stretch |
| `s21_error_db` | model S21 at 5.2 GHz against the transistors' in the front-end run | model_agreement |
| `dac_dnl_lsb` | worst step between adjacent codes, off one LSB, with Z at its running level | model_dac_dnl (the project's) |
| `dac_error_pct` | code error against 0.75 + code/30, normalised to the mean of codes 0 and 15, with Z at its running level | none (printed) |
| `trim_code`, `gain_db`, `i3_ma` | the picked code, the model's gain and the DAC current there | none |
| `wide_iip3_error_db` | model IIP3 against the front-end run's own transistor two-tone at 200 MHz spacing | none (printed) |
| `current_fit_error_pct` | worst departure of the first stage's quadratics in I3 from the per-code fits, over the largest value | none (printed) |

The run folder keeps `model_codes.csv` (the two-tone table, the DAC current, and model and transistor S21 at every code) and `model_parameters.csv` (the fitted parameters at every code). The bench exits non-zero when a simulation, a fit or the trim fails, and the row then has no value.

A known cubic gives its analytic intercept within 0.03 dB through the model deck and the bench's reading, a gm1 that rises with I3 moves S21 by the expected step, and a model whose first-stage cubic cancels the output stage's at code 5 or 12 is trimmed to that code (`tests/test_model.py`).

## Results

From `make two-tone` on commit 34907d7, which first ran `make trim-fresh`, that is `signoff sim signoff/lna.toml model --samples 0 -j 4 --out build/trim/runs` (model, fitted on the extracted core). The figures are at the picked code.

| Corner | Code | IIP3 (dBm) | IIP3 span over codes (dB) | Gain (dB) | S21 model, transistors (dB) | Fit check (dB) | Quadratics in I3 (%) | I3 (mA) | DAC error at Z (%) | DNL (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | -1.87 | 0.43 | 12.83 | 12.873, 12.866 | 0.39 | 0.60 | 1.485 | 1.72 | 0.095 |
| ss_hot | 8 | -2.43 | 0.43 | 9.80 | 9.851, 9.846 | 0.61 | 3.30 | 1.262 | 2.17 | 0.125 |
| ss_cold | 8 | -3.54 | 0.37 | 12.24 | 12.305, 12.299 | 0.06 | 1.60 | 1.175 | 1.83 | 0.102 |
| ff_cold | 8 | -2.20 | 0.34 | 14.88 | 14.924, 14.914 | 0.07 | 1.48 | 1.766 | 1.51 | 0.082 |

IIP3 is met at every corner with at least 4.46 dB to spare, and the stretch goal of 0 dBm is missed by 1.87 to 3.54 dB. The output stage sets the intercept. At tt its own products are 8 dB above the first stage's at the output at code 0 and 13 dB above at code 8 (front-end and output-stage runs), so the trim moves IIP3 by less than 0.5 dB over the whole code range, and the trim keeps mid-scale at every corner. The IIP3 falls slowly as I3 rises, so the best measured code is 0 at every corner. S21 agrees within 0.01 dB at 5.2 GHz, where the model is fitted, so model_agreement shows mainly that the fit, its quadratics in I3 and its simulation are consistent. The independent check of the model is the transistor two-tone at 10 MHz spacing, which reads 0.12 to 0.77 dB above the model at the four corners (`make two-tone` on commit 34907d7, `runs/two_tone.md`), so the model is slightly pessimistic.

Over 5 fixed-seed mismatch samples at tt, each fitted and trimmed on its own, every sample is trimmed to code 8 and IIP3 lies between -2.58 dBm (sample 4) and -1.44 dBm, with the S21 error at most 0.23 dB, the fit check at most 0.62 dB and the quadratics within 4.6% (`signoff sim signoff/lna.toml model --corner tt` on commit 34907d7). The whole run of commit d3cf34a, with the model fitted code by code before the quadratics in I3, gave IIP3 within 0.04 dB of these figures at every corner.

With Z at its running level, the DAC's code error is 1.5 to 2.2%, over the 1.5% that the project's dac_code_error row holds with Z at a fixed 0.45 V. Z falls by about 70 mV from code 0 to code 15 at tt, and the units' output conductance takes 4 to 10% off each step. The steps stay within 0.13 LSB of one LSB, and the trim searches every code, so the code law's slope does not reach the trimmed figures.
