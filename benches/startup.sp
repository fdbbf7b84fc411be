kotare-lna bias start-up

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reference design current
* The bias block's constant-gm core is sized for 50 uA a branch, and the same
* value holds at every corner, so a corner that drifts from it fails.
.param i_ref_design_ua = 50
VDESIGN design_ua 0 {i_ref_design_ua}

* ramp the supply from zero over 10 us, then hold it
VDD VDD 0 pwl(0 0 10u {vdd})

* drive EN through a kit buffer
* EN follows the supply during the ramp, drops at 10.5 us and rises again at
* 11.5 us on the settled supply.
VENDRIVE en_drive 0 pwl(0 0 10u {vdd} 10.5u {vdd} 10.5001u 0 11.5u 0 11.5001u {vdd})
xen EN en_drive VDD 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 pwl(0 0 10u {vdd*trim_bit0})
VTRIM1 TRIM1 0 pwl(0 0 10u {vdd*trim_bit1})
VTRIM2 TRIM2 0 pwl(0 0 10u {vdd*trim_bit2})
VTRIM3 TRIM3 0 pwl(0 0 10u {vdd*trim_bit3})

* terminate both RF pins
RSOURCE RFIN 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* force the reference into its stuck state
* With EN high, the switches hold the reference's internal nodes VP at VDD and
* VN at 0 from 12 us and release both at 12.5 us. They belong to the testbench
* alone and leave 1 pA once open.
VFORCE force 0 pwl(0 0 12u 0 12.0001u 1 12.5u 1 12.5001u 0)
SFORCE_VP xdut.xbias.vp VDD force 0 force_switch
SFORCE_VN xdut.xbias.vn 0 force 0 force_switch
.model force_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Tighter charge and current tolerances than the sign-off's own, because
* with them the EN-edge case at ss_cold stopped on a time step too small at
* the input coil (design failures, Start-up bench stopped at ss_cold). The
* figures agree to 0.02 ns.
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13

.control
* internal nodes and the reference device
let ramp_end = 10u
let edge_read = 11.6u
save v(xdut.xbias.sref) v(force) v(design_ua) @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]

tran 2n 13.5u 0 5n

* compare the ramp case with the EN-edge case, 100 ns after the edge
meas tran v_ramp find v(xdut.xbias.sref) at=$&ramp_end
meas tran v_edge find v(xdut.xbias.sref) at=$&edge_read
let ratio = v_ramp/v_edge
print ratio

* write the release case for startup_release.py
let i_ref = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat i_ref v(force) v(design_ua)
.endc

.end
