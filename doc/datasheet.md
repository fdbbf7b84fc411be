# kotare-lna datasheet

kotare-lna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for a duty-cycled impulse-radio UWB receiver, on IHP SG13G2. It takes 50 ohm at RFIN and drives 50 ohm at RFOUT, both DC-blocked inside. A complementary shunt-feedback pair matches the input, and a cancelling path cancels the pair's noise and third-order products at a summing node, where a 4-bit DAC trims the follower's current. An inductively peaked, cascoded common-source stage drives the output. The amplifier powers down from a static enable pin and wakes within 40 ns.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC-blocked inside |
| RFOUT | output | RF output into 50 ohm, DC-blocked inside |
| EN | input | CMOS level, high runs the amplifier, low powers it down |
| TRIM3 to TRIM0 | input | static CMOS levels, the DAC code (TRIM3 is the most significant bit) |
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.14 to 1.26 V |
| Temperature | -20 to 85 C |
| Source and load | 50 ohm |
| Pad and ESD at each RF pin | 100 fF, an estimate, included in every figure below |
| EN edge | from a kit standard cell (sg13g2_buf_1) |
| Supply and ground | VDD decoupled to VSS at the macro's pins, and VSS common with the ground of RFIN's source and RFOUT's load. Every figure below is simulated with no impedance in series with VDD or VSS. |

## Performance

The figures are from simulation. The amplifier is simulated with its core extracted from the drawn layout and the other blocks (input network, DAC, bias and output stage) from their schematics with estimated wire loads. The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C, worst-case passives), ss_cold (1.14 V, -20 C, worst-case passives) and ff_cold (1.26 V, -20 C, best-case passives). Every corner runs at its trimmed code, which is 8 at all four. The Source column names the run, and the notes below the table give its command.

| Parameter | Specification | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz (dB) | 9 or more | 12.29 | 9.73 | 11.84 | 13.84 | A, extracted |
| S11, greatest from 3.1 to 10.6 GHz (dB) | -7 or less | -8.89 | -9.51 | -9.37 | -8.32 | A, extracted |
| Noise figure, greatest from 3.1 to 10.6 GHz (dB) | 5 or less | 7.23 | 8.93 | 7.01 | 5.98 | A, extracted, missed |
| Noise figure at 3.1 GHz (dB) | | 5.22 | 6.24 | 4.65 | 4.59 | A, extracted |
| IIP3 at 5.2 GHz, 10 MHz spacing, after trim (dBm) | -8 or more, stretch 0 | -1.87 | -2.43 | -3.54 | -2.20 | B, model |
| IIP3, transistor two-tone at the trimmed code (dBm) | | -1.76 | -1.66 | -3.26 | -1.81 | D, extracted |
| Model S21 at 5.2 GHz against the transistors (dB) | 0.7 or less | 0.007 | 0.005 | 0.006 | 0.010 | B, model and extracted |
| Trim code | | 8 | 8 | 8 | 8 | B, model |
| Rollett K, least from 0.1 to 30 GHz | above 1 | 16.1 | 25.3 | 21.2 | 11.8 | A, extracted |
| Input loop phase margin (deg) | 45 or more | 133.6 | 129.7 | 132.1 | 137.1 | A, extracted |
| Supply power, enabled (mW) | 24 or less at tt | 21.37 | | | | A, extracted |
| Supply current in power-down at 85 C (uA) | stretch 2 or less | 0.44 | 0.09 | 0.09 | 1.93 | A, extracted |
| Wake-up from power-down (ns) | 40 or less | 21.91 | 27.28 | 27.64 | 17.54 | A, extracted |
| Gain at 5.2 GHz in transient (dB) | 9 or more | 12.86 | 9.54 | 11.98 | 15.10 | A, extracted |
| S21 at 5.2 GHz (dB) | | 12.87 | 9.85 | 12.30 | 14.91 | C, extracted |
| S11 at 5.2 GHz (dB) | | -21.53 | -17.22 | -19.46 | -20.79 | C, extracted |
| S22 at 5.2 GHz (dB) | | -2.67 | -2.51 | -2.61 | -2.92 | C, extracted |
| S22, greatest from 3.1 to 10.6 GHz (dB) | | -2.47 | -2.36 | -2.44 | -2.67 | C, extracted |
| S12 at 5.2 GHz (dB) | | -61.03 | -60.68 | -62.18 | -61.45 | C, extracted |
| S12, greatest from 3.1 to 10.6 GHz (dB) | | -50.21 | -50.50 | -51.80 | -50.04 | C, extracted |

Over 10 fixed-seed mismatch samples at tt the noise figure is 7.11 to 7.39 dB, and over 5 samples, each trimmed on its own (all to code 8), IIP3 is -2.58 to -1.44 dBm (E, model). Run A reports the drawn core as 250.5 by 287.9 um (72,114 um2). The other blocks are not drawn, so the area of the whole macro is not known yet.

