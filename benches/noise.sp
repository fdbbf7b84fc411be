kotare-lna noise figure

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

* source and load
* The source resistor is noiseless, and the figure is taken against 4kTRs at
* 290 K, because an instance temp on a resistor is an offset from 27 C in ngspice.
VSOURCE rf_source 0 dc 0 ac 1
RSOURCE rf_source RFIN 50 noisy=0
RLOAD RFOUT 0 50 noisy=0
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
* sweep the band in 0.5 GHz steps with every device's share
* The last argument makes ngspice keep each device's output spectrum, which
* noise_shares.py refers to the input and groups by block, and inside the
* core by the nets of each device.
noise v(RFOUT) VSOURCE lin 16 3.1g 10.6g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc

.end
