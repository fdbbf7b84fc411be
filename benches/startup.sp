kotare-lna bias start-up
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param corner_index=0
.option method=gear reltol=1e-4

* supply ramp from zero over 10 us, then held
vdd vdd 0 pwl(0 0 10u {vdd})

* EN follows the supply during the ramp, then toggles on the settled supply
ven enin 0 pwl(0 0 10u {vdd} 13u {vdd} 13.0001u 0 14u 0 14.0001u {vdd})
xen en enin vdd 0 sg13g2_buf_1

* trim pins
vtrim0 trim0 0 pwl(0 0 10u {vdd*trim_bit0})
vtrim1 trim1 0 pwl(0 0 10u {vdd*trim_bit1})
vtrim2 trim2 0 pwl(0 0 10u {vdd*trim_bit2})
vtrim3 trim3 0 pwl(0 0 10u {vdd*trim_bit3})

* RF ports
vsource rfsrc 0 0
rsource rfsrc rfin 50
xpad_in rfin 0 cparasitic c=100f
xpad_out rfout 0 cparasitic c=100f
rload rfout 0 50

xdut rfin rfout en trim0 trim1 trim2 trim3 vdd 0 lna_top

.control
save v(xdut.xbias.sref) v(vdd) v(en)
tran 2n 16u 0 5n
meas tran v_ramp find v(xdut.xbias.sref) at=12u
meas tran v_edge find v(xdut.xbias.sref) at=16u
let ratio = v_ramp/v_edge
print ratio
.endc
.end
