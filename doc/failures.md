# Design failures

Each entry is a failure met while the amplifier was built, with its cause and the fix that was taken. The entries come in the order they were met, first from the first cut and then from the redesign of the core. A figure is from the schematic unless its entry names the extracted core or the whole run (`make signoff`).

## Inverter-referenced follower current collapses at ss_cold

A self-biased copy of the cancelling inverter (60 um n, 150 um p, L 0.13 um) carries 1.58 mA at tt but 0.33 mA at ss_cold, and its gm falls from 30.5 to 12.0 mS. With I3 mirrored from such a replica, gm3 follows it down and the gain from X to Z at 10.6 GHz falls by several dB at ss_cold.

Cause: VTN plus |VTP| rises by about 0.2 V from tt to ss_cold while VDD falls 60 mV, so the trip-point current of any inverter collapses.

Fix: Mn2 and Mp2 are AC-coupled from X. Mn2 mirrors the constant-gm reference through NBIAS, Mp2 is self-biased from W, and the DAC mirrors the same NBIAS. Mn2's current and I3 then come from one reference and keep their ratio over corners.

## Feedback resistor drawn at five times its value

The first core drew RF as rppd w=2 um, l=6 um, which is about 780 ohm, not the 150 to 280 ohm intended. S11 looked acceptable, but the gain at Y was far too high for the follower's linearity.

Cause: the rppd body is about 260 ohm/sq with about 67 ohm um of end resistance, and the squares were counted the wrong way round.

Fix: RF was redrawn as rppd w=4 um, l=4 um (about 280 ohm, checked by a DC run of the resistor alone). The first cut then shortened it to l=2.9 um (about 205 ohm) to lower the swing at Y. The redesigned core uses 220 ohm (w 4 um, l 3.13 um).

## Noise figure raised by short RF fingers

With 1.5 um fingers on the RF devices the noise figure at 3.1 GHz was 5.5 dB, with 0.75 um fingers 6.0 dB, and with 3 um fingers 5.1 dB (same currents). The kit's rfmode model raises the gate resistance it reports as the finger count grows.

Cause: the model's gate and substrate resistance noise of Mn2 is as large as its channel noise at short fingers.

Fix: 3 um NMOS and 4 um PMOS fingers on the RF devices. The layout must keep the gate contacts at both ends of each finger, because a capacitance-only extraction has no gate resistance.

## Degenerated DAC units do not track the reference

A DAC unit with rsil degeneration (72 mV drop) kept its own gm at 13.8 mS, but I3 then followed the rsil sheet resistance (+34% at ss_hot, -26% at ff_cold) rather than the reference. The ratio of I3 to Mn2's current moved by about 25%, which used most of the trim range before any mismatch.

Cause: a degenerated mirror divides the reference voltage by a resistor whose corner spread differs from the reference's.

Fix: the units are plain 0.7 um by 0.13 um NMOS near the reference diode's current density. At I3 of about 1.6 mA the sink's own gm is 12.6 mS, inside the 15 mS noise budget, so degeneration is not needed.

## DAC slices settled slowly

The first slice switches settled in 8 to 9 ns at ss_cold.

Cause: a narrow PMOS pass device, which does the work when passing NBIAS at 0.65 to 0.8 V, and a slice decoupling capacitor that shared charge with NBIAS.

Fix: the PMOS of each transmission gate is 8 um and the decoupling capacitor about 5 fF per unit. Slices settle in 3 to 5 ns.

## Bias start-up slow, then reference current 50% high

The first constant-gm reference took 10 ns before its current moved after the enable edge, and then ran at 75 uA a branch instead of 50 uA.

Cause: the start-up NOR had a 0.15 um by 10 um pull-up, and Rref was 7.5 um long.

Fix: the pull-up is 0.5 um by 2 um (start-up under 4 ns) and Rref is 10 um long.

## Output stage gain low at 3.1 GHz

The first output stage lost 1.5 dB at 3.1 GHz.

Cause: Co and Cz were too small against 50 ohm and M4's gate, and the load was too low. Raising RD did not help, because the drain voltage of M4 collapsed at ss_hot.

Fix: Co of 3.8 pF, Cz of 3.5 pF and LD of 1.6 nH with RD kept at 44 ohm.

## S21 at 10.6 GHz under 9 dB at tt

The first integrated run gave S21 of 6.6 dB at 10.6 GHz at tt, with 11.2 dB at its peak.

Cause: the gain from X to Z falls to about 3 dB at 10.6 GHz, because gm3 and gmb3 (about 9 mS together) are small against the capacitance at Z, which includes M4's gate through Cz.

