* kotare-lna trim DAC

* sink unit
* Every unit carries I3nom/60, about 23 uA at tt with Z at 0.35 V, so the
* fixed part (0.75 I3nom) is 45 units and the slices are 2, 4, 8 and 16 units.
* The units are left undegenerated: Z sits near 0.30 V at ss_hot, which
* leaves no room for a drop under them. At gm/ID about 8.7 the whole sink is
* about 12 mS at code 8.
* The unit is 1.1 um by 0.26 um, so that a slice holds its weight under
* mismatch (a unit's current varies by 6.5%, against 10.7% for 0.7 um by
* 0.13 um). Its two fingers share the drain, so the 75 units put about
* 56 fF on Z, 5 fF more than units of 0.7 um by 0.13 um.
* The kit's threshold is about 0.12 V lower at 0.26 um than at 0.13 um, so
* the longer unit keeps its Vdsat at well under twice the width.
.subckt lna_dac_unit D G VSS
XM D G VSS VSS sg13_lv_nmos w=1.1u l=0.26u ng=2
.ends lna_dac_unit

* slice switch
* The transmission gate passes DG (0.45 to 0.6 V).
.subckt lna_dac_switch G DG TRIM VDD VSS
XMinv_n TRIMB TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMinv_p TRIMB TRIM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMtg_n G TRIM DG VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMtg_p G TRIMB DG VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMpd G TRIMB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lna_dac_switch

.subckt lna_dac Z NBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* unit reference
* NBIAS is filtered (4 kohm, 0.5 pF), mirrored once through a p pair (1:3)
* and returned into six units as a diode, so the units run at their own
* density while I3 keeps its ratio to Mn2's current. The 1:3 ratio and the
* small filter capacitor let DG come up within a few ns of NBIAS at wake-up,
* before the header turns the follower on. DG is decoupled because its
* diode's noise would otherwise reach Z through every unit's gm. The units'
* own gates put about 80 fF on DG, so its capacitor is only 12 um square.
* XMref_s is sized by simulation to put I3 at I3nom with Z at its running
* level, because the units keep a little less current at Z than the diode
* carries at DG.
XRf NBIAS NBF VSS rppd w=1u l=14.4u b=0
XCf NBF VSS cap_cmim w=18.5u l=18.5u
XMref_s PREF NBF VSS VSS sg13_lv_nmos w=0.825u l=0.13u ng=1
XMref_pd PREF PREF VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XMref_pm DG PREF VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
XD_01 DG DG VSS lna_dac_unit
XD_02 DG DG VSS lna_dac_unit
XD_03 DG DG VSS lna_dac_unit
XD_04 DG DG VSS lna_dac_unit
XD_05 DG DG VSS lna_dac_unit
XD_06 DG DG VSS lna_dac_unit
XCdg DG VSS cap_cmim w=12u l=12u

* slice gates
* Each slice gate carries about 6 fF per unit, the unit's own gate (about
* 2.7 fF) and the rest in decap. Without the decap the switch's thermal noise
* reaches Z through the slice's gm, which raised the sink's noise current at
* 3.1 GHz from 16.4 to 18.9 pA/rtHz with 0.13 um units (code 8, tt). More
* decap gains little and slows the slice, since it shares charge with DG.
* G3 has a little less, because the switch passes DG (near 0.59 V) slowly at
* ss_cold and G3 must be up before the header turns on.
XS0 G0 DG TRIM0 VDD VSS lna_dac_switch
XS1 G1 DG TRIM1 VDD VSS lna_dac_switch
XS2 G2 DG TRIM2 VDD VSS lna_dac_switch
XS3 G3 DG TRIM3 VDD VSS lna_dac_switch
XC0 G0 VSS cap_cmim w=2.2u l=2.2u
XC1 G1 VSS cap_cmim w=3.0u l=3.0u
XC2 G2 VSS cap_cmim w=4.2u l=4.2u
XC3 G3 VSS cap_cmim w=5.0u l=5.0u

