kotare-lna S-parameters and stage gains

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply the supply and enable the amplifier through a kit buffer
VDD VDD 0 {vdd}
VENDRIVE en_drive 0 {vdd}
xen EN en_drive VDD 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 {vdd*trim_bit0}
VTRIM1 TRIM1 0 {vdd*trim_bit1}
VTRIM2 TRIM2 0 {vdd*trim_bit2}
VTRIM3 TRIM3 0 {vdd*trim_bit3}

* 50 ohm ports with the pad and ESD estimate on each RF pin
VPORT1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
* read the operating point
op
let z_dc = v(xdut.z)
let w_dc = v(xdut.xcore.w)
let x_dc = v(xdut.x)
let nbias_dc = v(xdut.nbias)
let supply_ma = -i(vdd)*1000
let mn3_gm_id = @n.xdut.xcore.xmn3.nsg13_lv_nmos[gm]/@n.xdut.xcore.xmn3.nsg13_lv_nmos[ids]
let i3_ma = @n.xdut.xcore.xmn3.nsg13_lv_nmos[ids]*1000
echo "z_dc_v = $&z_dc"
echo "w_dc_v = $&w_dc"
echo "x_dc_v = $&x_dc"
echo "nbias_v = $&nbias_dc"
echo "idd_ma = $&supply_ma"
echo "mn3_gm_id = $&mn3_gm_id"
echo "i3_ma = $&i3_ma"

* S-parameters over 0.1 to 30 GHz
sp dec 40 100meg 30g
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
meas sp s21_min_db min s21db from=3.1g to=10.6g
meas sp s21_max_db max s21db from=3.1g to=10.6g
meas sp s11_max_db max s11db from=3.1g to=10.6g
meas sp k_min min rollett from=100meg to=30g
meas sp s21_5g2_db find s21db at=5.2g

* keep the curves for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.dat s21db s11db rollett

* stage gains from the port-1 drive (the port is a 1 V source behind 50 ohm)
ac dec 40 1g 12g
let source_half = 0.5
let gain_input = db(v(xdut.x)/source_half)
let gain_xz = db(v(xdut.z)/v(xdut.x))
let gain_out = db(v(rfout)/v(xdut.z))
meas ac gain_input_db_3g1 find gain_input at=3.1g
meas ac gain_input_db_10g6 find gain_input at=10.6g
meas ac gain_xz_db_3g1 find gain_xz at=3.1g
meas ac gain_xz_db_10g6 find gain_xz at=10.6g
meas ac gain_out_db_3g1 find gain_out at=3.1g
meas ac gain_out_db_10g6 find gain_out at=10.6g

* capacitance at X: admittance seen from L1 into X at 10 GHz, in fF
let yx = i(l.xdut.xinput.l1)/v(xdut.x)
let cx = imag(yx)/(2*pi*frequency)*1e15
let rx = 1/real(yx)
meas ac cx_10g_ff find cx at=10g
meas ac rin_x_5g2_ohm find rx at=5.2g
.endc

.end