Fix: a 1.5 nH gate coil (LG) between Cz and M4's gate hides M4's gate capacitance from Z at the top of the band. That brought the first cut's S21 at tt to 10.1 dB least, while the ss corners still missed. The redesign meets the row at every corner, with 9.88 dB least at ss_hot and 12.44 dB at tt (whole run of commit f4d2cf0, `make signoff`, extracted core, code 8).

## Wake-up over 40 ns at ss_hot

With Mp2's gate biased from W through 10 kohm and coupled through 2.4 pF, wake-up took 40.3 ns at ss_hot. W fell to 0.04 to 0.1 V after the enable edge and recovered with a time constant of about 24 ns, with Mn2 in triode.

Cause: a gate time constant ten times the 2.5 ns budget.

Fix: Cgp of 0.87 pF with 2.3 kohm (about 2 ns). Wake-up is 20.9 ns at ss_hot and 25.6 ns at ss_cold.

## Wake bench stopped at ff_cold

The wake bench stopped with "timestep too small" on Cw at ff_cold when the supply was stepped on at time 0 with every node at 0 V.

Cause: an instant supply step into a fully discharged circuit.

Fix: the bench ramps the supply from 0 to VDD in 1 ns, with every node still starting at 0 V, and raises EN 4 ns after the ramp ends.

## Power-down current over 2 uA at ff_cold at 85 C

The whole amplifier drew 3.41 uA in power-down at ff_cold at 85 C, over the 2 uA stretch limit.

Cause: the off-state leakage of the 1.2 mm header PMOS at L 0.13 um.

Fix: the header is drawn at L 0.2 um, which gives 1.39 uA at ff_cold and 0.33 uA at tt at 85 C, at the cost of about 0.05 dB of S21 and 0.03 dB of NF at tt.

## Noise figure of the whole amplifier over 5 dB

The first integrated run gave NF of 6.8 dB at tt. At 10.6 GHz M4 contributes 29% of the output noise, Mn2 and Mp2 22%. After the gate coil, M4's share at 10.6 GHz is 17%, and Mn2 and Mp2 give 38% at 3.1 GHz.

Cause: the gain ahead of the output stage is small, and the noise of Mn2 and Mp2 is not cancelled. Their gm (about 43 mS at tt) is held down by the capacitance that more width adds at X and Z (design trades, First cut).

Fix: open. The core was redesigned, and three recorded attempts on the redesign did not bring NF to 5 dB (design trades, Noise figure attempts). The whole run of commit f4d2cf0 gives 7.22 dB at tt and 8.92 dB at ss_hot (`make signoff`, extracted core, code 8), and the row stands in the pending list.

## Match and stability held only by the multi-finger gate resistance

With the RF devices written as multi-finger instances (`ng` of 5 to 40, `rfmode=1`), the first cut met S11 and K. Written as repeated single-finger instances, as the layout will be drawn and extracted, the same sizes miss both rows.

| Figure at tt (schematic, code 8) | Multi-finger | Single fingers |
|---|---|---|
| S11, greatest from 3.1 to 10.6 GHz | -8.38 dB | -4.62 dB (at 8.9 GHz) |
| Rollett K, least from 0.1 to 30 GHz | 5.52 | 0.71 (at 9.4 GHz) |
| S21, least and greatest in band | 10.01 and 12.07 dB | 10.06 and 14.69 dB (peak near 8.4 GHz) |
| Capacitance at X at 10 GHz | 295 fF | 477 fF |
| Rin at X at 5.2 GHz | 66.2 ohm | 67.0 ohm |
| Gain from X to Z at 3.1 and 10.6 GHz | 8.03 and 2.88 dB | 7.87 and 5.08 dB |
| NF, greatest in band (290 K source) | 7.14 dB (at 3.1 GHz) | 6.48 dB (at 10.6 GHz) |
| Loop bench phase margin | 117.9 deg | 116.8 deg |
| Loop gain, greatest in band | -8.8 dB | -9.2 dB |
| Loop phase at -180 deg | 11.2 GHz, 13.3 dB gain margin | 9.4 GHz, 13.7 dB gain margin |

Cause: with `rfmode=1` and `ng` above 1, the kit's wrapper gives a gate resistance that grows with the finger count (43 ohm at the gate of the 23-finger Mn2, 4.9 ohm for the same width as single fingers). That resistance hid part of each gate's capacitance from X and Z and damped the input node. Without it the capacitance at X rises by 180 fF, the input ladder no longer matches it, and the peak near 9 GHz brings K below 1. The lower gate resistance noise improves NF at 3.1 GHz by 1.4 dB.

