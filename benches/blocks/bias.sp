kotare-lna bias block: enable, settling and power-down

.param corner_index=0

* include the blocks and kit cells
.include $ROOT/ip/lna_bias.sp
.include $ROOT/ip/lna_output.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU solves the large matrix of the output stage's single-finger devices
* faster than the default sparse solver (3.1 against 5.1 minutes at tt), with
* the same figures (Start-up, wake-up, loop and output benches, Output stage).
.option method=gear reltol=1e-4 klu

* supplies
* The bias block has its own source, so that VDD carries its current alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VDDO vddo 0 {vdd}

* raise EN at 50 ns and drop it at 200 ns through a kit buffer
VEN enin 0 pwl(0 0 50n 0 50.1n {vdd} 200n {vdd} 200.1n 0)
xen en enin vddl 0 sg13g2_buf_1
xdut en nbias vb4 vcasn pwr_n settle vdd 0 lna_bias

* loads
* Mn2 through its bias resistor and the DAC gates stand on NBIAS, the real
* output stage on VB4, the core's header gate on PWR_N.
xwire_nbias nbias 0 cparasitic c=30f
xdac_gates nbias 0 cparasitic c=100f
xrn2 nbias gn2 0 rppd w=1u l=8u b=0
xmn2 vddl gn2 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xwire_pwr_n pwr_n 0 cparasitic c=30f
xheader pwr_n 0 cparasitic c=2.3p
xwire_vcasn vcasn 0 cparasitic c=20f
xwire_settle settle 0 cparasitic c=30f
xsettle_gates settle 0 cparasitic c=20f
xwire_vb4 vb4 0 cparasitic c=20f
RSOURCE z 0 40
xoutput z vb4 vcasn rfout settle vddo 0 lna_output
xpad rfout 0 cparasitic c=100f
RLOAD rfout 0 50

.control
save v(en) v(nbias) v(vb4) v(pwr_n) v(vdd) i(vdd) i(vddo) @n.xdut.xmn1.nsg13_lv_nmos[ids] @n.xdut.xmnb.nsg13_lv_nmos[ids]
tran 10p 400n

* time the enable buffers
let vhalf = 0.5 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
meas tran t_pwr_n_fall trig v(en) val=$&vhalf rise=1 targ v(pwr_n) val=$&vlow fall=1
meas tran t_pwr_n_rise trig v(en) val=$&vhalf fall=1 targ v(pwr_n) val=$&vhigh rise=1
let t_pwr_n_fall_ns = t_pwr_n_fall * 1e9
let t_pwr_n_rise_ns = t_pwr_n_rise * 1e9

* read the running levels and currents
meas tran v_nbias find v(nbias) at=195n
meas tran v_vb4 find v(vb4) at=195n
meas tran i_ref find @n.xdut.xmn1.nsg13_lv_nmos[ids] at=195n
meas tran i_nbias find @n.xdut.xmnb.nsg13_lv_nmos[ids] at=195n
meas tran i_bias avg i(vdd) from=185n to=195n
meas tran i_m4 avg i(vddo) from=185n to=195n
meas tran i_pd avg i(vdd) from=300n to=400n
let i_ref_ua = i_ref * 1e6
let i_nbias_ua = i_nbias * 1e6
let i_bias_ua = -i_bias * 1e6
let i_m4_ma = -i_m4 * 1e3
let i_pd_ua = -i_pd * 1e6
print t_pwr_n_fall_ns t_pwr_n_rise_ns i_ref_ua i_nbias_ua i_bias_ua i_m4_ma i_pd_ua

* write NBIAS and VB4 for the settling script
set wr_singlescale
set wr_vecnames
wrdata bias_wake.dat v(en) v(vdd) v(nbias) v(vb4)
.endc

.end
