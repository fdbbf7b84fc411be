Design review
=============

The plan of kotare-lna was reviewed before design work (DR1 to DR10), and its revision once more (R2-1 and R2-2). The first cut was then reviewed block by block (FC1 to FC12), the plan revised again was reviewed against its budgets (BR1 to BR5), the redesign of the core was reviewed before it was built (RR1 to RR11), and the datasheet's operating conditions once more (OC1). Each finding below has its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it.

Unless a row names another run, every figure comes from the whole run that ``make test`` made on a clean clone of commit 6ea5878, which runs the project's tests, draws the core and then runs ``signoff run signoff/lna_core.toml`` and ``signoff run signoff/lna.toml``. In that run the core is extracted from its drawn layout, every other block is simulated from its schematic, and every corner uses trim code 8. The whole run of commit d3cf34a, which adds the model, the trim and the DAC fault, gives the same figure for every transistor row, and the trim keeps code 8 at every corner. The model rows are met in that run, and the model has since been made to take the DAC current as its trim input, with each first-stage parameter a quadratic in it. With that model, iip3 is -1.87 dBm at tt and -3.54 dBm at ss_cold, iip3_mismatch -2.58 dBm worst over 5 samples, each trimmed to code 8, and model_agreement 0.010 dB at most (``make two-tone`` and ``signoff sim signoff/lna.toml model --corner tt`` on commit 34907d7), within 0.04 dB of the run of d3cf34a in IIP3. The sign-off tool words every status as "on the schematic", but every bench whose deck holds the core simulates the extracted core, and this table calls such figures extracted core. The dac bench holds no core and simulates the DAC and the bias block from their schematics. Both verdicts are SIGNOFF OPEN, so neither cell is signed off. lna_core is open on core_gain_xz, and lna on nf and nf_mismatch, each of which is in ``signoff/pending``. A block bench figure comes from ``make blocks`` on commit 785884a, whose circuit is the one of the whole run, as tabled in ``runs/blocks.md``. The bench that gave a figure is named in parentheses where the row does not make it plain. A figure marked schematic comes from the run that the design trades name for it. A fix that is open or only partly built names the row of ``signoff/pending`` that carries it. The redesign's findings were recorded without a severity, so their rows name the rows that they bear on instead.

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
     - Mn3 (6 x 3 um) runs at a gm/ID near 6 on 1.40 mA from the DAC at code 8 (schematic, design trades), and RF/Rs is 4.4. That is less current than the plan's 3 mA, so the follower cuts off near vX of 37 mV by hand (Rs/RF over gm/ID), against 45 mV in the first cut. The first stage's coefficients are to be fitted from one bench driving X and Y together.
     - Z sits at 0.390 V at tt, 0.322 V at ss_hot and 0.307 V at ss_cold, the least (sparam). The dac bench, which holds Z at 0.45 V, gives I3 of 1.53 mA at code 8 at tt. The bench no longer prints Mn3's gm/ID, because the extraction renumbers the core's devices. On the schematic it is about 6 at tt (8.5 mS at 1.40 mA, design trades). iip3 is -1.87 dBm at tt and -3.54 dBm least at ss_cold, after trim (met, model fitted on the extracted core, ``make two-tone`` on commit 34907d7). The model's fit takes X and Y together into the real load at Z from one front-end bench (Behavioural model). The transistor two-tone at 10 MHz spacing gives -1.76 dBm at tt and -3.26 dBm at ss_cold, within 0.77 dB of the model at every corner (``make two-tone``, ``runs/two_tone.md``).
   * - DR2
     - An inverter's current falls to about 0.2 of typical at ss_cold, so a current set by the plan's constant-gm reference no longer matches gm2. The cancelling ratio moves from 0.5 to 1.6 across corners.
     - blocks nf, s21, function
     - Changed again in the second review (R2-1). Mn2 and the DAC both mirror NBIAS from the bias reference, which sets a MOS gate-source voltage across rppd (design trades, Bias reference over corners), so the ratio of I3 to Mn2's current is fixed by device sizes (1.40 to 4.01 mA at tt, schematic, design trades). The redesign biases Mn1's gate from a mirror of NBIAS as well, so the input pair's current follows the reference too.
     - s21 is 12.29 dB at tt and 9.73 dB least at ss_hot, function_typical 12.86 dB at tt, and function 9.54 dB least at ss_hot (all met). nf is 8.93 dB at ss_hot (missed, pending ``lna:spec:nf``). The reference itself gives 0.977 of its design current at tt, 0.955 at ss_hot, the least, 0.960 at ss_cold and 1.000 at ff_cold, so startup_current is met at every corner (startup bench). The trim procedure keeps code 8 at every corner, so no corner sits at an end code (``make two-tone`` on commit 34907d7).
   * - DR3
     - A class-A output stage at 5 mA saturates near -4 dBm into 39 ohm, so OIP3 is about +5 dBm.
     - costs margin on iip3
     - M4 (53 x 2 um, 4 ohm rsil) carries 8.68 mA at tt (schematic, output bench in ``runs/blocks.md``) under a cascode, with RD across LD so that the drain keeps its swing at 1.14 V.
     - The output block bench gives OIP3 of +8.39 dBm at ss_hot and +8.75 dBm at ss_cold, both at 1.14 V, so the plan's +8 dBm is met with 0.39 dB to spare at ss_hot. It gives +10.67 dBm at tt and +12.39 dBm at ff_cold, and +9.29 to +10.90 dBm at the four crossings (schematic, ``signoff sim signoff/lna.toml output`` and ``signoff sim runs/crossings.toml output``, run by ``make blocks``). iip3 is met at every corner, -3.54 dBm least at ss_cold (model, ``make two-tone`` on commit 34907d7), and the output stage sets it (Behavioural model, Results).
   * - DR4
     - The stage gains did not multiply out to the S21 budget with the pads counted.
     - blocks s21
     - The sparam bench prints each stage's gain at 3.1 and 10.6 GHz. RZ was removed from Z. A 1.5 nH gate coil LG hides M4's gate capacitance from Z, and Co (1.5 pF) with a 1 nH series coil LO steps the load up at M4's drain at both ends of the band.
     - s21 is 12.29 dB least at tt and 9.73 dB at ss_hot (met). At tt the input network gives -1.38 and -2.67 dB, X to Z 10.63 and 8.10 dB, and Z to RFOUT 3.04 and 7.22 dB at 3.1 and 10.6 GHz (sparam at tt). The gain from X to Z at 5.2 GHz misses the plan's 11 to 13 dB at every corner, 4.75 dB at ss_hot and 8.10 dB greatest at ff_cold (core_gain_xz, pending ``lna_core:spec:core_gain_xz``).
   * - DR5
     - Only 0.68 to 0.8 of the cancelling current reaches Z through 2 pF of Cw.
     - costs margin on nf and trim range
     - Cw is about 7.3 pF (a 70 um by 70 um MIM), and the cancellation condition is stated with the transconductances into Z.
     - nf is 7.23 dB at tt (missed, pending ``lna:spec:nf``). The trim code at tt is 8, within 4 to 11 (``make two-tone`` on commit 34907d7).
   * - DR6
     - NF and IIP3 both hang on RF. 127 ohm gives NF over 5 dB at 10.6 GHz, and 250 ohm brings IIP3 to -8.1 dBm.
     - blocks nf or iip3
     - RF is 220 ohm (RF/Rs of 4.4). The noise bench's source is noiseless and NF is taken against a 290 K source at every corner (FC1).
     - nf is 8.93 dB at ss_hot (missed, pending ``lna:spec:nf``). RF's own term is 0.33 and 0.63 of F - 1 at 3.1 and 10.6 GHz at tt, and 0.38 and 0.83 at ss_hot (noise bench). iip3 is -1.87 dBm at tt and -2.43 dBm at ss_hot (met, model, ``make two-tone`` on commit 34907d7).
   * - DR7
     - With the Miller term of Mn2/Mp2 the capacitance at X reached 1 to 1.9 pF, past what a ladder can match to -7 dB at 10.6 GHz.
     - blocks s11
     - Mn2 (19 x 3 um) and Mp2 (17 x 4 um) are AC-coupled from X through 4 pF each. The input network is a ladder of the pad, Cblk (8 pF), L1 (0.8 nH) coupled to L2 (3 nH) at k of -0.3, and the capacitance at X.
     - s11 is -8.89 dB at tt and -8.32 dB worst at ff_cold (met). The capacitance at X seen from L1 at 10 GHz is 530 fF at tt and 543 fF greatest at ss_cold (sparam), inside the plan's 0.7 pF.
   * - DR8
     - In the plan's first circuit, halving RF could not fail the s11 row.
     - blocks CI
     - The fault was first aimed at spec:s21. On the redesigned core, RF at half its length moved S11 most (-4.3 to -5.6 dB against -8.6 to -9.5 dB at the four corners), while S21 stayed above 9 dB at three corners (schematic, ``signoff sim signoff/lna.toml sparam`` with the patch applied). The fault rf_half_length is therefore aimed at spec:s11, and it redraws the core from the patched schematic with ``make layout``, because the rows simulate the drawn core.
     - rf_half_length fails spec:s11 at every corner, with -5.59 to -3.66 dB against -7 dB.
   * - DR9
     - The current budgets summed to more than the power budget.
     - minor
     - The power budget is the sum of the blocks at the trimmed code, 22.5 mW at tt (BR3).
     - power is 21.37 mW at tt (met).
   * - DR10
     - After a long power-down, Cy and Cz form two high-pass sections whose tail needs 16 to 31 ns to come within 1 dB.
     - costs margin on wakeup
     - Every RF gate is biased through 5 kohm, and a bypass switch across each resistor is closed in power-down and during SETTLE. The header waits until the reference, NBIAS and the DAC are up (PWR_N falls 12.6 ns after the EN edge at tt, 15.9 ns at ss_hot and 16.1 ns at ss_cold, schematic, bias bench in ``runs/blocks.md``), so the core wakes into a settled bias, and SETTLE falls about 8 ns after PWR_N (design trades, Power-down and wake-up). Mp2's divider keeps its ratio during SETTLE, so no step is left when it falls.
     - wakeup is met at every corner. From the settled and the discharged start the amplifier wakes in 21.91 and 21.91 ns at tt, 27.28 and 27.27 ns at ss_hot, 27.64 and 27.62 ns at ss_cold, and 17.54 and 17.54 ns at ff_cold (wake bench). The plan's 25 ns is missed at both ss corners, where the header delay alone is about 16 ns.
   * - R2-1
     - At ss_cold a follower current mirrored from an inverter replica falls with the inverter. A 60 um by 150 um self-biased inverter carries 1.58 mA at tt and 0.33 mA at ss_cold, and its gm falls from 30.5 to 12.0 mS, while the capacitance at Z stays, so the gain from X to Z collapses at 10.6 GHz.
     - blocks s21
     - Mn2 and Mp2 are AC-coupled from X through separate capacitors, Mn2 biased from NBIAS and Mp2 from a divider on W. The DAC mirrors the same NBIAS through its own filtered reference. The capacitance at Z is budgeted with the gate coil LG.
     - s21 is met at every corner, 9.73 dB least at ss_hot and 11.84 dB at ss_cold (sparam). The gain from X to Z at 5.2 GHz is 5.84 dB at ss_cold and 4.75 dB at ss_hot (core_gain_xz, missed, pending ``lna_core:spec:core_gain_xz``).
   * - R2-2
     - Reversed DAC slice weights give the same 16 currents in another order, so a trim search over every code finds the same best current and the planted DAC fault passes every model row. Slices at half size span only about 14%.
     - blocks a fault and the trim range
     - The dac bench steps every code and prints the worst error of the DAC current against 0.75 + code/30, normalised to the mean of codes 0 and 15. The project row dac_code_error holds it to 1.5%. Each unit, the six of the diode included, is 1.1 um by 0.26 um in two fingers that share the drain, which takes the units' own mismatch below that limit (design trades, Trim DAC units).
     - dac_code_error is 0.83 % worst over 10 fixed-seed mismatch samples at tt, in sample 10, and 0.20 % best, in sample 3 (met). The planted fault ``dac_weights_reversed`` feeds the code bits to the slices in reverse order and must fail dac_code_error, and ``dac_weights_reversed_model`` must fail model_dac_dnl, the project's row on the model bench's DAC steps at Z's running level (faults check of ``signoff run signoff/lna.toml``). In the model bench the steps lie within 0.13 LSB of one LSB, and the code error at Z's running level is 1.5 to 2.2% (``make two-tone`` on commit 34907d7, design failures, DAC code law off at Z's running level).
   * - FC1
     - The noise bench's source sat at 317 K, because an instance temp on a resistor is an offset from 27 C in ngspice 45, so NF read about 0.3 dB low.
     - NF understated by 0.3 dB
     - The source resistor is noiseless, and F is taken from the input-referred spectrum against 4 k 290 Rs. A matched 3 dB resistive attenuator in place of the amplifier proves the formula.
     - ``tests/test_noise_shares.py`` holds the attenuator to 3.01 dB within 0.005 dB across the band, and it passed in the run. nf is 7.23 dB at tt and 8.93 dB at ss_hot (missed, pending ``lna:spec:nf``).
   * - FC2
     - The wake bench started with every node at 0 V. After a real power-down Z rests near 1.0 V, is kicked above the supply at the enable edge, and wake-up exceeds 40 ns at ss_cold.
     - wakeup row missed; overvoltage on lv devices
     - The wake bench adds a settled start, from the operating point with the supply up and EN low, which is the state that a long power-down settles to, and prints each coupled node's drift over the last tenth of its power-down. It keeps the discharged start beside it, takes the later wake-up, and prints each coupled node's power-down and running level and the node extremes. The redesign starts every coupled node from 0 V. Clamps hold X, W, Z and VDDS at VSS in power-down, and the bypass switches hold each gate at its bias source.
     - wakeup is met at every corner. From the settled and the discharged start the amplifier wakes in 21.91 and 21.91 ns at tt, 27.28 and 27.27 ns at ss_hot, 27.64 and 27.62 ns at ss_cold, and 17.54 and 17.54 ns at ff_cold (wake bench). Every coupled node rests within 0.1 mV of 0 V in power-down, with no drift. The highest node is G3, 5 mV above the supply at tt (1.205 V, 21.6 ns after the EN edge) and 10 mV at ff_cold (1.270 V), and the lowest is RFOUT at -0.087 V at tt and -0.183 V at ff_cold. At ss_cold the highest is the output stage's drain D at 1.143 V, 3 mV above the supply, in the discharged start.
   * - FC3
     - With the start-up device's gate grounded the reference still started from leakage before the bench read it, so the ratio row could not fail at three corners.
     - startup row cannot catch a dead start-up
     - The startup bench releases the reference from a forced stuck state (VP at VDD, VN at 0 V, EN high) and times it to 90% of its settled current.
     - startup_time is 3.37 ns at tt and 4.91 ns at ss_hot, the worst (met). The planted fault startup_gate_grounded fails spec:startup_time at every corner, with 999.95 ns against 10 ns.
   * - FC4
     - With rfmode=1 and ng above 1 the kit's model gives a gate resistance that grows with the finger count (43 ohm against 4.9 ohm for Mn2). Split into single fingers, as drawn, the first cut lost its match and its stability, with S11 of -4.62 dB and K of 0.71 at tt.
     - s11 and rollett_k met only through a model artifact
     - Every RF device (Mn1, Mp1, Mn2, Mp2, Mn3, M4 and its cascode) is written as repeated single fingers with rfmode=1, and the layout script refuses a multi-finger RF schematic. The redesign matches and stabilises the amplifier with the devices in that form.
     - s11 is -8.89 dB at tt and -8.32 dB at ff_cold, and rollett_k 16.14 at tt and 11.79 least at ff_cold (both met). ``tests/test_layout.py`` feeds the layout script a multi-finger RF schematic, which it must refuse, and it passed in the run.
   * - FC5
     - The noise figure was limited by the design, not by its trim. The cancelling stage was weak (gm2 of 43 mS), the input pair's gain was 1.4 where about 3 was needed, and the load at Z put a pole near 5 GHz. Twenty-five single changes moved NF by 0.5 dB at most.
     - nf, nf_mismatch, s21 and function rows missed
     - The core was redesigned (design trades, Core redesign). Mn1's current is held by a mirror, which brings gm1 to 25.8 mS, and RZ is gone. gm2 stays at 43.5 mS, held by the capacitance at X (both schematic, design trades). Three recorded attempts on the redesign did not bring NF to 5 dB and none was kept.
     - s21 (9.73 dB least at ss_hot), function_typical (12.86 dB at tt) and function (9.54 dB least at ss_hot) are met. nf is 7.23 dB at tt and 8.93 dB at ss_hot, and nf_mismatch 7.11 to 7.39 dB over 10 samples at tt (missed, pending ``lna:spec:nf``, ``lna:spec:nf_mismatch``). The gain from X to Z at 5.2 GHz is 4.75 to 8.10 dB (pending ``lna_core:spec:core_gain_xz``). The three attempts are kept as patches with their records (design trades, Noise figure attempts).
   * - FC6
     - The RF gates were biased through 0.5 to 2.3 kohm for 2 ns time constants. These resistors load X, Y and Z and add noise, and M4's 0.5 kohm alone cost 0.7 dB of S21 at ss_hot.
     - costs margin on nf and s21
     - Every RF gate is biased through 5 kohm and bypassed by a switch in power-down and during SETTLE (DR10), so settling no longer rests on a low resistance.
     - s21 is 9.73 dB least at ss_hot (met). The gate bias resistors' term is 0.07 and 0.16 of F - 1 at 3.1 and 10.6 GHz at tt (noise bench). Settling is judged by the wakeup row, met at every corner with 27.64 ns worst at ss_cold.
   * - FC7
     - The loop bench judged the phase margin at one low crossing, printed no gain margin, and rebuilt lna_top by hand.
     - stability row judged on the wrong crossing
     - lna_top carries a loop probe at F, with zero values in normal use. The loop bench switches it with alter, and its measurement prints the margin at every 0 dB crossing and every -180 degree crossing, proved on a three-pole loop of known margin.
     - stability is 133.6 deg at tt and 129.7 deg least at ss_hot (met), with gain margins of 13.3 dB (ff_cold) to 15.4 dB (ss_hot). The loop has one 0 dB crossing and one -180 degree crossing at every corner. ``tests/test_loop_margins.py`` holds the three-pole loop's margins within 0.2 deg and 0.05 dB of their formula, 46.48 deg and 16.49 dB, and it passed in the run.
   * - FC8
     - At ss_hot the bias block's Mpv ran in triode, the DAC units had 49 mV above Vdsat and Mn2 90 mV.
     - margin
     - The headroom bench prints each current source's VDS less Vdsat, and the project's headroom row holds the least to 50 mV at ss_hot and ss_cold. The bias block's PMOS are three times as wide, the output cascode has 130 fingers, and Mp2's shift sink was replaced by a divider (design failures, Bias mirrors in triode at ss_hot).
     - headroom is 75.6 mV least at ss_hot (met), set by the bias block's Mpv, and 95.4 mV at ss_cold, set by M4. At ss_hot Mn2 keeps 106.9 mV, the DAC units 92.1 mV and M4 91.2 mV (headroom bench).
   * - FC9
     - The DAC code error was judged without mismatch, although a binary DAC is where matching matters.
     - project row too weak
     - dac_code_error takes 10 fixed-seed mismatch samples at tt, and dac_code_error_corners keeps the check without mismatch at every corner.
     - dac_code_error is 0.83 % worst, in tt sample 10 (met). dac_code_error_corners is 0.00016 % worst, at ss_hot (met).
   * - FC10
     - The wake deck ran its transient twice.
     - CI time
     - Every deck keeps its analyses in its .control block alone, or in dot lines alone.
     - No run. The 12 decks in ``benches/``, ``benches/blocks/`` and ``design/`` were read at commit 6ea5878 for this table. The supply bench holds its analysis in a dot line and every other deck in its .control block.
   * - FC11
     - Rollett K was judged without the determinant.
     - minor
     - The sparam bench prints the greatest magnitude of delta from 0.1 to 30 GHz (delta_max) beside K, proved on a known two-port in ``tests/test_sparam_figures.py``.
     - delta_max is 0.961 at tt and 0.962 greatest at ss_hot (sparam). No row judges it.
   * - FC12
     - Wire loads were missing on the output stage and in the bias block, scripts fell back to fixed machine paths, NumPy was not pinned, the design trades cited a search whose script was not kept, the design failures gave a stale RF value, and the README gave no verdict.
     - minor
     - The output stage carries estimated loads on D, G and M4's drain (30, 15 and 20 fF). Scripts take the kit from ``$PDK_ROOT`` and work in their run folder. CI installs NumPy 2. The design trades give no figure of the first cut's attempts, whose runs were not kept, and the README states the whole run's verdict. The bias block carries estimated loads on its inner nets as well, 30 fF on VP, 25 fF on NBIAS and 5 to 15 fF on VN, SREF, VB4, PWR_N and SETTLE (design trades, Bias reference over corners). The design failures' entry on the feedback resistor ends at the redesign's 220 ohm.
     - No run. ``ip/lna_output.sp``, ``ip/lna_bias.sp``, ``.ci/run``, the design trades and the README were read at commit 6ea5878 for this table, and a search of ``benches/``, ``design/``, ``layout/``, ``runs/`` and ``tests/`` found no fixed machine path.
   * - BR1
     - The noise budget used vY = -(RF/Rs)vX where it is (1 - RF/Rs)vX, which understated the RF, Mn2/Mp2 and output stage terms. Corrected, the budget gave 5.0 to 5.2 dB at ss_hot, at the 5 dB row.
     - blocks nf at ss_hot
     - The plan took the corrected formulas and gm2 at the capacitance bound, and expected 5.5 to 6 dB at tt and 6.5 to 7 dB at ss_hot. The noise bench measures each term.
     - F - 1 is 2.33 and 4.29 at 3.1 and 10.6 GHz at tt, and 3.21 and 6.82 at ss_hot. Mn2 and Mp2 (the cancelling group) give the largest term at both frequencies at every corner, from 0.79 at ff_cold and 3.1 GHz to 2.78 at ss_hot and 10.6 GHz (noise bench). nf is 7.23 dB at tt and 8.93 dB at ss_hot, above the plan's expectation (missed, pending ``lna:spec:nf``).
   * - BR2
     - gm1 of 25 mS and gm2 of 80 mS put 0.91 to 1.7 pF on X against 0.8 pF, and W's 0.36 to 0.43 pF reached Z through Cw, over the 0.3 pF budget.
     - blocks s11, and nf and s21 at the top of the band
     - gm2 is taken at the bound of 0.7 pF at X, with the larger share on Mn2 (25.6 of 43.5 mS at tt, schematic). There is no series coil from W, and the budget at Z is 0.4 pF counting W.
     - The capacitance at X is 530 fF at 10 GHz, and the gain from X to Z 10.63 and 8.10 dB at 3.1 and 10.6 GHz (sparam at tt). The same run reads -51 fF at Z at 10 GHz, which is inductive and gives no figure for the 0.4 pF budget. s11 is -8.32 dB worst and s21 9.73 dB worst (met). The gain from X to Z at 5.2 GHz misses 11 dB at every corner (pending ``lna_core:spec:core_gain_xz``).
   * - BR3
     - With RD in series with LD, M4's headroom at 1.14 V leaves an OIP3 of +3.5 to +4.9 dBm, and the current budgets summed to 17.7 to 22.2 mW against 21 mW.
     - blocks iip3
     - RD (about 1.2 kohm rsil) sits across LD, M4 carries 8.68 mA at tt (schematic, output bench in ``runs/blocks.md``) under a cascode whose gate is at VDD, and the power budget is 22.5 mW.
     - The output stage's OIP3 at 1.14 V is +8.39 dBm at ss_hot and +8.75 dBm at ss_cold (schematic, output bench, run by ``make blocks``). power is 21.37 mW at tt (met). The model bench fits the output stage's cubic from its own output-stage block bench at every corner, and iip3 is met at every corner, -3.54 dBm least at ss_cold (model, ``make two-tone`` on commit 34907d7).
   * - BR4
     - Holding X and Y at their running level with only a header leaves Mn1 drawing 1.6 to 2 mA from the holder. Mn2's gate needs 26 to 32 ns to settle after the reference is up, and the wake bench printed no node extremes.
     - blocks wakeup or pd_current
     - Partly built. A bypass switch across each gate bias resistor is closed in power-down and during SETTLE, and the wake bench prints each coupled node's power-down level and the node extremes (FC2). There is no footer (RR2). Clamps hold X, W, Z and VDDS at VSS instead of at their running level, so no holder current flows. The header waits until NBIAS and the DAC are up, and the NBIAS leg is doubled so that Mn2's gate is charged within that delay (DR10).
     - wakeup is met at every corner. From the settled and the discharged start the amplifier wakes in 21.91 and 21.91 ns at tt, 27.28 and 27.27 ns at ss_hot, 27.64 and 27.62 ns at ss_cold, and 17.54 and 17.54 ns at ff_cold (wake bench). pd_current (stretch) is met at 85 C at every corner, with 1.93 uA at ff_cold against the row's 2 uA, 0.44 uA at tt and 0.09 uA at ss_hot and ss_cold (supply bench). The plan's 1 uA is still missed at ff_cold.
   * - BR5
     - The startup ratio divided two readings of the same run, so a reference stuck at one corner alone read 1.00.
     - blocks startup (cannot fail)
     - Project rows hold the settled current within 10% of its 50 uA design value and the start-up time from the forced stuck state to 10 ns, at every corner. The locked ratio row stays. The reference now sets a MOS gate-source voltage across rppd, so its current tracks the paired MOS and resistor corners (design trades, Bias reference over corners).
     - startup_current is 0.977 at tt, 0.955 at ss_hot, 0.960 at ss_cold and 1.000 at ff_cold (met at every corner). startup_time is 4.91 ns worst, at ss_hot (met), and the fault startup_gate_grounded fails it at every corner. The ratio is 1.0003 to 1.0004 (met).
   * - RR1
     - In power-down G3 was held at VSS by its own clamp while its PMOS bypass tied it to VDD.
     - bears on wakeup and pd_current
     - G3's 5 kohm and its bypass return to VDDS, which is clamped to VSS in power-down, and G3 has no clamp of its own. G3 and VDDS rise together, then Y.
     - pd_current is 0.44 uA at tt at 85 C. The header now waits until NBIAS and the DAC are up, so G3 rises with VDDS only then, and wakeup is met at every corner (27.64 ns worst at ss_cold).
   * - RR2
     - The clamps to VSS inside the header-footer stack give the header's leakage a path around the footer, so the stack's leakage estimate did not hold.
     - bears on pd_current
     - Taken differently. The footer is removed and the header alone is budgeted. VDDS is clamped, so the header's leakage goes to VSS.
     - pd_current (stretch) is met at 85 C at every corner, with 1.93 uA greatest at ff_cold and 0.44 uA at tt (supply bench), though ff_cold is over the plan's 1 uA. With the earlier constant-gm reference, at ff, 1.14 V and 85 C, the header leaked 1.30 of 1.91 uA (schematic, ``signoff sim runs/crossings.toml supply --corner ff_low_hot``, design failures, Power-down current over 1 uA at ff and 85 C).
   * - RR3
     - The hand model of the input match and of the pole at Y rested on an assumed 100 fF at Y, which the review did not accept.
     - bears on s11 and nf at 10.6 GHz
     - The capacitance at Y was not recounted by hand. The input network was chosen from 48 networks run through the sparam bench at tt and then checked at every corner.
     - s11 is -8.89 dB at tt and -8.32 dB at ff_cold (met). No bench prints the capacitance at Y.
   * - RR4
     - With 0.5 pF at Z, over the 0.4 pF budget, the pole at Z sits near 6 GHz and threatens S21 at 10.6 GHz.
     - bears on s21
     - RZ is removed, and series peaking (Co of 1.5 pF with LO of 1 nH) and RD across a 2 nH LD were chosen from 28 variants run with the sparam bench at ss_hot.
     - s21 is 12.29 dB at tt and 9.73 dB least at ss_hot (met, though under the plan's 10 dB at the worst corner). At 10.6 GHz the gain from X to Z is 8.10 dB and from Z to RFOUT 7.22 dB (sparam at tt).
   * - RR5
     - The coupling capacitors (2 pF for Mn1, 2.4 pF for Mn2, 1 pF for Mp2) form dividers with their gates' capacitance and lose part of vX.
     - bears on nf and s21
     - Cgn and Cgp are 4 pF, which keeps 95% of vX on each gate, and Mn1's coupling capacitor is 3 pF.
     - No run measures the dividers alone. The s21 row (12.29 dB at tt, met) and the nf row (7.23 dB at tt, missed, pending ``lna:spec:nf``) include them.
   * - RR6
     - VCASN, filtered by 2 kohm and 4 pF to VSS, would have to charge to VDD at every wake-up.
     - bears on wakeup
     - VCASN's 4 pF goes to VDD, and VCASN sits at VDD in power-down as well, so it has no charge to move at the EN edge.
     - By construction only. The wake bench does not list VCASN among its coupled nodes. wakeup is met at every corner (27.64 ns worst at ss_cold).
   * - RR7
     - The drops of the header and the footer in series come out of the core's headroom at 1.14 V.
     - bears on headroom
     - The footer is removed. The headroom bench prints the header's drop apart from the margins.
     - The header drops 12.7 mV at ss_hot and 10.5 mV at ss_cold (headroom bench). headroom is 75.6 mV least at ss_hot (met).
   * - RR8
     - Degenerated DAC units reach the budget's 5 mS only with Z at 0.44 V at ss_hot, where Z sits near 0.30 V, so the DAC gives about 8.8 mS or loses its margin.
     - bears on headroom and nf
     - Taken differently. The units are not degenerated, so the DAC's gm is 8.69 mS at tt at code 8 (dac bench, with Z held at 0.45 V), not 5 mS. Their least margin is 92.1 mV at ss_hot at code 8 (headroom bench). The whole run holds code 8 at every corner. At code 15 the units kept 50.2 mV at ss_hot with the earlier constant-gm reference, in a headroom run with a copy of ``trim/codes.sp`` that is not kept (design trades, Trim DAC units), and code 0 was not run.
     - headroom is 75.6 mV least at ss_hot (met). The DAC's noise term is 0.27 and 0.31 of F - 1 at 3.1 and 10.6 GHz at tt (noise bench).
   * - RR9
     - The noise terms at ss_hot and at 10.6 GHz were scaled from the first cut's runs, not simulated.
     - bears on nf
     - Every term is taken from the noise bench.
     - The noise bench prints every group's term at 3.1 and 10.6 GHz at every corner, and the groups add up to F - 1 (2.33 and 4.29 at tt, 3.21 and 6.82 at ss_hot). The design trades set the terms beside the plan's budget (Noise figure attempts).
   * - RR10
     - The power at ff_cold was estimated at 22.3 mW, about 0.2 mW under the 22.5 mW budget.
     - bears on power
     - The 22.5 mW budget is held at tt, where the specification's row applies. ff_cold drew 24.05 mW (schematic, ``signoff sim signoff/lna.toml supply --corner ff_cold``, design trades, run before the DAC's reference mirror became 1:3).
     - power is 21.37 mW at tt (met). The whole run judges the power at tt only. Its supply runs at 85 C, made for the power-down row, draw 21.83 mW at tt and 26.17 mW at ff_cold's 1.26 V with the amplifier enabled, and no row judges them (supply bench).
   * - RR11
     - Mp2's 0.2 V gate shift came from a sink on NBIAS, raised to 440 uA during SETTLE. It leaves a step of the two currents' mismatch when SETTLE falls and adds the sink's noise.
     - bears on wakeup, nf and headroom
     - A divider of 5 kohm from W over 7.5 kohm, in the same poly, with 500 and 750 ohm switched across during SETTLE, so no MOS path sets the shift and the ratio holds when SETTLE falls.
     - headroom is 75.6 mV least at ss_hot (met), and Mp2 keeps 352.7 mV there (headroom bench). The sink it replaced had 0 mV of margin at ss_hot (schematic, design failures, Mp2's shift sink in triode at ss_hot). wakeup is met at every corner (27.64 ns worst at ss_cold).
   * - OC1
     - Inductance in series with VDD or VSS lowers K below 1 at ff_cold.
     - bears on stability
     - The datasheet requires VDD decoupled and a common ground.
     - Documents only. Every bench has an ideal supply and one ground.
