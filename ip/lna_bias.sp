* kotare-lna bias and enable
.subckt lna_bias EN NBIAS VB4 PWR_N VDD VSS

* enable buffers
* Three stages give ENB (high in power-down), ENI (high when running) and PWR_N.
* The last stage is sized for 1.5 pF of header gate in under 1 ns at ss_cold.
XMena_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMena_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMenb_n ENI ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMenb_p ENI ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMdrv_n PWR_N ENI VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMdrv_p PWR_N ENI VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16

* constant-gm core
* Mn2 is four times Mn1, so gm of Mn1 is about 1/Rref. Rref (about 2.6 kohm)
* was set by a DC sweep for 50 uA a branch at tt, because L 1 is beyond the
* gm/ID tables. The current falls to 34 uA at ss_cold (mobility and wcs Rref).
XMn1 VN VN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMn2 VP VN SREF VSS sg13_lv_nmos w=16u l=1u ng=8
XRref SREF VSS VSS rppd w=1u l=10u b=0
* PMOS unit is 2u/0.5u per 12.5 uA (gm/ID about 7 at L 0.5, tt table) for a
* low Vsd,sat, because the VB4 leg has only about 0.25 V of headroom at ss_hot.
XMp1 VP VP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
XMp2 VN VP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4

* start-up
* SU is NOR(VN, ENB). It pulls VP low while VN sits near ground with the
* block enabled. The VN-driven PMOS is weak, so the NOR trips well below the
* running VN even at ff_cold.
XMsu_pa SUM ENB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMsu_pb SU VN SUM VDD sg13_lv_pmos w=0.5u l=2u ng=1
XMsu_na SU VN VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XMsu_nb SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsu SUK SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XRsu VP SUK VSS rppd w=0.5u l=4u b=0

* NBIAS leg
* Four times the branch current, 200 uA at tt, into the reference diode that
* Mn2 and the DAC mirror.
XMpn NBIAS VP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16
XMnb NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCnb NBIAS VSS cap_cmim w=18u l=18u

* VB4 leg
* One finger of M4 (1/40) with 40 times its degeneration, fed 225 uA
* (4.5 times a branch), so M4 carries 8.5 mA at tt.
XMpv VB4 VP VDD VDD sg13_lv_pmos w=36u l=0.5u ng=18
XMr4 VB4 VB4 SR4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XRr4 SR4 VSS VSS rsil w=0.5u l=5.4u b=0

* power-down clamps
XMoff_vp VP ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMoff_vn VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_nb NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMoff_vb VB4 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_bias
