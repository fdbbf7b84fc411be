* kotare-lna bias and enable
.subckt lna_bias EN NBIAS VB4 VCASN PWR_N SETTLE VDD VSS

* enable buffers
* Two stages give ENB (high in power-down) and ENI (high when running).
XMena_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMena_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMenb_n ENI ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMenb_p ENI ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* header delay
* PWR_N falls about 13 ns after the EN edge (16 ns at the ss corners, 10 ns
* at ff_cold), once the reference, NBIAS and the DAC are up, so the core
* wakes into its final bias and Z never rises above its running level.
* DLYP charges through 20 kohm into 0.72 pF and is emptied at once by ENB,
* so power-down is immediate.
* The last stage drives the 1.8 mm header's gate, about 2.3 pF.
XRdlyp ENI DLYP VSS rppd w=0.5u l=38u b=0
XCdlyp DLYP VSS cap_cmim w=22u l=22u
XMdlyp DLYP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpd1_n PD1 DLYP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd1_p PD1 DLYP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMpd2_n PD2 PD1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMpd2_p PD2 PD1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMdrv_n PWR_N PD2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMdrv_p PWR_N PD2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16

* reference core
* Mvt's gate-source voltage sits across Rref, which carries half a branch,
* so a branch is 2 VGS/Rref. At about 12 uA/um and L 1 um, Mvt's VGS moves
* with the MOS corner as rppd moves with its own (ss with wcs, ff with bcs)
* and hardly with temperature, which holds Mn2 within 5% of 50 uA over the
* four corners.
* Mp2 feeds VN three quarters of a branch, Mn1 (half of Mn2) takes half and
* Mvt the rest. The quarter that Mvt carries is a difference of two mirrors,
* so a mirror error reaches the branch three times over. Rref takes half a
* branch, not a quarter, to keep SREF's pole fast against VP's, which damps
* the branch after start-up.
XMn1 VN VN VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMn2 VP VN VSS VSS sg13_lv_nmos w=4u l=1u ng=4
XMvt VN SREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XRref SREF VSS VSS rppd w=0.5u l=43u b=0
* PMOS fingers are 2u/0.5u at about 4 uA (gm/ID about 10 at L 0.5) for a low
* Vsd,sat, because VB4 leaves its leg only about 0.3 V at ss_hot.
XMp1 VP VP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12
XMp2 VN VP VDD VDD sg13_lv_pmos w=18u l=0.5u ng=9
XMp3 SREF VP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6

* start-up
* SU is NOR(VN, ENB), pulled low by SREF as well. It pulls VP low while VN
* sits near ground with the block enabled. VN falls again above the running
* current, when Mvt takes all of Mp2's current, so SREF must turn the
* start-up off there or it would hold VP low. The VN-driven PMOS is weak, so
* the NOR trips well below the running VN even at ff_cold.
XMsu_pa SUM ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMsu_nc SU SREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMsu_pb SU VN SUM VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMsu_na SU VN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMsu_nb SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsu SUK SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XRsu VP SUK VSS rppd w=0.5u l=4u b=0

* NBIAS leg
* About ten branches (500 uA at tt) into two 3 um fingers, which sets NBIAS
* at Mn2's own density of 80 uA/um (gm/ID 6). The leg is twice what the voltage
* needs, so that NBIAS charges Cgn and the DAC's filter within the header
* delay. NBIAS is filtered at the blocks that it feeds, so its own capacitor
* is small.
XMpn NBIAS VP VDD VDD sg13_lv_pmos w=248u l=0.5u ng=124
XMnb NBIAS NBIAS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XCnb NBIAS VSS cap_cmim w=8u l=8u

* VB4 leg
* One 2 um finger of M4 (1/53) with 53 times its 4 ohm, fed 3.75 branches
* (183 uA), so M4 carries about 8.6 mA at tt.
XMpv VB4 VP VDD VDD sg13_lv_pmos w=90u l=0.5u ng=45
XMr4 VB4 VB4 SR4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRr4 SR4 VSS VSS rsil w=0.5u l=14.4u b=0

* cascode gate
* VCASN is VDD through 2 kohm. lna_output decouples it to VDD, so it never
* has to charge at wake-up and sits at VDD in power-down too.
XRcas VCASN VDD VSS rppd w=1u l=7.5u b=0

* settle pulse
* SETTLE is high in power-down and falls about 8 ns after PWR_N (21 ns after
* the EN edge at tt, 28 ns at ss_cold), when the gates kicked by the core's
* wake-up have returned to their bias. DLY starts from PD2, charges through
* 20 kohm into 0.6 pF and is emptied at once by ENB. Ending SETTLE 4 ns
* sooner leaves Mn2's and Mp2's gates off their bias and wakes later.
XRdly PD2 DLY VSS rppd w=0.5u l=38u b=0
XCdly DLY VSS cap_cmim w=20u l=20u
XMdly DLY ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMst1_n DLY1 DLY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMst1_p DLY1 DLY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMst2_n DLY2 DLY1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMst2_p DLY2 DLY1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMst3_n SETTLE DLY2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMst3_p SETTLE DLY2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* power-down clamps
XMoff_vp VP ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMoff_vn VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_nb NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_vb VB4 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* estimated wire loads
* Sized for a block of about 120 um by 100 um beside the core, wired as the
* core is, at about 0.1 fF/um. lna_top holds the runs between the blocks.
XwVP VP VSS cparasitic c=30f
XwVN VN VSS cparasitic c=5f
XwSREF SREF VSS cparasitic c=5f
XwNBIAS NBIAS VSS cparasitic c=25f
XwVB4 VB4 VSS cparasitic c=10f
XwPWR_N PWR_N VSS cparasitic c=15f
XwSETTLE SETTLE VSS cparasitic c=10f
.ends lna_bias
