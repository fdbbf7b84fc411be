kotare-lna supply current

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply the supplies
* The enable buffer has its own source so that VDD carries the IP's current alone.
VDD VDD 0 {vdd}
VDDEN vdd_enable 0 {vdd}

* terminate both RF pins
RSOURCE RFIN 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

* raise EN at 50 ns through a kit buffer
VENDRIVE en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
xen EN en_drive vdd_enable 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 {vdd*trim_bit0}
VTRIM1 TRIM1 0 {vdd*trim_bit1}
VTRIM2 TRIM2 0 {vdd*trim_bit2}
VTRIM3 TRIM3 0 {vdd*trim_bit3}

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* The trapezoidal rule at reltol 1e-3 is used because gear at 1e-4, with or
* without tighter charge and current tolerances, stops at the first step
* from the power-down point at tt, in the input loop's source branch. Where
* both converge (tt at 85 C) they agree to 0.01%.
.option method=trap reltol=1e-3
* Nodes held only by leakage in power-down make the operating point
* ill-conditioned at the hot corners; 1000 Tohm to ground on every node adds
* about 1 fA a node, far below the power-down current.
.option rshunt=1e15
.tran 20p 200n 0 50p
.save i(VDD)

* average the power-down current, starting from the operating point
.meas tran pd_current avg i(VDD) from=20n to=45n
.meas tran i_pd_ua param='-pd_current*1e6'

* average the running current from 100 ns after the edge
.meas tran run_current avg i(VDD) from=150n to=200n
.meas tran power_mw param='-vdd*run_current*1e3'

.end
