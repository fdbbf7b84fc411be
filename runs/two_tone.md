# Transistor two-tone against the model

These figures were written by `make two-tone` on commit 34907d7, with no uncommitted changes. The whole amplifier is simulated with the core extracted from its layout and every other block from its schematic, at the trim code that trim/codes.sp gives the corner. Two tones at 5.20 and 5.21 GHz are driven from 50 ohm and one 100 ns beat is read at the output. The intercept is referred to the available input power of a tone and is the worse of the two sides.

The model's IIP3 comes from `build/trim/runs/spec/values.csv`, which `signoff sim signoff/lna.toml model --samples 0` wrote (make trim-fresh, run by make two-tone before the transistor runs). A corner where the two differ by more than 2 dB is a design failure, and a corner without a model figure says "model not run", which is not a pass.

| Corner | Trim code | IIP3, transistors (dBm) | Gain (dB) | IIP3, model (dBm) | Difference (dB) | Within 2 dB |
|---|---|---|---|---|---|---|
| tt | 8 | -1.76 | 12.84 | -1.87 | +0.12 | pass |
| ss_hot | 8 | -1.66 | 9.81 | -2.43 | +0.77 | pass |
| ss_cold | 8 | -3.26 | 12.25 | -3.54 | +0.28 | pass |
| ff_cold | 8 | -1.81 | 14.90 | -2.20 | +0.39 | pass |

## Tones and products

Powers are a tone's available input power and the output power into 50 ohm. The low product is at 5.19 GHz and the high one at 5.22 GHz.

| Corner | Input a tone (dBm) | Output a tone (dBm) | Low product (dBm) | High product (dBm) |
|---|---|---|---|---|
| tt | -30.00 | -17.16 | -73.65 | -73.65 |
| ss_hot | -30.00 | -20.19 | -76.97 | -76.87 |
| ss_cold | -30.00 | -17.75 | -71.32 | -71.24 |
| ff_cold | -30.00 | -15.10 | -71.48 | -71.62 |

## Runs

The core was drawn by `make layout` first. The time is the wall time of each command, two corners at a time.

| Command | Minutes |
|---|---|
| `signoff sim signoff/lna.toml two_tone --corner tt --out build/two_tone/tt` | 5.1 |
| `signoff sim signoff/lna.toml two_tone --corner ss_hot --out build/two_tone/ss_hot` | 5.1 |
| `signoff sim signoff/lna.toml two_tone --corner ss_cold --out build/two_tone/ss_cold` | 4.7 |
| `signoff sim signoff/lna.toml two_tone --corner ff_cold --out build/two_tone/ff_cold` | 4.7 |
