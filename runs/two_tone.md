# Transistor two-tone against the model

These figures were written by `make two-tone` on commit 277fef6, with no uncommitted changes. The whole amplifier is simulated with the core extracted from its layout and every other block from its schematic, at the trim code that trim/codes.sp gives the corner. Two tones at 5.20 and 5.21 GHz are driven from 50 ohm and one 100 ns beat is read at the output. The intercept is referred to the available input power of a tone and is the worse of the two sides.

No values of the model bench (`signoff sim signoff/lna.toml model`) were found, so no corner has a model figure. A corner where the two differ by more than 2 dB is a design failure, and a corner without a model figure says "model not run", which is not a pass.

| Corner | Trim code | IIP3, transistors (dBm) | Gain (dB) | IIP3, model (dBm) | Difference (dB) | Within 2 dB |
|---|---|---|---|---|---|---|
| tt | 8 | -1.76 | 12.84 | model not run |  | model not run |
| ss_hot | 8 | -1.66 | 9.81 | model not run |  | model not run |
| ss_cold | 8 | -3.26 | 12.25 | model not run |  | model not run |
| ff_cold | 8 | -1.81 | 14.90 | model not run |  | model not run |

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
| `signoff sim signoff/lna.toml two_tone --corner tt --out build/two_tone/tt` | 4.5 |
| `signoff sim signoff/lna.toml two_tone --corner ss_hot --out build/two_tone/ss_hot` | 4.4 |
| `signoff sim signoff/lna.toml two_tone --corner ss_cold --out build/two_tone/ss_cold` | 4.6 |
| `signoff sim signoff/lna.toml two_tone --corner ff_cold --out build/two_tone/ff_cold` | 4.5 |
