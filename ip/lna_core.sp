* kotare-lna core: input pair, cancelling stage and follower

.subckt lna_core X F Z NBIAS VDD VSS PWR_N

* switched rail of the input pair and the cancelling stage
* 1.2 mm of header keeps the drop near 10 mV at about 4 mA; its gate is the
* 1.5 pF load that the enable chain drives. L of 0.2 um rather than 0.13 um
* cuts its off-state leakage at 85 C about 2.5 times.
XMsw VDDS PWR_N VDD VDD sg13_lv_pmos w=1200u l=0.2u ng=240
XCdec VDDS VSS cap_cmim w=40u l=40u

* input pair, self-biased through RF at its trip voltage
* 0.66 mA gives gm1 of about 13 mS and Rin near 65 ohm at X at tt, which the
* input ladder matches to 50 ohm. 3 um n fingers and 4 um p fingers keep the
* gate resistance low (gm/ID about 11 and 8.5, L 0.13, tt table).
XMn1 Y X VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12 rfmode=1
XMp1 Y X VDDS VDDS sg13_lv_pmos w=44u l=0.13u ng=11 rfmode=1

* feedback resistor, about 205 ohm
* RF/Rs of 4 trades the noise of RF against the swing at Y that the follower
* must carry (the follower cuts off at a vX of Rs/RF over its gm/ID).
XRF F Y VSS rppd w=4u l=2.9u b=0

* cancelling stage, gates coupled from X separately
* Mn2 mirrors the bias block's 4u/0.13u reference (about 17 times, 3.4 mA at
* tt), so its current follows the constant-gm reference, not the inverter trip
* point. Mp2 takes the same current; its gate is biased from W through 2.3 kohm.
* Each gate network settles in about 2 ns (1 kohm with 2.4 pF, 2.3 kohm with
* 0.87 pF), so Mn2 and Mp2 are biased well inside the wake-up time.
XCgn X GN2 cap_cmim w=40u l=40u
XRgn GN2 NBIAS VSS rppd w=1u l=3.7u b=0
XMn2 W GN2 VSS VSS sg13_lv_nmos w=69u l=0.13u ng=23 rfmode=1
XCgp X GP2 cap_cmim w=24u l=24u
XRgp GP2 W VSS rppd w=1u l=8.8u b=0
XMp2 W GP2 VDDS VDDS sg13_lv_pmos w=84u l=0.13u ng=21 rfmode=1

* coupling of W into the summing node
* 7.3 pF is about 2 ohm at 10.6 GHz, small against W's own impedance, so
* nearly all of the cancelling current reaches Z.
XCw W Z cap_cmim w=70u l=70u

* follower, gate coupled from Y and biased to VDD
* Cy of 2.4 pF with 1 kohm gives 2.4 ns. Mn3 runs at about 100 uA/um (gm/ID
* about 5.5, L 0.13, tt table) to keep its swing linear at the DAC's current.
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDD VSS rppd w=1u l=3.7u b=0
XMn3 VDD G3 Z VSS sg13_lv_nmos w=15u l=0.13u ng=5 rfmode=1

* estimated wire loads
XwY Y VSS cparasitic c=15f
XwW W VSS cparasitic c=15f
XwG3 G3 VSS cparasitic c=10f
.ends lna_core
