* kotare-lna output stage
.subckt lna_output Z VB4 VCASN RFOUT SETTLE VDD VSS

* input coupling
XCz Z GC cap_cmim w=48u l=48u

* gate coil LG, 1.5 nH, Q of 10 at 6 GHz, 25 fF/nH to substrate
* LG hides M4's gate capacitance from Z at the top of the band.
LG GC GL 1.5n
RLG GL G 5.65
CLGA GC VSS 18.8f
CLGB G VSS 18.8f

* gate bias, bypassed during SETTLE
* 5 kohm keeps the bias path's noise and loading off Z. Alone it would
* settle with Cz in 18 ns, so a transmission gate shorts it while SETTLE is high.
XRb G VB4 VSS rppd w=1u l=19u b=0
XMst_n SETTLE_N SETTLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMst_p SETTLE_N SETTLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* The gate sits near 0.8 V, where the n device is nearly off at ss_cold, so
* the p device is eight times wider.
XMbp_n G SETTLE VB4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMbp_p G SETTLE_N VB4 VDD sg13_lv_pmos w=16u l=0.13u ng=4

* output device
* 53 x 2 um at 8.6 mA (gm/ID 6, 51 mS) with 4 ohm of rsil, which brings the
* effective gm to about 42 mS for OIP3. The replica in lna_bias is one finger.
XM4_01 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_02 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_03 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_04 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_05 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_06 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_07 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_08 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_09 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_10 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_11 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_12 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_13 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_14 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_15 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_16 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_17 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_18 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_19 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_20 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_21 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_22 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_23 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_24 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_25 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_26 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_27 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_28 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_29 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_30 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_31 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_32 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_33 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_34 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_35 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_36 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_37 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_38 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_39 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_40 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_41 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_42 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_43 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_44 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_45 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_46 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_47 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_48 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_49 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_50 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_51 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_52 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM4_53 DM G S VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XRs S VSS VSS rsil w=10u l=4.4u b=0

* cascode
* 130 x 2 um at gm/ID 10, with its gate at VDD: its low VGS leaves M4 about
* 70 mV above Vdsat at ss_cold, where a replica-biased gate would not fit.
XMc_001 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_002 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_003 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_004 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_005 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_006 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_007 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_008 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_009 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_010 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_011 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_012 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_013 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_014 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_015 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_016 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_017 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_018 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_019 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_020 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_021 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_022 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_023 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_024 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_025 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_026 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_027 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_028 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_029 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_030 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_031 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_032 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_033 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_034 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_035 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_036 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_037 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_038 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_039 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_040 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_041 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_042 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_043 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_044 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_045 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_046 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_047 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_048 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_049 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_050 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_051 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_052 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_053 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_054 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_055 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_056 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_057 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_058 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_059 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_060 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_061 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_062 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_063 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_064 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_065 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_066 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_067 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_068 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_069 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_070 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_071 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_072 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_073 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_074 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_075 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_076 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_077 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_078 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_079 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_080 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_081 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_082 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_083 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_084 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_085 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_086 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_087 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_088 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_089 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_090 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_091 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_092 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_093 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_094 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_095 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_096 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_097 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_098 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_099 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_100 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_101 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_102 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_103 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_104 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_105 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_106 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_107 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_108 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_109 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_110 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_111 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_112 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_113 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_114 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_115 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_116 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_117 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_118 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_119 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_120 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_121 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_122 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_123 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_124 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_125 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_126 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_127 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_128 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_129 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XMc_130 D VCASN DM VSS sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XCcas VCASN VDD cap_cmim w=52u l=52u

* drain load
* LD, 2 nH, Q of 10 at 6 GHz, its supply end's substrate capacitance
* left out as decoupling. LD carries M4's current and resonates the drain
* in the low band. RD (about 1.2 kohm) across it sets the Q and drops no DC
* voltage.
CLDa D VSS 25f
LD D LDm 2n
RLD LDm VDD 7.54
XRd D VDD VSS rsil w=1u l=164u b=0

* output coupling and series peaking
* Co (1.5 pF) and LO (1 nH, Q of 10 at 6 GHz) step the 50 ohm load up
* at the drain, Co in the low band and LO with the drain capacitance at the
* top, which gives about 5 dB more at 10.6 GHz than a plain Co.
XCo D DO cap_cmim w=32u l=32u
LO DO DOL 1n
RLO DOL RFOUT 3.77
CLOA DO VSS 12.5f
CLOB RFOUT VSS 12.5f

* estimated wire loads
XwD D VSS cparasitic c=30f
XwG G VSS cparasitic c=15f
XwDM DM VSS cparasitic c=20f
.ends lna_output