The noise figure misses 5 dB at every corner, by 0.98 dB at ff_cold and 3.93 dB at ss_hot. The stretch IIP3 of 0 dBm is missed at every corner. Every other row of the specification is met with VDD and VSS ideal at the macro's pins. The transistor two-tone reads 0.12 to 0.77 dB above the model's IIP3, so the model is slightly pessimistic. The output is poorly matched (S22 near -2.5 dB, a VSWR of about 7). The specification does not bound it, but a mismatched load or a long line at RFOUT will move the gain and the stability that the table gives, so check S22 against your load with the S-parameter view. Inductance in series with VDD, or between VSS and the ground that the source and load return to, lowers Rollett K below 1 at ff_cold, and in the ground return it also takes S21 below 9 dB at ss_hot. Decouple VDD at the macro and return the source and load to its VSS.

Runs:

- A: `make test` on a clean clone of commit d3cf34a, which runs `signoff run signoff/lna.toml` (benches sparam, noise, loop, supply and wake). Its figures equal those of the earlier whole run of commit 6ea5878, which the design documents cite, for every transistor row.
- B: `make two-tone` on commit 34907d7, whose first step runs `signoff sim signoff/lna.toml model --samples 0` at the four corners (Behavioural model). The model fitted code by code in run A gave IIP3 within 0.04 dB of it.
- C: `make touchstone` on commit ddaa2ac, which runs `signoff sim signoff/lna.toml sparam` at the four corners, with the same circuits and codes as run A.
- D: the transistor two-tone of `make two-tone` on commit 34907d7 (`runs/two_tone.md`).
- E: `signoff sim signoff/lna.toml model --corner tt` on commit 34907d7, the nominal run and 5 mismatch samples.

![S21, S11 and NF over frequency at the four corners](curves.png)

![S22 and S12 over frequency at the four corners](curves_s22_s12.png)

![S11 and S22 on the Smith chart at the four corners](smith.png)

## Trim

The DAC sets the follower's current I3 = I3nom (0.75 + code/30), from -25% at code 0 to +25% at code 15, and with it the balance of the cancellation at Z. To trim a part, measure a two-tone at 5.2 GHz, tones 10 MHz apart, at each of the 16 codes, and table the available input power of a tone, the output power of a fundamental and of the larger third-order product. `python3 model/trim.py pick TABLE.csv` then prints the code (Trim procedure, in Noise contributors, headroom and trim). It fits the input-referred IM3 power over the codes with a quadratic, keeps mid-scale when the fitted IIP3 spans less than 0.5 dB, and takes a single code that stands more than 1.5 dB above the fit.

In this design the output stage sets the intercept, so IIP3 moves by less than 0.5 dB over the codes and the trim keeps code 8 at every corner (run B). The noise figure at ss_hot moves by 0.2 dB between codes 0 and 15 (design trades, Noise figure attempts).

![IIP3 and gain against the trim code at the four corners](trim.png)

## Power-down and wake-up

With EN low the bias reference is off, a header cuts the core's supply, and clamps hold the coupled nodes at VSS. The amplifier then draws 0.44 uA at tt and 85 C, and 1.93 uA at ff_cold and 85 C (run A). After EN rises the bias block starts, the header closes about 13 ns later (16 ns at the ss corners), and a settle pulse shorts the RF gates' bias resistors for about 8 ns more. The output envelope is within 1 dB of its final value 17.5 to 27.6 ns after the EN edge, from a settled power-down and from a discharged start alike (run A).

The TRIM pins are static settings. No bench changes the code while the amplifier runs, so hold them at their trimmed code before EN rises.

![Output envelope after the EN edge at the four corners](wake.png)

## Area

The drawn core measures 250.5 by 287.9 um. The input coils, the output stage's coils, the DAC and the bias block are schematics and have no layout yet.

![The drawn core](layout.png)

## Views

| View | Where | Content |
|---|---|---|
| Schematics | `ip/` | one SPICE subcircuit a block, and `lna_top.sp` joining them |
| Behavioural model | `model/lna.va`, `make model` | two-port in Verilog-A (OpenVAF), fitted at each corner by the model bench, with the first stage following the DAC current (Behavioural model) |
| S-parameters | `make touchstone` | Touchstone files `build/touchstone/kotare_lna_CORNER.s2p`, 0.1 to 31.6 GHz, at each corner's trimmed code with the pad estimates |
| Trim codes | `trim/codes.sp` | the code of each corner, written by `make trim` |

The model is fitted in S21 and in the port admittances at 5.2 GHz only, where it is within 0.01 dB of the transistors in S21 at the four corners and 0.23 dB over the mismatch samples, and it has no noise and no reverse transmission. Use the Touchstone files for the small-signal response over frequency.