* fixed part, 45 units
XUF_01 Z DG VSS lna_dac_unit
XUF_02 Z DG VSS lna_dac_unit
XUF_03 Z DG VSS lna_dac_unit
XUF_04 Z DG VSS lna_dac_unit
XUF_05 Z DG VSS lna_dac_unit
XUF_06 Z DG VSS lna_dac_unit
XUF_07 Z DG VSS lna_dac_unit
XUF_08 Z DG VSS lna_dac_unit
XUF_09 Z DG VSS lna_dac_unit
XUF_10 Z DG VSS lna_dac_unit
XUF_11 Z DG VSS lna_dac_unit
XUF_12 Z DG VSS lna_dac_unit
XUF_13 Z DG VSS lna_dac_unit
XUF_14 Z DG VSS lna_dac_unit
XUF_15 Z DG VSS lna_dac_unit
XUF_16 Z DG VSS lna_dac_unit
XUF_17 Z DG VSS lna_dac_unit
XUF_18 Z DG VSS lna_dac_unit
XUF_19 Z DG VSS lna_dac_unit
XUF_20 Z DG VSS lna_dac_unit
XUF_21 Z DG VSS lna_dac_unit
XUF_22 Z DG VSS lna_dac_unit
XUF_23 Z DG VSS lna_dac_unit
XUF_24 Z DG VSS lna_dac_unit
XUF_25 Z DG VSS lna_dac_unit
XUF_26 Z DG VSS lna_dac_unit
XUF_27 Z DG VSS lna_dac_unit
XUF_28 Z DG VSS lna_dac_unit
XUF_29 Z DG VSS lna_dac_unit
XUF_30 Z DG VSS lna_dac_unit
XUF_31 Z DG VSS lna_dac_unit
XUF_32 Z DG VSS lna_dac_unit
XUF_33 Z DG VSS lna_dac_unit
XUF_34 Z DG VSS lna_dac_unit
XUF_35 Z DG VSS lna_dac_unit
XUF_36 Z DG VSS lna_dac_unit
XUF_37 Z DG VSS lna_dac_unit
XUF_38 Z DG VSS lna_dac_unit
XUF_39 Z DG VSS lna_dac_unit
XUF_40 Z DG VSS lna_dac_unit
XUF_41 Z DG VSS lna_dac_unit
XUF_42 Z DG VSS lna_dac_unit
XUF_43 Z DG VSS lna_dac_unit
XUF_44 Z DG VSS lna_dac_unit
XUF_45 Z DG VSS lna_dac_unit

* slice 0, 2 units
XU0_01 Z G0 VSS lna_dac_unit
XU0_02 Z G0 VSS lna_dac_unit

* slice 1, 4 units
XU1_01 Z G1 VSS lna_dac_unit
XU1_02 Z G1 VSS lna_dac_unit
XU1_03 Z G1 VSS lna_dac_unit
XU1_04 Z G1 VSS lna_dac_unit

* slice 2, 8 units
XU2_01 Z G2 VSS lna_dac_unit
XU2_02 Z G2 VSS lna_dac_unit
XU2_03 Z G2 VSS lna_dac_unit
XU2_04 Z G2 VSS lna_dac_unit
XU2_05 Z G2 VSS lna_dac_unit
XU2_06 Z G2 VSS lna_dac_unit
XU2_07 Z G2 VSS lna_dac_unit
XU2_08 Z G2 VSS lna_dac_unit

* slice 3, 16 units
XU3_01 Z G3 VSS lna_dac_unit
XU3_02 Z G3 VSS lna_dac_unit
XU3_03 Z G3 VSS lna_dac_unit
XU3_04 Z G3 VSS lna_dac_unit
XU3_05 Z G3 VSS lna_dac_unit
XU3_06 Z G3 VSS lna_dac_unit
XU3_07 Z G3 VSS lna_dac_unit
XU3_08 Z G3 VSS lna_dac_unit
XU3_09 Z G3 VSS lna_dac_unit
XU3_10 Z G3 VSS lna_dac_unit
XU3_11 Z G3 VSS lna_dac_unit
XU3_12 Z G3 VSS lna_dac_unit
XU3_13 Z G3 VSS lna_dac_unit
XU3_14 Z G3 VSS lna_dac_unit
XU3_15 Z G3 VSS lna_dac_unit
XU3_16 Z G3 VSS lna_dac_unit
.ends lna_dac
