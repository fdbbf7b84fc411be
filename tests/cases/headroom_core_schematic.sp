* kotare-lna core test case for the headroom replicas, schematic form
* A small made-up core with an earlier design's nets: a footer on VSSS, PWR and
* SETTLE, Mn1 coupled through GN1, RZ at Z to VSS through a capacitor, and
* a power-down holder in a subcircuit of its own.

.subckt lna_core_hold A EN VDD
XM A EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_core_hold

.subckt lna_core X F Z NBIAS VDD VSS PWR_N PWR SETTLE

* switched rails
XMsw_01 VDDS PWR_N VDD VDD sg13_lv_pmos w=5u l=0.2u ng=1
XMsw_02 VDDS PWR_N VDD VDD sg13_lv_pmos w=5u l=0.2u ng=1
XMft VSSS PWR VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XCdec VDDS VSSS cap_cmim w=36u l=36u

* input pair
XCg1 X GN1 cap_cmim w=30u l=30u
XRg1 GN1 NBIAS VSS rppd w=0.5u l=9.5u b=0
XSg1 GN1 SETTLE NBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn1_01 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn1_02 Y GN1 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMp1_01 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp1_02 Y X VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XRF F Y VSS rppd w=4u l=3.4u b=0
XHold Y PWR_N VDDS lna_core_hold

* cancelling stage
XCgn X GN2 cap_cmim w=44u l=44u
XRgn GN2 NBIAS VSS rppd w=0.5u l=9.5u b=0
XSgn GN2 SETTLE NBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn2_01 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn2_02 W GN2 VSSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XCgp X GP2 cap_cmim w=26u l=26u
XRgp GP2 W VSS rsil w=0.5u l=12u b=0
XSgp GP2 PWR_N W VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMp2_01 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XMp2_02 W GP2 VDDS VDDS sg13_lv_pmos w=4u l=0.13u ng=1 rfmode=1
XCw W Z cap_cmim w=70u l=70u

* follower and the resistor at Z
XCy Y G3 cap_cmim w=40u l=40u
XRb3 G3 VDD VSS rppd w=0.5u l=9.5u b=0
XSb3 G3 SETTLE VDD VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMn3_01 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XMn3_02 VDD G3 Z VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XRz Z RZB VSS rsil w=2u l=4u b=0
XCz RZB VSS cap_cmim w=30u l=30u

* estimated wire loads
XwY Y VSS cparasitic c=15f
.ends lna_core
