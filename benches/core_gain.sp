kotare-lna core gain from X to Z

.param corner_index=0

* include the other blocks, the top level, trim codes and kit cells
.include $ROOT/ip/lna_input.sp
.include $ROOT/ip/lna_dac.sp
.include $ROOT/ip/lna_bias.sp
.include $ROOT/ip/lna_output.sp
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

* 50 ohm source and load with the pad estimate on each RF pin
VSOURCE rf_source 0 dc 0 ac 1
RSOURCE rf_source RFIN 50
RLOAD RFOUT 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
* take the gain from X to Z around 5.2 GHz
ac lin 21 5.0g 5.4g
let gain_xz = db(v(xdut.z)/v(xdut.x))
meas ac gain_xz_db find gain_xz at=5.2g
.endc

.end
