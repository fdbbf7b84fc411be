long-channel NMOS against its saturation voltage
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27

* bias a 4 um by 4 um NMOS in strong inversion
VG G 0 0.8
VD D 0 1.2
XN D G 0 0 sg13_lv_nmos w=4u l=4u ng=1

.control
let result = vector(3)

* read vdss and the saturated current
op
let result[0] = @n.xn.nsg13_lv_nmos[vdss]
let result[1] = -i(vd)

* take the current at half of vdss
let bias = 0.5 * result[0]
alter vd dc = $&bias
op
let result[2] = -i(vd)
let vdsat = result[0]
let ratio = result[2] / result[1]
echo "vdsat $&vdsat ratio $&ratio"
.endc

.end
