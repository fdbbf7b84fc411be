* kotare-lna core test case for the headroom replicas, extracted form
* The core of the schematic case as Magic writes it: devices renumbered,
* inner nets in lower case, some drains and sources and resistor ends
* swapped, dummies at the row ends, wire capacitance, and ties on two
* floating nets.

.subckt lna_core X F Z NBIAS VDD VSS PWR_N PWR SETTLE
X0 vdds PWR_N VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X1 VDD PWR_N vdds VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X2 VSS PWR vsss VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 vdds VSS cap_cmim l=36u w=36u
X4 X gn1 cap_cmim l=30u w=30u
X5 NBIAS gn1 VSS rppd l=9.5u w=0.5u
X6 NBIAS SETTLE gn1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 vsss gn1 y VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X8 y gn1 vsss VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X9 vdds X y vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X10 y X vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X11 y F VSS rppd l=3.4u w=4u
X12 vdds PWR_N y vdds sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X13 X gn2 cap_cmim l=44u w=44u
X14 gn2 NBIAS VSS rppd l=9.5u w=0.5u
X15 gn2 SETTLE NBIAS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X16 vsss gn2 w VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X17 w gn2 vsss VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X18 X gp2 cap_cmim l=26u w=26u
X19 w gp2 VSS rsil l=12u w=0.5u
X20 w PWR_N gp2 VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X21 vdds gp2 w vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X22 w gp2 vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X23 w Z cap_cmim l=70u w=70u
X24 y g3 cap_cmim l=40u w=40u
X25 VDD g3 VSS rppd l=9.5u w=0.5u
X26 g3 SETTLE VDD VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X27 Z g3 VDD VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X28 VDD g3 Z VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X29 rzb Z VSS rsil l=4u w=2u
X30 rzb VSS cap_cmim l=30u w=30u
X31 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.18n ps=2.06m w=3u l=0.13u pre_layout=0
X32 vdds vdds vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=0.18n ps=2.06m w=4u l=0.13u pre_layout=0
Cw0 X VSS 2.37978e-14
Cw1 y VSS 1.97691e-14
Cw2 w Z 7.45753e-15
Cw3 X net_n4_2_28_7 6.4e-17
Rfloat0 net_n4_2_28_7 0 1e15
Rfloat1 net_n8_2_28_7 0 1e15
.ends lna_core
