* kotare-lna core: input pair, cancelling stage and follower

.subckt lna_core X F Z NBIAS VDD VSS PWR_N SETTLE

* switched rail
* The header alone turns the core off; there is no footer, so every source
* and every NBIAS-referenced gate shares VSS. 1.8 mm at L 0.2 um drops about
* 10 mV at the 5.8 mA that the input pair and the cancelling stage draw at tt.
XMsw VDDS PWR_N VDD VDD sg13_lv_pmos w=1800u l=0.2u ng=360
* decoupling of VDDS in two halves, since the kit allows 75 um by 75 um a MIM
XCdec_1 VDDS VSS cap_cmim w=58u l=58u
XCdec_2 VDDS VSS cap_cmim w=58u l=58u

* settle phase, inverted for the p-type bypasses
XMst_n SETTLE_N SETTLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMst_p SETTLE_N SETTLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* power-down clamps
* X holds F and Y too, through L2 and RF. VDDS is clamped so that the
* header's leakage has a path of its own and G3 starts from 0 V with it.
XMcl_x X PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_w W PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_z Z PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_vdds VDDS PWR_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Mn1 gate bias
* A 135 uA sink from NBIAS is turned by a p mirror into a diode at Mn1's own
* density (40 uA/um, gm/ID 8), so Mn1's current follows the reference and
* not the inverter's trip point. The current is three times what the diode
* needs to set the voltage, so NB1 charges Cg1 while the header is still off.
XMb1_s PB1 NBIAS VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=3
XMb1_pd PB1 PB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
XMb1_pm NB1 PB1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
XMb1_d NB1 NB1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=3
XCnb1 NB1 VSS cap_cmim w=12u l=12u

* Mn1 gate coupling and bias
XCg1 X GN1 cap_cmim w=45u l=45u
XRg1 GN1 NB1 VSS rppd w=1u l=19u b=0
* The bypasses of GN1 and GN2 pass 0.65 to 0.8 V, where the n device is
* nearly off at ss_cold, so the p device is four times wider.
XMbp1_n GN1 SETTLE NB1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMbp1_p GN1 SETTLE_N NB1 VDD sg13_lv_pmos w=16u l=0.13u ng=4

* input pair
* Mn1 15 x 3 um at 1.82 mA (gm/ID 8, 14.6 mS) and Mp1 14 x 4 um (gm/ID 6,
* 10.9 mS) give gm1 of 25.5 mS, so vY/vX sits near the matched 1 - RF/Rs.
* Mp1 is self-biased through RF and sets X at VDDS less its VSG.
* Every RF device is written one instance per finger, because the kit's
* multi-finger RF model misstates the gate resistance.
XMn1_01 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_02 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_03 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_04 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_05 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_06 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_07 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_08 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_09 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_10 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_11 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_12 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_13 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_14 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_15 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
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
XMp1_12 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_13 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_14 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1

* feedback resistor, 220 ohm
XRF F Y VSS rppd w=4u l=3.13u b=0

* Mn2 gate coupling and bias
* 4 pF keeps 95% of vX on the gate against its 0.2 pF with the Miller term.
XCgn X GN2 cap_cmim w=52u l=52u
XRgn GN2 NBIAS VSS rppd w=1u l=19u b=0
XMbpn_n GN2 SETTLE NBIAS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMbpn_p GN2 SETTLE_N NBIAS VDD sg13_lv_pmos w=16u l=0.13u ng=4

* Mn2, 19 x 3 um mirrored from the NBIAS diode (80 uA/um), runs at about
* 70 uA/um with W below the diode's VDS (4.0 mA, 25.6 mS at tt)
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

* Mp2 gate coupling and bias
* GP2 sits on a 5 kohm over 7.5 kohm divider from W, so W settles 0.4 W
* above the gate and Mp2 runs with VSD below its VSG. A divider rather than
* a sink, because GP2 is only 0.23 V at ss_hot. During SETTLE 500 and 750
* ohm of the same poly are switched across, which keeps the ratio and
* settles in 0.5 ns.
XCgp X GP2 cap_cmim w=52u l=52u
XRgp GP2 W VSS rppd w=1u l=19u b=0
XRgp_low GP2 VSS VSS rppd w=1u l=28.6u b=0
XRgp_fast GP2 GP2F VSS rppd w=1u l=1.67u b=0
XMbpp GP2F SETTLE W VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRgp_fast_low GP2 GP2L VSS rppd w=1u l=2.6u b=0
XMbpp_low GP2L SETTLE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* Mp2, 17 x 4 um (gm/ID 4, 18 mS), the least Cgd per mS for a PMOS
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

* coupling of W into the summing node
XCw W Z cap_cmim w=70u l=70u

* follower gate coupling and bias
* G3 returns to VDDS, so G3, Y and VDDS rise together at wake-up, and the
* p bypass holds G3 at VDDS while Cy charges.
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDDS VSS rppd w=1u l=19u b=0
XMbp3 G3 SETTLE_N VDDS VDDS sg13_lv_pmos w=8u l=0.13u ng=2

* follower, 6 x 3 um at 1.42 mA from the DAC (gm/ID 6, 8.5 mS)
XMn3_01 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_02 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_03 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_04 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_05 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_06 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1

.ends lna_core
