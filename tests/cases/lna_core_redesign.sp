* kotare-lna core test case: footer, bypass switches and new finger counts

.subckt lna_core X F Z NBIAS VDD VSS PWR_N PWR SETTLE

* switched rails
XMsw VDDS PWR_N VDD VDD sg13_lv_pmos w=1000u l=0.2u ng=200
XMft VSSS PWR VSS VSS sg13_lv_nmos w=480u l=0.13u ng=96
XCdec VDDS VSSS cap_cmim w=36u l=36u

* input pair, Mn1 biased from NBIAS
XCg1 X GN1 cap_cmim w=30u l=30u
XRg1 GN1 NBIAS VSS rppd w=0.5u l=9.5u b=0
XSg1 GN1 SETTLE NBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn1_01 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_02 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_03 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_04 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_05 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_06 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_07 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_08 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_09 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_10 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_11 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_12 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_13 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_14 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_15 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_16 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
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
XRF F Y VSS rppd w=4u l=3.4u b=0

* cancelling stage
XCgn X GN2 cap_cmim w=44u l=44u
XRgn GN2 NBIAS VSS rppd w=0.5u l=9.5u b=0
XSgn GN2 SETTLE NBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn2_01 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_02 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_03 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_04 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_05 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_06 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_07 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_08 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_09 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_10 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_11 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_12 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_13 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_14 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_15 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_16 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_17 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_18 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_19 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_20 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_21 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_22 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_23 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_24 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_25 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_26 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_27 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_28 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_29 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_30 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XCgp X GP2 cap_cmim w=26u l=26u
XRgp GP2 W VSS rsil w=0.5u l=12u b=0
XSgp GP2 PWR_N W VDD sg13_lv_pmos w=2u l=0.13u ng=2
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
XMp2_22 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_23 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_24 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XCw W Z cap_cmim w=70u l=70u

* follower
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDD VSS rppd w=0.5u l=9.5u b=0
XSb3 G3 SETTLE VDD VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn3_01 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_02 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_03 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_04 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_05 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_06 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_07 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_08 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1

* estimated wire loads
XwY Y VSS cparasitic c=15f
.ends lna_core