Fix: every RF device (Mn1, Mp1, Mn2, Mp2, Mn3 and M4) is written as repeated single-finger instances with the same finger width and total width, which the extraction then agrees with. The match and the stability are restored by the redesign of the core (design trades, Core redesign), not by gate resistance.

The figures come from `signoff sim signoff/lna.toml sparam --corner tt`, `noise --corner tt --samples 0` and `loop --corner tt`. The sparam bench reads Mn3's operating point by instance name, so the single-finger run used a copy of it that reads the first of Mn3's fingers. The loop bench's 116.8 deg belong to its 0 dB crossing at 0.20 GHz, which Cblk and the bias networks set. In band the loop gain stays below -9 dB, and the bench does not print the gain margin, so its margin row is judged on the wrong crossing. The gain margin above was read from the bench's loop curve.

## MIM top plate left open on a narrower capacitor

A test core with a 30 um by 30 um coupling capacitor failed LVS with one `cap_cmim` top plate on a net of its own, and DRC with a TopMetal1 notch (TM1.b) at the same place.

Cause: the layout script took each top plate down on TopMetal1 from a fixed 0.5 um above the MIM's edge. The kit's PCell insets its TopMetal1 plate by 0.51 um on that size, so the drop stopped 10 nm short of the plate.

Fix: the drop now starts from the PCell's own TopMetal1 plate and overlaps it by 1 um, whatever the capacitor's size.

## Gain from X to Z lower with the extracted core

With the core first extracted, the gain from X to Z at 5.2 GHz was 4.06 dB at tt and 1.84 dB at ss_cold, against 4.99 and 2.66 dB from the schematic with its wire loads (`signoff sim signoff/lna_core.toml core_gain`, code 8).

Cause: the schematic allowed 15 fF on Y and W, 10 fF on G3 and nothing on Z. The extraction found 68 fF on Y, 91 fF on W and 85 fF on Z. Each single-finger device carries about 1.5 fF in its drain strip and Metal1 stub, over 40 fingers on W, and Cw's bottom plate adds 44 fF on Z. Narrowing the signal tracks and spines from 0.4 and 0.6 um to 0.3 and 0.4 um removed only 2 to 4 fF a net.

Fix: neighbouring fingers now face drain to drain and source to source, the tracks of W, Y and Z lie nearest their rows and their spines nearest the bands, and the tracks are 0.6 um apart. Y, W and Z then carried 50, 62 and 78 fF, and the gain was 4.45 dB at tt and 2.15 dB at ss_cold, 0.5 dB under the schematic. The rest is the fingers' own strips and Cw's bottom plate. The present core gives 6.74 dB at tt and 4.64 dB at ss_cold (core_gain_xz in the whole run of commit f4d2cf0, extracted core, code 8), still short of the plan's 11 dB (pending `lna_core:spec:core_gain_xz`).

## Stability lower with the extracted core

