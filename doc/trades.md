# Design trades

## Noise, match and linearity against gm2 and RF

The noise of Mn1/Mp1 cancels at Z when (gmn2 + gmp2) Rs = gmn3 (Rs + RF). What is left is the noise of Mn2/Mp2, RF, Mn3, the DAC and the output stage, and each of these falls as the gain from X to Z rises. That gain is about (gm2 + gm3 (RF/Rs - 1)) over (gm3 + gmb3 + jw C_Z), so it rises with gm2, gm3 and RF.

Each of those costs something else:

| More of | Buys | Costs |
|---|---|---|
| gm2 (Mn2/Mp2 width and current) | less noise from Mn2/Mp2 | capacitance at X with its Miller term (S11 at 10.6 GHz), capacitance at Z through Cw, current |
| gm3 (I3 and Mn3 width) | gain at 10.6 GHz, a higher cancellation target | a larger gm2 to keep the cancellation, capacitance at Z, current |
| gm3 at the same current (higher gm/ID) | gain | the follower cuts off at a smaller input, vX of (Rs/RF) over Mn3's gm/ID, so IIP3 falls |
| RF | less noise from RF, more gain | a larger swing at Y for the follower, so IIP3 falls (RF/Rs of 4 is the compromise) |

The output stage's noise reaches 14 to 17% of the output noise at tt, because the gain ahead of it is only 8 dB at 3.1 GHz and 3 dB at 10.6 GHz. The gate coil LG lifts the top of the band, but not the gain ahead of M4.

## Attempts at the noise figure

The noise figure is greatest in band at every corner and does not meet 5 dB. Three attempts are recorded here, each run on the schematic at tt through the sparam and noise benches with the real bias, DAC and output stage.

| Attempt | What changed | NF greatest (dB) | S21 least (dB) | S11 greatest (dB) | Supply (mA) |
|---|---|---|---|---|---|
| 1 | First integration, RF 280 ohm, no gate coil | 6.81 | 6.64 | -8.86 | 14.1 |
| 2 | Gate coil LG, then a bounded random search over the core's sizes, the coils and the DAC unit at tt | 5.75 | 11.00 | -8.50 | 13.6 |
| 3 | As 2, but with RF held at 205 ohm, I3 of 1.5 mA or more, Mn3 at gm/ID 6 or less, and every coupling time constant near 2 ns | 6.80 | 10.06 | -8.44 | 14.5 |

After attempt 3 the header's L was raised from 0.13 um to 0.2 um to cut power-down leakage (1.39 uA at ff_cold at 85 C instead of 3.41 uA), which moved the tt figures to NF 6.83 dB, S21 10.01 dB and S11 -8.38 dB.

Attempt 2 reached its figure with I3 of about 0.65 mA and RF/Rs of 5.5. The follower would then cut off near vX of 30 mV, so the IIP3 row would fail, and its 10 kohm gate resistor on Mp2 made wake-up miss 40 ns at ss_hot. It was not taken. Attempt 3 is the design in `ip/`.

Three further variants of attempt 3 were run and not taken: Mn1 at L 0.3 um (NF 7.0 to 7.3 dB at tt), the whole cancelling path and the DAC scaled up by 1.4 (NF 7.40 dB, S21 8.67 dB, 16.5 mA), and M4 at 120 um or 160 um with and without a larger gate coil (NF 6.8 to 7.4 dB, S21 at 10.6 GHz falls). In each, the larger devices added more capacitance at X or Z than they gave in gm.

The remaining way forward is a larger change: more current in the cancelling path together with an input network of higher order that absorbs the larger capacitance at X. That is left to the next revision of the core.
