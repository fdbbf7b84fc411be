kotare-lna wake-up from power-down

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* case timing
* The settled start begins at the operating point with EN low, which is the
* power-down state after the supply has been up for as long as it takes, and
* raises EN 22 ns later. The discharged start begins with every node at 0 V,
* ramps the supply in 1 ns and raises EN 4 ns after the ramp. The .control
* block sets these for each case.
.param settled = 1
.param supply_ramp = 1n
.param edge = 22n

* apply the supply
VDD VDD 0 pwl(0 {vdd*settled} {supply_ramp} {vdd})

* drive a 5.2 GHz tone of -40 dBm available from 50 ohm
* The tone starts 1 ns before the EN edge, so the power-down stretch before it
* can take long steps.
VRF rf_source 0 sin(0 6.325m 5.2g {edge - 1n})
RSOURCE rf_source RFIN 50
CPADIN RFIN 0 100f

* load the output
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

* raise EN through a kit buffer
VENDRIVE en_drive 0 pwl(0 0 {edge - 1n} 0 {edge} 0 {edge + 0.1n} {vdd})
xen EN en_drive VDD 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 pwl(0 {vdd*trim_bit0*settled} {supply_ramp} {vdd*trim_bit0})
VTRIM1 TRIM1 0 pwl(0 {vdd*trim_bit1*settled} {supply_ramp} {vdd*trim_bit1})
VTRIM2 TRIM2 0 pwl(0 {vdd*trim_bit2*settled} {supply_ramp} {vdd*trim_bit2})
VTRIM3 TRIM3 0 pwl(0 {vdd*trim_bit3*settled} {supply_ramp} {vdd*trim_bit3})

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* The trapezoidal rule keeps the tone's amplitude at a few steps a period,
* where gear at a relative tolerance of 1e-3 loses 0.6 dB. At 1e-3 it runs
* four times faster than gear at 1e-4, with the same wake-up time and gain
* (start-up, wake-up, loop and output benches, Wake-up).
.option method=trap reltol=1e-3

.control
* internal nodes read by this bench
* The coupled nodes are held only by their bias networks or by clamps in
* power-down. The other nodes join them in the search for the extremes.
set coupled = ( v(xdut.x) v(xdut.xcore.y) v(xdut.f) v(xdut.xcore.w) v(xdut.z) v(xdut.xcore.g3) v(xdut.xcore.gn2) v(xdut.xcore.gp2) v(xdut.xoutput.g) v(xdut.vb4) v(xdut.nbias) )
set others = ( v(xdut.xcore.vdds) v(xdut.xoutput.gc) v(xdut.xoutput.s) v(xdut.xoutput.d) )
save v(rfout) v(en) v(vdd) $coupled $others
set wr_singlescale
set wr_vecnames

* start from the power-down operating point
tran 1n 102n
wrdata wake_settled.dat v(rfout) v(en) v(vdd) $coupled
wrdata wake_settled_nodes.dat $others

* start again with every node at 0 V
alterparam settled = 0
alterparam edge = 5n
reset
tran 1n 85n uic
wrdata wake_discharged.dat v(rfout) v(en) v(vdd) $coupled
wrdata wake_discharged_nodes.dat $others
.endc

.end
