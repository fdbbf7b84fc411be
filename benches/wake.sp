kotare-lna wake-up from power-down

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp the supply up in 1 ns
* A supply stepped on with uic stops ff_cold with "timestep too small" in the
* first picoseconds, so the supply ramps up well before the EN edge instead.
VDD VDD 0 pwl(0 0 1n {vdd})

* drive a 5.2 GHz tone of -40 dBm available from 50 ohm
VRF rf_source 0 sin(0 6.325m 5.2g)
RSOURCE rf_source RFIN 50
CPADIN RFIN 0 100f

* load the output
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

* raise EN at 5 ns through a kit buffer
VENDRIVE en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
xen EN en_drive VDD 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 {vdd*trim_bit0}
VTRIM1 TRIM1 0 {vdd*trim_bit1}
VTRIM2 TRIM2 0 {vdd*trim_bit2}
VTRIM3 TRIM3 0 {vdd*trim_bit3}

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* start from a discharged state
* uic starts every node and capacitor at 0 V.
.option method=gear reltol=1e-4
.tran 10p 75n 0 10p uic
.save v(rfout) v(en) v(vdd) v(xdut.z) v(xdut.nbias)

* average the bias levels over the final window
.meas tran z_dc_v avg v(xdut.z) from=65n to=75n
.meas tran nbias_v avg v(xdut.nbias) from=65n to=75n

.control
run

* write the waveform for wake_envelope.py
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(rfout) v(en) v(vdd)
.endc

.end
