kotare-lna wake-up from power-down

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* case timing
* The settled start ramps the supply over 1 us and holds EN low for 1 s. The
* discharged start ramps it in 1 ns and raises EN 4 ns later. Both begin with
* every node at 0 V, and the .control block sets these for each case.
.param supply_ramp = 1u
.param edge = 1

* apply the supply
VDD VDD 0 pwl(0 0 {supply_ramp} {vdd})

* drive a 5.2 GHz tone of -40 dBm available from 50 ohm
* The tone starts 1 ns before the EN edge, so the power-down stretch before it
* can take long steps. The EN drive has a breakpoint there, because the sine's
* delay alone is not one and a long step would pass over the tone's start.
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
VTRIM0 TRIM0 0 pwl(0 0 {supply_ramp} {vdd*trim_bit0})
VTRIM1 TRIM1 0 pwl(0 0 {supply_ramp} {vdd*trim_bit1})
VTRIM2 TRIM2 0 pwl(0 0 {supply_ramp} {vdd*trim_bit2})
VTRIM3 TRIM3 0 pwl(0 0 {supply_ramp} {vdd*trim_bit3})

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.option method=gear reltol=1e-4

.control
* internal nodes read by this bench
* The coupled nodes are held only by their bias networks or by leakage in
* power-down. The other nodes join them in the search for the extremes.
set coupled = ( v(xdut.x) v(xdut.xcore.y) v(xdut.f) v(xdut.xcore.w) v(xdut.z) v(xdut.xcore.g3) v(xdut.xcore.gn2) v(xdut.xcore.gp2) v(xdut.xoutput.g) v(xdut.vb4) v(xdut.nbias) )
set others = ( v(xdut.xcore.vdds) v(xdut.xoutput.gc) v(xdut.xoutput.s) v(xdut.xoutput.d) )
save v(rfout) v(en) v(vdd) $coupled $others
set wr_singlescale
set wr_vecnames

* hold EN low for 1 s after the supply ramp
* Leakage alone holds some coupled nodes in power-down, and at ss_cold they
* take most of a second to settle. Long steps are allowed until the tone
* starts, and 15 digits keep picosecond steps apart 1 s into the run.
set numdgt = 15
tran 20m 1.00000012 uic
wrdata wake_settled.dat v(rfout) v(en) v(vdd) $coupled
wrdata wake_settled_nodes.dat $others

* start again with every node at 0 V
alterparam supply_ramp = 1n
alterparam edge = 5n
reset
tran 1n 125n uic
wrdata wake_discharged.dat v(rfout) v(en) v(vdd) $coupled
wrdata wake_discharged_nodes.dat $others
.endc

.end
