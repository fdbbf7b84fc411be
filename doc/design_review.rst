Design review
=============

The plan of kotare-lna was reviewed before design work by reviewers who had no part in it, and a second review of the revised plan followed. Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. Figures come from the schematic at trim code 8 in the whole run ``signoff run signoff/lna.toml`` unless the row says otherwise. Rows that depend on the model, the trim procedure or the layout are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, with figure
   * - DR1
     - The follower carries the cancelling signal current, about gm3 (RF/Rs) vX. At 1.2 mA and high gm/ID it cuts off near -24 dBm and the first stage's IIP3 falls to about -14 dBm. A model fitted branch by branch would not see it.
     - blocks iip3
     - Mn3 runs at a gm/ID near 5.5 and RF/Rs is reduced to 4, so the cut-off vX (Rs/RF over gm/ID) rises. I3 is about 1.5 mA at code 8. The first stage's coefficients are to be fitted from one bench driving X and Y together.
     - The sparam bench prints Z's DC level and Mn3's gm/ID at every corner: 0.37 V and 5.4 at tt, 0.29 V and 4.9 at ss_hot, 0.33 V and 7.0 at ss_cold, 0.44 V and 5.5 at ff_cold. The iip3 rows and the transistor two-tone wait for the model (pending).
   * - DR2
     - An inverter's current falls to about 0.2 of typical at ss_cold, so a current set by the constant-gm reference no longer matches gm2. The cancelling ratio moves from 0.5 to 1.6 across corners.
     - blocks nf, s21, function
     - Changed again in the second review (R2-1): Mn2 and the DAC both mirror NBIAS from the constant-gm reference, so the ratio of I3 to Mn2's current is fixed by device sizes.
     - s21, s11, nf and function rows at every corner. S21 is 7.24 dB at ss_hot and 7.69 dB at ss_cold, and function 7.98 dB at ss_hot, so the rows are still open (pending). The trim table waits for the trim procedure.
   * - DR3
     - A class-A output stage at 5 mA saturates near -4 dBm into 39 ohm, so OIP3 is about +5 dBm.
     - costs margin on iip3
     - M4 carries 8.5 mA at tt with rsil degeneration.
     - Output block bench of the first cut (recorded in ``runs/blocks.md`` by a corner script since replaced by ``make blocks``): OIP3 9.0 dBm at tt, 7.5 dBm at ss_hot and 7.1 dBm at ss_cold, short of +8 dBm at the ss corners. The iip3 row waits for the model.
   * - DR4
     - The stage gains did not multiply out to the S21 budget with the pads counted.
     - blocks s21
     - The sparam bench prints each stage's gain. A series gate coil (LG, 1.5 nH) in the output stage hides M4's gate capacitance from Z and lifts S21 at 10.6 GHz by about 3.5 dB.
     - s21 row. tt: input network 1.10 and 1.59 dB, X to Z 8.03 and 2.88 dB, Z to RFOUT 0.87 and 5.50 dB (3.1 and 10.6 GHz); S21 10.01 dB least. Open at the ss corners.
   * - DR5
     - Only 0.68 to 0.8 of the cancelling current reaches Z through 2 pF of Cw.
     - costs margin on nf and trim range
     - Cw is 7.3 pF, and the cancellation condition is stated with the transconductances into Z.
     - nf row (open, 6.83 dB at tt). The trim code at tt waits for the trim procedure.
   * - DR6
     - NF and IIP3 both hang on RF. 127 ohm gives NF over 5 dB at 10.6 GHz, and 250 ohm brings IIP3 to -8.1 dBm.
     - blocks nf or iip3
     - RF is about 205 ohm (RF/Rs of 4), and the noise bench holds the source at 290 K whatever the corner's temperature.
     - nf row at ss_hot: 8.18 dB (open). The iip3 row waits for the model.
   * - DR7
     - With the Miller term of Mn2/Mp2 the capacitance at X reached 1 to 1.9 pF, past what a ladder can match to -7 dB at 10.6 GHz.
     - blocks s11
     - Mn2 and Mp2 are AC-coupled and sized at 69 um and 84 um. The input network is a ladder of the pad, L1 (coupled to L2) and the capacitance at X.
     - s11 row: -8.38 dB at tt, -6.13 dB at ss_cold (open). The sparam bench prints the capacitance at X seen from L1 at 10 GHz: 295 fF at tt, 317 fF at ss_cold.
   * - DR8
     - Halving RF cannot fail the s11 row.
     - blocks CI
     - The RF fault is aimed at spec:s21.
     - The fault entry is not planted yet (pending).
   * - DR9
     - The current budgets summed to more than the power budget.
     - minor
     - The power budget is the sum of the blocks at the trimmed code.
     - power row: 17.35 mW at tt (met).
   * - DR10
     - After a long power-down, Cy and Cz form two high-pass sections whose tail needs 16 to 31 ns to come within 1 dB.
     - costs margin on wakeup
     - Every coupling time constant is about 2.5 ns or less: Cy with 1 kohm, Cgn with 1 kohm, Cgp with 2.3 kohm, Cz with 0.5 kohm.
     - wakeup row from a fully discharged start (every node at 0 V): 17.1 ns at tt, 20.9 ns at ss_hot, 25.6 ns at ss_cold, 13.0 ns at ff_cold (met).
   * - R2-1
     - At ss_cold a follower current mirrored from an inverter replica falls with the inverter. A 60 um by 150 um self-biased inverter carries 1.58 mA at tt and 0.33 mA at ss_cold, and its gm falls from 30.5 to 12.0 mS, while the capacitance at Z stays, so the gain from X to Z collapses at 10.6 GHz.
     - blocks s21
     - Mn2 and Mp2 are AC-coupled from X through separate capacitors, Mn2 biased from NBIAS (constant-gm) and Mp2 from W. The DAC mirrors the same NBIAS. The capacitance at Z is budgeted with the gate coil LG.
     - sparam at ss_cold: gain from X to Z 6.37 dB at 3.1 GHz and 0.57 dB at 10.6 GHz, S21 7.69 dB least. The case is still open and listed under s21.
   * - R2-2
     - Reversed DAC slice weights give the same 16 currents in another order, so a trim search over every code finds the same best current and the planted DAC fault passes every model row. Slices at half size span only about 14%.
     - blocks a fault and the trim range
     - The dac bench steps every code and prints the worst error of the DAC current against 0.75 + code/30, normalised to the mean of codes 0 and 15. The project row dac_code_error holds it to 1.5%.
     - dac_code_error row: 4.4e-5 % worst (met). The planted fault that must fail it, and the model bench's own copy of the figure, are not built yet (pending).
   * - FC2
     - The wake bench started with every node at 0 V. After a real power-down Z rests near 1.0 V, is kicked above the supply at the enable edge, and wake-up exceeds 40 ns at ss_cold.
     - wakeup row missed; overvoltage on lv devices
     - The wake bench adds a settled start (1 s of power-down after the supply ramp, with each coupled node's drift over the last tenth printed) beside the discharged one, takes the later wake-up, and prints each coupled node's power-down and running level and the node extremes. The design fix, holding the coupled nodes in power-down, is open.
     - wake bench, see the start-up, wake-up and loop bench notes: the settled start is the later case at every corner and misses 40 ns at ss_cold (pending).
   * - FC3
     - With the start-up device's gate grounded the reference still started from leakage before the bench read it, so the ratio row could not fail at three corners.
     - startup row cannot catch a dead start-up
     - The startup bench releases the reference from a forced stuck state (VP at VDD, VN at 0 V, EN high) and times it to 90% of its settled current.
     - startup_time row and the planted fault startup_gate_grounded, caught by signoff's fault run at all four corners (999.95 ns against 10 ns).
   * - FC7
     - The loop bench judged the phase margin at one low crossing, printed no gain margin, and rebuilt lna_top by hand.
     - stability row judged on the wrong crossing
     - lna_top carries a loop probe at F, with zero values in normal use. The loop bench switches it with alter, and its measurement prints the margin at every 0 dB crossing and every -180 degree crossing, proved on a three-pole loop of known margin.
     - stability row; gm_db is printed beside pm_deg at every corner.
   * - FC10
     - The wake deck ran its transient twice.
     - CI time
     - Every deck keeps its analyses in its .control block alone, or in dot lines alone.
     - all decks in benches/ and benches/blocks/ were checked.
   * - BR5
     - The startup ratio divided two readings of the same run, so a reference stuck at one corner alone read 1.00.
     - blocks startup (cannot fail)
     - Project rows hold the settled current within 10% of its 50 uA design value and the start-up time from the forced stuck state to 10 ns, at every corner.
     - startup_current (missed at ss_cold, pending) and startup_time rows.
