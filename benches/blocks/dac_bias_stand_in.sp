* lna_bias stand-in for DAC block runs
.subckt lna_bias EN NBIAS VB4 PWR_N VDD VSS

* reference diode
* The feed follows the constant-gm reference over the corners (tt 200 uA,
* ss_hot 240 uA, ss_cold 260 uA, ff_cold 170 uA).
IREF VDD NBIAS {200u + 40u * (corner_index == 1) + 60u * (corner_index == 2) - 30u * (corner_index == 3)}
XMnb NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCnb NBIAS VSS cap_cmim w=18u l=18u

* power-down clamp
xinv ENB EN VDD VSS sg13g2_inv_1
XMoff NBIAS ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* idle outputs
RVB4 VB4 VSS 100k
RPWR_N PWR_N ENB 1k
.ends lna_bias
