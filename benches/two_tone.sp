kotare-lna two-tone intercept of the whole amplifier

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

* drive two tones 10 MHz apart from 50 ohm
* 20 mV peak EMF a tone is -30 dBm available a tone, about 28 dB under the
* intercept at tt, where the products still follow their 3:1 slope.
.param tone_emf = 20m
VTONE1 tone1 0 sin(0 {tone_emf} 5.20g)
VTONE2 source tone1 sin(0 {tone_emf} 5.21g)
RSOURCE source RFIN 50
CPADIN RFIN 0 100f

* load the output
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* KLU solves the finger-by-finger core several times faster than the
* default sparse solver. The trapezoidal rule at reltol 1e-3 keeps the tones'
* amplitude at 19 points a cycle (Start-up, wake-up, loop and output
* benches, Whole amplifier two-tone).
.option method=trap reltol=1e-3 klu

* mark the start of the window with a breakpoint
* The window must hold exactly one beat, or each tone leaks into the products
* at its fraction of a beat off (1e-4, one step, is -80 dBc). Without a
* breakpoint the first saved point falls up to a step after the start.
.param settle = 50n
VWINDOW window 0 pwl(0 0 {settle} 0)

* pass the settling time and the trim code to the analysis
.csparam settle = {settle}
.csparam trim_code = {trim_code}

.control
save v(rfout) v(source)
echo "trim_code = $&trim_code"

* run one 100 ns beat after the settling
* The bias nodes take up the tones' average over about 40 ns, so the window
* starts at 50 ns.
let stop = settle + 100n
tran 10p $&stop $&settle
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(rfout) v(source)
.endc

.end
