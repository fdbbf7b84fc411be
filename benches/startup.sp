kotare-lna bias start-up
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param corner_index=0
.option method=gear reltol=1e-4

* reference design current
* The bias block's constant-gm core is sized for 50 uA a branch, and the same
* value holds at every corner, so a corner that drifts from it fails.
.param i_ref_design_ua = 50
vdesign design_ua 0 {i_ref_design_ua}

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

* forced stuck state
* With EN high since 14 us, the testbench holds VP at VDD and VN at 0 from
* 16.5 us and releases both at 17.5 us. The switches are part of the
* testbench only and leave 1 pA behind once open.
vforce force 0 pwl(0 0 16.5u 0 16.5001u 1 17.5u 1 17.5001u 0)
sforce_vp xdut.xbias.vp vdd force 0 force_switch
sforce_vn xdut.xbias.vn 0 force 0 force_switch
.model force_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
* probed nodes and the reference device
save v(xdut.xbias.sref) v(force) v(design_ua) @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
tran 2n 19.5u 0 5n

* ramp and EN-edge cases
meas tran v_ramp find v(xdut.xbias.sref) at=12u
meas tran v_edge find v(xdut.xbias.sref) at=16u
let ratio = v_ramp/v_edge
print ratio

* write the release for startup_release.py
let i_ref = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_ref v(force) v(design_ua)
.endc
.end
