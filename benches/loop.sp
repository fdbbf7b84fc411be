kotare-lna input loop stability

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

* terminate both RF pins
RSOURCE RFIN 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
* loop probe of lna_top
* VLOOP sits in series from F_CORE (RF's end) to F (the feedback coil's end),
* and ILOOP injects into F.
set probe_source = v.xdut.vloop
set probe_current = i.xdut.iloop
set upstream = xdut.f_core
set downstream = xdut.f
save v($upstream) v($downstream) i($probe_source)

* inject a voltage
alter $probe_source acmag = 1
alter $probe_current acmag = 0
ac dec 40 10meg 100g
let vu_re = real(v($upstream))
let vu_im = imag(v($upstream))
let vd_re = real(v($downstream))
let vd_im = imag(v($downstream))

* inject a current
alter $probe_source acmag = 0
alter $probe_current acmag = 1
ac dec 40 10meg 100g
let ip_re = real(i($probe_source))
let ip_im = imag(i($probe_source))

* write both injections for loop_margins.py
let vu_re = ac1.vu_re
let vu_im = ac1.vu_im
let vd_re = ac1.vd_re
let vd_im = ac1.vd_im
set wr_singlescale
set wr_vecnames
wrdata loop.dat vu_re vu_im vd_re vd_im ip_re ip_im
.endc

.end
