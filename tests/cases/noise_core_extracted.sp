* kotare-lna core test case for the noise contributors, extracted form
* The core of the schematic case as Magic writes it: devices renumbered,
* inner nets in lower case, some drains and sources and resistor ends
* swapped, the inverter flattened, dummies at the row ends, wire
* capacitance, and ties on two floating nets.

.subckt lna_core X F Z NBIAS VDD VSS PWR_N SETTLE
X1 w gp2 VSS rppd l=19u w=1u
X2 X gn1 cap_cmim l=45u w=45u
X3 settle_n SETTLE VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 VSS PWR_N X VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 nb1 gn1 VSS rppd l=19u w=1u
X6 vdds PWR_N VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 NBIAS gn2 VSS rppd l=19u w=1u
X9 vdds PWR_N VDD VDD sg13_lv_pmos ad=1.7p pd=10.7u as=1.7p ps=10.7u w=5u l=0.2u pre_layout=0
X13 nb1 VSS cap_cmim l=12u w=12u
X14 gn2 SETTLE NBIAS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X15 y gn1 VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X17 VSS gp2 VSS rppd l=28.6u w=1u
X18 y g3 cap_cmim l=40u w=40u
X20 VDD PWR_N vdds VDD sg13_lv_pmos ad=1.7p pd=10.7u as=1.7p ps=10.7u w=5u l=0.2u pre_layout=0
X21 VDD g3 Z VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X22 vdds settle_n g3 vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X23 VSS NBIAS pb1 VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X25 vdds VSS cap_cmim l=58u w=58u
X26 gn1 settle_n nb1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X27 nb1 SETTLE gn1 VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X28 w gp2 vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X31 w Z cap_cmim l=70u w=70u
X32 nb1 nb1 VSS VSS sg13_lv_nmos ad=0.374p pd=2.88u as=0.374p ps=2.88u w=1.1u l=0.13u pre_layout=0
X33 w gn2 VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X34 Z PWR_N VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X35 y X vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X36 NBIAS settle_n gn2 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X37 pb1 pb1 VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X38 X gp2 cap_cmim l=52u w=52u
X39 Z g3 VDD VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X41 settle_n SETTLE VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X42 vdds gp2 w vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X43 y F VSS rppd l=3.13u w=4u
X44 vdds X y vdds sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0 rfmode=1
X46 gp2l SETTLE VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X47 vdds g3 VSS rppd l=19u w=1u
X48 X gn2 cap_cmim l=52u w=52u
X49 gp2f gp2 VSS rppd l=1.67u w=1u
X51 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.18n ps=2.06m w=3u l=0.13u pre_layout=0
X52 w PWR_N VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X54 VSS gn1 y VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X55 VDD pb1 nb1 VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X56 w SETTLE gp2f VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X57 VSS gn2 w VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1
X58 gp2l gp2 VSS rppd l=2.6u w=1u
X59 vdds vdds vdds vdds sg13_lv_pmos ad=1.36p pd=8.68u as=0.18n ps=2.06m w=4u l=0.13u pre_layout=0
Cw0 X VSS 2.37978e-14
Cw1 y VSS 1.97691e-14
Cw2 w Z 7.45753e-15
Cw3 X net_n4_2_29_6 6.4e-17
Rfloat0 net_n4_2_29_6 0 1e15
Rfloat1 net_n8_2_29_6 0 1e15
.ends lna_core
