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
* Mn1 is 12 single fingers of 3 um and Mp1 11 of 4 um, written one instance
* per finger because the kit's multi-finger RF model misstates the gate resistance.
XMn1_01 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_02 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_03 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_04 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_05 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_06 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_07 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_08 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_09 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_10 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_11 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_12 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMp1_01 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_02 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_03 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_04 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_05 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_06 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_07 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_08 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_09 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_10 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_11 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1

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
* Mn2, 23 single fingers of 3 um
XMn2_01 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_02 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_03 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_04 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_05 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_06 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_07 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_08 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_09 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_10 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_11 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_12 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_13 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_14 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_15 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_16 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_17 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_18 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_19 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_20 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_21 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_22 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_23 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XCgp X GP2 cap_cmim w=24u l=24u
XRgp GP2 W VSS rppd w=1u l=8.8u b=0
* Mp2, 21 single fingers of 4 um
XMp2_01 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_02 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_03 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_04 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_05 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_06 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_07 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_08 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_09 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_10 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_11 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_12 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_13 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_14 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_15 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_16 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_17 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_18 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_19 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_20 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_21 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1

* coupling of W into the summing node
* 7.3 pF is about 2 ohm at 10.6 GHz, small against W's own impedance, so
* nearly all of the cancelling current reaches Z.
XCw W Z cap_cmim w=70u l=70u

* follower, gate coupled from Y and biased to VDD
* Cy of 2.4 pF with 1 kohm gives 2.4 ns. Mn3 runs at about 100 uA/um (gm/ID
* about 5.5, L 0.13, tt table) to keep its swing linear at the DAC's current.
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDD VSS rppd w=1u l=3.7u b=0
* Mn3, 5 single fingers of 3 um
XMn3_01 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_02 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_03 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_04 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_05 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
.ends lna_core
