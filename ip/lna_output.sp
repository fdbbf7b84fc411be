* kotare-lna output stage
.subckt lna_output Z VB4 RFOUT VDD VSS

* input coupling and gate bias
* Cz is large against M4's gate (3.5 pF) to keep the divider loss near 0.4 dB.
* Cz times Rb is 2.1 ns at wcs (3.5 pF and 0.5 kohm, both +10%).
XCz Z GC cap_cmim w=48u l=48u
XRb VB4 G VSS rppd w=1u l=1.8u b=0

* gate coil LG, 1.5 nH, Q of 10 at 6 GHz, 25 fF/nH to substrate
* LG hides M4's gate capacitance from Z at the top of the band (series
* peaking), which lifts S21 at 10.6 GHz by about 3.5 dB at tt.
LG GC GL 1.5n
RLG GL G 5.65
CLGA GC VSS 18.8f
CLGB G VSS 18.8f

* output device
* 8.5 mA over 80 um is about 106 uA/um, gm/ID about 5 at L 0.13 (tt table),
* chosen for linearity and a moderate gate capacitance. Fingers of 2 um keep the gate
* resistance low and match the one-finger replica in lna_bias.
* M4, 40 single fingers of 2 um, one instance per finger as drawn
XM4_01 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_02 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_03 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_04 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_05 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_06 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_07 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_08 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_09 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_10 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_11 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_12 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_13 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_14 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_15 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_16 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_17 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_18 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_19 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_20 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_21 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_22 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_23 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_24 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_25 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_26 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_27 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_28 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_29 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_30 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_31 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_32 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_33 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_34 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_35 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_36 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_37 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_38 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_39 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_40 D G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XRs S VSS VSS rsil w=10u l=2u b=0

* drain load
* LD is a lumped 1.6 nH coil: Q of 10 at 6 GHz gives 6.03 ohm, and 25 fF/nH of
* substrate capacitance is split between its ends. RD (44 ohm at tt) with LD
* peaks the top of the band against the pad and drain capacitance.
CLDa D VSS 20f
LD D LDm 1.6n
RLD LDm LDb 6.03
CLDb LDb VSS 20f
XRd LDb VDD VSS rsil w=4u l=24u b=0

* output coupling
* Co of 3.8 pF is 13.5 ohm at 3.1 GHz in series with the 50 ohm load.
XCo D RFOUT cap_cmim w=50u l=50u
.ends lna_output
