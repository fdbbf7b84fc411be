* kotare-lna core test case for the noise contributors, schematic form
* A small made-up core with the present core's nets: the header, clamps,
* Mn1's bias leg on PB1 and NB1, gate bypasses on SETTLE and SETTLE_N, and
* Mp2's divider with its fast legs. Every device is a single finger, and the
* SETTLE_N inverter is a subcircuit of its own.

.subckt lna_core_inverter A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends lna_core_inverter

.subckt lna_core X F Z NBIAS VDD VSS PWR_N SETTLE

* switched rail
XMsw_01 VDDS PWR_N VDD VDD sg13_lv_pmos w=5u l=0.2u ng=1
XMsw_02 VDDS PWR_N VDD VDD sg13_lv_pmos w=5u l=0.2u ng=1
XCdec VDDS VSS cap_cmim w=58u l=58u

* settle phase and clamps
XInv SETTLE SETTLE_N VDD VSS lna_core_inverter
XMcl_x X PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_w W PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_z Z PWR_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcl_vdds VDDS PWR_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Mn1 bias leg
XMb1_s PB1 NBIAS VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMb1_pd PB1 PB1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMb1_pm NB1 PB1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMb1_d NB1 NB1 VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1
XCnb1 NB1 VSS cap_cmim w=12u l=12u

* input pair
XCg1 X GN1 cap_cmim w=45u l=45u
XRg1 GN1 NB1 VSS rppd w=1u l=19u b=0
XMbp1_n GN1 SETTLE NB1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMbp1_p GN1 SETTLE_N NB1 VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMn1_01 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_02 Y GN1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMp1_01 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_02 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XRF F Y VSS rppd w=4u l=3.13u b=0

* cancelling stage
XCgn X GN2 cap_cmim w=52u l=52u
XRgn GN2 NBIAS VSS rppd w=1u l=19u b=0
XMbpn_n GN2 SETTLE NBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMbpn_p GN2 SETTLE_N NBIAS VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMn2_01 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_02 W GN2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XCgp X GP2 cap_cmim w=52u l=52u
XRgp GP2 W VSS rppd w=1u l=19u b=0
XRgp_low GP2 VSS VSS rppd w=1u l=28.6u b=0
XRgp_fast GP2 GP2F VSS rppd w=1u l=1.67u b=0
XMbpp GP2F SETTLE W VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRgp_fast_low GP2 GP2L VSS rppd w=1u l=2.6u b=0
XMbpp_low GP2L SETTLE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMp2_01 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_02 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XCw W Z cap_cmim w=70u l=70u

* follower
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDDS VSS rppd w=1u l=19u b=0
XMbp3 G3 SETTLE_N VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1
XMn3_01 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_02 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1

* estimated wire load
XwY Y VSS cparasitic c=15f
.ends lna_core