With the core extracted, Rollett K at tt falls from 0.71 to 0.27 (both at 9.4 GHz) and S11 rises from -4.62 to -4.18 dB, while S21 in band stays at 10.0 to 14.9 dB (0.31, -4.14 dB and 10.2 to 15.5 dB with the final wiring) (`signoff sim signoff/lna.toml sparam --corner tt`, code 8, on a copy of the bench that does not read Mn3's operating point by instance name).

Cause: the extracted devices are simulated with the kit's `pre_layout=0`, which drops the model's own allowance for gate fringe and overlap capacitance, and the extracted wiring puts back less of it at X (422 fF at 10 GHz against 477 fF). In copies of the extracted netlist, removing every coupling between the core's signal nets left K at 0.24, and removing all of its wiring capacitance lowered K to 0.05, so the loss comes from the devices' extracted form and not from a coupling of the drawn wires.

Fix: the redesign of the core with every RF device as single fingers (design trades, Core redesign). It matches and stabilises the amplifier with the core as extracted, and its figures come from the whole run of commit f4d2cf0 (the clean-clone CI run), with the extracted core at code 8.

| Corner | Rollett K, least | S11, greatest in band | Phase margin | Gain margin |
|---|---|---|---|---|
| tt | 15.91 | -8.85 dB | 133.6 deg | 14.3 dB |
| ss_hot | 24.29 | -9.46 dB | 129.9 deg | 15.4 dB |
| ss_cold | 28.44 | -9.35 dB | 129.7 deg | 15.6 dB |
| ff_cold | 11.67 | -8.28 dB | 137.0 deg | 13.4 dB |

## Noise contributors lost with the extracted core

With the core extracted, `signoff sim signoff/lna.toml noise --corner tt --samples 0` counted 1.90 of F - 1 at 3.1 GHz (2.14 at 10.6 GHz) under `other`, and the input pair, RF, cancelling and follower groups read zero.

Cause: the post script grouped the devices by instance path, and the extraction renumbers the core's devices.

Fix: the script now groups each core device by its kind and nets, read from the netlist that was simulated (the noise contributors section of the measurements document). The same run then put nothing under `other`. In the whole run (`make signoff`, extracted core, code 8) `other` holds 0.008 of F - 1 at tt, nearly all of it the loss resistor of the output coil LO, which no group names. LO's loss resistor is now under coils, and a noise source that fits no group fails the run instead of being counted under `other`.

## Headroom bench stopped with the extracted core

With the core extracted, `signoff sim signoff/lna.toml headroom --corner ss_hot` stopped on "no such device or model name n.xdut.xcore.xmn2_01.nsg13_lv_nmos", so the headroom row was not measured.

Cause: the bench read the operating point of the core's current sources by instance name.

Fix: the bench reads each of them through a replica finger whose terminals copy the core's labelled nets, and the post script checks every replica against the fingers of the simulated core (the headroom section of the measurements document).


## Mp2's shift sink in triode at ss_hot

The first build of the redesign set Mp2's gate 0.2 V below W with a 40 uA sink from NBIAS. At ss_hot the sink carried 27 uA with 0 mV of margin, because its drain is Mp2's gate, which sits at VDD less Mp2's VSG (0.23 V at 4 mA).

Cause: the gate voltage is set by Mp2's own current, so no choice of the sink's density leaves it 50 mV above Vdsat there.

Fix: a divider of 5 kohm from W over 7.5 kohm to VSS, in the same poly, with 500 and 750 ohm switched across during SETTLE so that the ratio holds and no step is left when SETTLE falls. W then sits at GP2/0.6.

## Bias mirrors in triode at ss_hot

The VB4 leg's PMOS had 35 mV or less above Vdsat at ss_hot, as in the first-cut review (FC8), and the NBIAS leg 71 mV.

Cause: VB4 sits 0.88 V above VSS at ss_hot, so the PMOS has 0.26 V, while its 6.25 uA/um at L 0.5 um needs about 0.23 V.

Fix: every PMOS of the reference and its legs is three times as wide at the same ratios (gm/ID about 10), and the output cascode has 130 fingers instead of 98, which gives M4 75 mV at ss_hot.

## S21 under 9 dB at the slow corners after the redesign

With RZ at Z, a plain 3.8 pF Co and LD of 1.4 nH, S21 was 7.3 dB at ss_hot and 7.5 dB at ss_cold (schematic, code 8), with the gain falling at both ends of the band.

Cause: RZ took 2 dB from X to Z, and the output stage gave -1 dB at 3.1 GHz (LD shunts the drain) and +3 dB at 10.6 GHz into a bare 50 ohm.

Fix: RZ is removed, LD is 2 nH with about 1.2 kohm across it, and Co (1.5 pF) with a 1 nH series coil LO steps the load up at the drain at both ends of the band. S21 was then 10.3 dB least at ss_hot on the schematic. With the extracted core the whole run of commit f4d2cf0 gives 9.88 dB there (code 8).

## Negative coupling of the input coils costs gain at 10.6 GHz

With k = -0.5 and L2 of 2 nH, S11 was -19.7 dB at tt but the gain from the source to X fell to -5 dB at 10.6 GHz, and S21 to 3.4 dB.

Cause: the coupling cancels L2 for the feedback current, so at the top of the band the source is matched by RF and Y's output more than by X, and the power goes into the feedback path.

Fix: k = -0.3 with L2 of 3 nH, which keeps S11 at -8.6 dB or less at every corner and loses 2.7 dB at 10.6 GHz.

## DAC slow to settle with its reference decoupled

With 1 pF on DG, the DAC bench's 16-unit slice step did not reach 99% within its 15 ns.

Cause: DG is a diode of two units (about 2.5 kohm), so 1 pF gives a 2.6 ns tail.

Fix: 0.3 pF on DG, 23 dB of attenuation of the diode's noise at 3.1 GHz, and the step settles in 7.2 ns at tt.

## Power-down current over 1 uA at ff and 85 C

The amplifier draws 1.91 uA in power-down at ff, 1.14 V and 85 C (crossing), and 2.00 uA at ff, 1.26 V and 85 C. The plan's budget is 1 uA, and the specification's stretch row 2 uA.

Cause: the 1.8 mm header alone leaks 1.30 uA of the 1.91 uA, with VDD across it. M4 leaks 0.19 uA, and the enable buffers and the bias mirrors the rest. At L 0.3 um and 2.4 mm the header still gave 1.57 uA, so its leakage hardly follows L.

Fix: open for the plan's 1 uA. A narrower header costs drop at the 6.4 mA that it carries. With the reference that sets a MOS gate-source voltage across rppd, the amplifier draws 1.93 uA at ff_cold and 85 C, which meets the 2 uA stretch row, 0.44 uA at tt and 0.09 uA at ss_hot and ss_cold, all at 85 C (`signoff sim signoff/lna.toml supply --corner NAME`, extracted core, code 8). The fall from 2.06 uA was not traced.

## Wake-up over 40 ns after the redesign

The wake bench gives 57.5 ns at tt for the first build of the redesign and 50.1 ns for the last (`signoff sim signoff/lna.toml wake --corner tt`), against the specification's 40 ns. At ss_cold the envelope had not settled by the end of the bench's 75 ns, before the last change.

Cause: a probe of the bench's netlist at tt showed that G3 rises with VDDS at the EN edge while the DAC's reference is still off, so the follower pulls Z to about 1.05 V and Cw pulls W to 1.15 V. The DAC's diode node DG took until about 30 ns to reach its level with 1 pF on it. Z then fell to 0.4 V after SETTLE had opened the bypasses, and Cz pulled M4's gate from 0.84 to 0.49 V, which returns through 5 kohm and 3.5 pF (17.5 ns). The bypass of Mn2's gate, a 2 um and 4 um transmission gate at 0.6 to 0.75 V, also left GN2 about 0.1 V short of NBIAS when SETTLE fell.

Fix: DG's capacitor was cut to 0.3 pF and SETTLE lengthened, which gave 54.8 ns (53.4 ns with four times wider bypass gates, which cost 0.5 dB of S21 at ss_hot and were not kept). The DAC's reference mirror was then made 1:3 into six diode units and SETTLE lengthened again, which gave 50.1 ns. The header was then delayed until the DAC is up (see Wake-up set by the charge of the bias nodes at ss_cold).

## Reference current 32% low at ss_cold

Released from its forced stuck state, the constant-gm reference settled at 36.19 uA a branch at ss_cold, 0.724 of its design value of 50 uA. It gave 53.28 uA at tt, 55.27 uA at ss_hot and 54.06 uA at ff_cold, so ss_hot was at 1.105 as well (`signoff sim signoff/lna.toml startup --corner NAME`, extracted core, code 8).

Cause: a constant-gm reference holds gm of Mn1 at about 1/Rref, not its current, so the current goes as 1/(mu Rref^2). At ss_cold the higher mobility at -20 C takes 17% of it and the wcs rppd 13%, and the slow MOS and the 1.14 V supply about 3% each (design trades, Bias reference over corners).

Fix: the reference sets a MOS gate-source voltage across rppd. Mvt runs at about 12 uA/um and L 1 um, where its VGS rises at ss by nearly as much as rppd does at wcs, falls at ff as rppd does at bcs, and hardly moves with temperature. The branch is 48.83 uA at tt, 47.74 uA at ss_hot, 47.98 uA at ss_cold and 49.98 uA at ff_cold (0.955 to 1.000 of 50 uA), and the reference starts in 2.4 to 4.9 ns (`signoff sim signoff/lna.toml startup --corner NAME` on the bias block with the header delay, extracted core, code 8). It was first tried as attempts vgs_reference and vgs_reference_su1u on a copy of the design before the header delay (design trades, Bias reference over corners). The current now depends on the MOS and rppd corners moving together, as the signed-off corners pair them. At ss with bcs resistors it runs at 61.55 uA (1.231) on that earlier copy, against 48.37 uA for the constant-gm core (`signoff sim design/reference_corners.toml startup --corner ss_bcs`), a corner that no row judges.

## Wake-up over 40 ns at ss_cold from the settled power-down state

From a discharged start the amplifier wakes in 17.9 ns at tt and 26.1 ns at ss_cold, but after 1 s of power-down it takes 29.2 ns at tt and 44.8 ns at ss_cold (`signoff sim signoff/lna.toml wake --corner ss_cold`, schematic). At the EN edge Z is kicked to 1.88 V at tt and 1.73 V at ss_cold, and G3 to 2.00 V at ff_cold, above the supply of an lv device.

Cause: in power-down Mn3's gate is held at VDD and the DAC is off, so Z rests near 1.0 V (0.95 V at ss_cold), while W and GP2 drift down to 0.22 to 0.29 V through leakage. Cw and Cz keep that charge, so the enable edge drives Z above the supply and the output stage's gate recovers slowly.

Fix: clamps on VDDS, X, W and Z hold every coupled node at 0 V in power-down, and G3 returns to the clamped VDDS, so no charge is left on Cw and Cz. The settled start's power-down levels are all 0 V, and the highest node during wake-up is G3 at 1.205 V at tt, 5 mV above the supply (`signoff sim signoff/lna.toml wake --corner tt`, extracted core). The wake-up time itself is in the next entry.

## Wake-up set by the charge of the bias nodes at ss_cold

With every coupled node clamped in power-down, the settled start at ss_cold still moved 0.30 dB over the last 10 ns of a 120 ns window, so the wake-up there was longer than 110 ns (extracted core, whole run). A probe showed the order of events after the EN edge. It was the wake deck with the bias nodes saved as well, run on the schematic core at ss_cold from the settled start, and it is not kept in the project. The reference was up in about 8 ns, but NBIAS reached its level only after 25 to 60 ns, and the DAC's diode node DG only after 20 ns. The header turned the core on at once, so the follower lifted Z to 1.03 V with no sink under it, and W rose to 1.1 V with Mn2's gate still low. When the DAC came up, Z fell to 0.35 V and pulled M4's gate 0.4 V low through Cz. When SETTLE fell at 27 ns, GN2 was still 90 mV short of NBIAS, and the gates then settled through their 5 kohm resistors (12 to 20 ns).

Cause: each bias node had to charge a coupling capacitor through its bypass from a small leg. NBIAS (238 uA) charged Mn2's 4 pF and the DAC's 2 pF filter, NB1 (45 uA) charged Mn1's 3 pF, and the 2 um by 4 um bypass gates pass 0.7 V poorly at ss_cold, where the n device is nearly off.

Fix: the header now waits for the bias. PWR_N falls after its own delay (20 kohm into 0.72 pF, about 13 ns at tt and 16 ns at ss_cold), and SETTLE falls about 8 ns after PWR_N. The NBIAS leg is doubled and Mn1's bias leg tripled, both at the same density, the DAC's filter is 4 kohm with 0.5 pF (the same 2 ns), NBIAS's own capacitor is 0.1 pF, and the p devices of the GN1, GN2 and M4 gate bypasses are 16 um. A 32 um switch on the W side of Mp2's divider was tried as well and taken out again, because its junction at W cost 0.22 dB of S21 and added 0.15 dB of NF at ss_hot for no gain in wake-up (`design/attempt.sh design/attempts/narrow_w_switch.patch BENCH CORNER`, records in `runs/attempts/narrow_w_switch/`). Narrowing M4's gate bypass to 4 um as well gave 0.03 dB more S21 at ss_hot, but its wake run at ss_cold stopped on a time step too small at M4's drain (`runs/attempts/narrow_w_and_g_switches/`), so it was not taken. The core now wakes into a settled bias and Z rises straight to its running level. In the same probe, ending SETTLE 4 ns sooner (0.3 pF) left GN2 and GP2 off their bias and gave 30.2 ns at ss_cold instead of 27.7 ns, and an earlier header (0.49 pF) let Z rise before the DAC was up. The extra legs raise the supply power at tt from 20.37 to 21.62 mW (whole runs, extracted core).

| Corner | Wake-up, settled start | Wake-up, discharged start | Gain at 5.2 GHz |
|---|---|---|---|
| tt | 21.91 ns | 21.91 ns | 13.02 dB |
| ss_hot | 27.28 ns | 27.27 ns | 9.83 dB |
| ss_cold | 27.66 ns | 27.61 ns | 9.95 dB |
| ff_cold | 17.52 ns | 17.52 ns | 15.27 dB |

The figures come from `signoff sim signoff/lna.toml wake --corner NAME` with the extracted core at code 8. The plan's 25 ns is missed at the ss corners, where the header delay alone is 16 ns.

## Wake bench read the gain 0.6 dB low

With the settled start taken from the power-down operating point and gear at a relative tolerance of 1e-3 (commit 094757e, `signoff sim signoff/lna.toml wake --corner NAME`, extracted core), the wake bench read 12.06 dB at tt, 8.80 dB at ss_hot and 8.92 dB at ss_cold, so the function row missed 9 dB at both ss corners. The sparam bench gives S21 of 13.05 dB at tt and 10.15 dB at ss_hot at 5.2 GHz (`runs/attempts/built/`).

Cause: the gear method damps a tone that it samples with only 12 steps a period, which is what a tolerance of 1e-3 allowed.

Fix: the bench integrates with the trapezoidal rule, which does not damp the tone. On the schematic core at tt, in the probe deck above, it gave 13.29 dB against 13.23 dB with gear at 1e-4 and 13.24 dB with gear limited to 4 ps steps, in 70 s against 279 s and 233 s for the settled start. The kept comparison with the extracted core is in Start-up, wake-up, loop and output benches, section Wake-up.

## DAC code error over 1.5% in a mismatch sample

The dac bench's ten fixed-seed mismatch samples at tt gave 0.34 to 1.97% of code error, with sample 6 over the project's 1.5% and sample 4 at 1.36% (`signoff run signoff/lna.toml`, whole run, and the same figures from `signoff sim signoff/lna.toml dac --corner tt --samples 10 -j 1` on commit 472857b). Before the bias block gained the header delay, the same seeds gave 0.18 to 0.99%, and with nine unconnected devices added to that older bias block in a scratch copy, which is not kept, they gave 0.37 to 0.78% (`signoff sim signoff/lna.toml dac --corner tt --samples 10` on commit c76368f and on that copy). Devices ahead of the DAC in the bench's netlist take their own draws, so the same seeds give the DAC other values, and the three sets are three draws of one spread.

Cause: the slices' own mismatch. The kit's models give an NMOS a threshold spread of 3.9 mV um over the square root of its area (`sg13g2_lv_nmos_delvto_mm`), which is 12.9 mV for a unit of 0.7 um by 0.13 um. With the kit's current factor, width and length terms, a unit's current then varies by 10.7% (one sigma) at 23 uA, read over 100 units in each of four samples of a scratch deck that is not kept. Whatever moves every unit alike, such as the reference diode, the p mirror and XMref_s, is removed by the normalisation to codes 0 and 15, so each code's error is the slices' and the fixed part's own spread, about 0.045 times a unit's (0.48%). By a hand estimate that draws the unit sums, the worst of 16 codes in ten samples is then about 1.2%, and one set of ten in ten goes over 1.5%.

Fix: every unit, the six of the diode included, is 1.1 um by 0.26 um in two fingers that share the drain. The kit gives it 7.3 mV, and its current varies by 6.5% in the same scratch deck, so the hand estimate puts the worst of ten samples near 0.73%, over 1.0% in about one set in 25. At 0.13 um the kit's threshold is about 0.12 V higher than at 0.26 um, so the longer unit keeps its Vdsat with 1.6 times the width rather than twice, and the shared drain keeps its capacitance at Z within about 10% of the old unit's. XMref_s is 0.825 um, which holds I3 in the amplifier within 0.5% of its former value. The trades behind the size, the decoupling of DG and the slice gates, and the cost in S21 are in the design trades, section Trim DAC units.

| Figure | Before | After | Run |
|---|---|---|---|
| Code error over 10 samples at tt | 0.35 to 1.97% (sample 6) | 0.17 to 0.85% (sample 10) | `signoff sim signoff/lna.toml dac --corner tt --samples 10 -j 1` |
| Code error without mismatch, greatest over the four corners | 0.00005% | 0.00015% | `signoff sim signoff/lna.toml dac --corner NAME --samples 0` |
| DAC capacitance at Z (dac_cout_ff) at tt | 50.70 fF | 55.59 fF | the same, tt |
| Least current-source headroom at ss_hot and ss_cold | 51.1 and 160.7 mV | 51.1 and 160.7 mV | `signoff sim signoff/lna.toml headroom --corner NAME` |
| DAC units' own margin at ss_hot and ss_cold | 79.9 and 163.5 mV | 80.3 and 183.3 mV | the same |
| Wake-up and gain at ss_cold | 27.655 ns, 9.95 dB | 27.653 ns, 9.90 dB | `signoff sim signoff/lna.toml wake --corner ss_cold` |

The dac bench runs the DAC and the bias block from their schematics. The headroom and wake figures come from the schematic DAC with the extracted core (after `make layout`), at code 8. Before is commit 472857b, after is the DAC as it now stands. With the reference that sets a MOS gate-source voltage across rppd as well, the whole run on a clean clone of commit 6ea5878 gives 0.20 to 0.83% over the ten samples (sample 10 worst), so the row is met.

## Start-up bench stopped at ss_cold

After the W-side switch of Mp2's divider was narrowed again, the startup bench stopped at ss_cold 26 ns after its EN edge on a settled supply, with "timestep too small" at the node between L1 and its loss resistor (whole run on commit a79f843, `make test` on a clean clone). With no figure there, the start-up fault could not be judged either. The supply bench had stopped the same way at 85 C at ss_hot and ss_cold with the wider switch, and converged with the narrow one.

Cause: the gear integration at the sign-off's default charge and current tolerances failed to converge on the wake-up transient through the input coils, a numerical failure that moves with details of the netlist which leave the operating point alone.

Fix: the startup deck sets chgtol to 1e-16 and abstol to 1e-13. It then runs at all four corners with the same figures to 0.02 ns and 0.0001 of the ratio, and the planted start-up fault still reads 999.95 ns at every corner (`signoff sim signoff/lna.toml startup` on a copy with and without `tests/faults/startup_gate_grounded.patch`). The trapezoidal rule ran at ss_cold but stopped at tt, so it was not taken.

## Supply bench stopped at its first step at tt

With the new bias reference the supply bench stopped at tt 0.2 ps after the start, with "timestep too small" in the branch of the input loop's source (`v.xdut.vloop`), so the power row had no figure. The same run at 85 C converged and gave 21.85 mW and 0.444 uA (`design/attempt.sh design/attempts/supply_gear_reltol_1e-4.patch supply tt`, record in `runs/attempts/supply_gear_reltol_1e-4/`). The bias block's attempts had shown the same stop on a circuit with an equal operating point.

Cause: gear at reltol 1e-4 fails to take its first step from the power-down operating point, a numerical failure that comes and goes with details of the netlist which leave the operating point alone. The charge and current tolerances that cured the startup bench did not cure this one (the same run with chgtol 1e-16 and abstol 1e-13, in a scratch copy that is not kept).

Fix: the supply deck uses the trapezoidal rule at reltol 1e-3, as the wake bench does. At tt and 85 C, where both rules converge, it gives 21.854 mW and 0.4441 uA as gear does. It converges at tt (21.40 mW), ss_hot and ss_cold, and at 85 C at all four corners, which is every run that a row reads. At ff_cold and -20 C it stops 64 ns into the run, during the wake-up, at the input coil's node A1, and that run is read by no row (`signoff sim signoff/lna.toml supply --corner NAME`).

## Output bench over the 30 minute limit

In `make blocks` the output stage's two-tone bench had not finished after 30 minutes at tt, ss_cold and every crossing on a loaded machine, so the OIP3 had no figure there and `runs/blocks.md` kept the first cut's figures. At tt alone it stopped the same way (`signoff sim signoff/lna.toml output --corner tt --out build/blocks_out_tt`).

Cause: the RF devices written as single fingers give 8097 equations, and the transient took 120000 points at the 1 ps tran step, with three Newton iterations each. More than half of the time went to factoring the matrix in ngspice's default sparse solver.

Fix: the bench solves with KLU and runs at a 5 ps step after 10 ns of settling. A corner takes 3 to 4 minutes, and at ss_hot the intercept is the same as with the first step and settling to the printed 0.001 dB, and the tone power is within 0.02 dB (Start-up, wake-up, loop and output benches, Output stage).

## Model read the intercept 2 dB high

With a real third-order coefficient in each stage, the model's IIP3 came out 1.95 dB higher than the transistor two-tone of its own front-end run at tt at code 8 (200 MHz spacing, extracted core). It also rose as I3 fell, to +0.4 dBm at code 0, while the transistors stayed near -1.9 dBm.

Cause: the transistors' third-order products lag the fundamental by 53 to 63 degrees in the front end and by 164 degrees in the output stage. Taking each coefficient's magnitude with the sign of its real part made the first stage's product cancel part of the output stage's, where in the transistors the two add at an angle.

Fix: a first-order all-pass ahead of each cubic term carries the product's phase at 5.2 GHz (Behavioural model, Equations). The model then agrees with the front-end run's transistor two-tone within 0.62 dB at the four corners, and with the transistor two-tone at 10 MHz spacing within 0.77 dB (`make two-tone` on commit 34907d7).

## DAC code law off at Z's running level

In the whole amplifier the DAC's current departs from 0.75 + code/30 by 1.72% at tt and by up to 2.17% at ss_hot (model bench, extracted core), where the dac bench with Z held at 0.45 V gives at most 0.83% over its mismatch samples.

Cause: Z falls by about 70 mV from code 0 to code 15, because the follower's source drops as its current rises, and the output conductance of the undegenerated units takes 4 to 10% off each step.

Fix: none to the circuit. The trim steps every code, so the code law's slope does not enter the trimmed figures, and the steps stay within 0.13 LSB of one LSB, which the project's row model_dac_dnl holds to 0.5 LSB at every corner. The model bench prints the code error at Z's running level beside the DNL.
