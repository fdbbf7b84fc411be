kotare-lna input loop stability

.param corner_index=0

* include the trim codes and kit cells
* The blocks are joined here as in lna_top, with the feedback net F cut
* between lna_input and lna_core so that the loop can be broken.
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
RSOURCE RFIN 0 50
RLOAD RFOUT 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

* blocks with F split into F_CORE (RF side) and F_INPUT (L2 side)
xinput RFIN X F_INPUT 0 lna_input
xcore X F_CORE Z NBIAS VDD 0 PWR_N lna_core
xdac Z NBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_dac
xbias EN NBIAS VB4 PWR_N VDD 0 lna_bias
xoutput Z VB4 RFOUT VDD 0 lna_output
xwire_x X 0 cparasitic c=15f
xwire_f F_INPUT 0 cparasitic c=10f
xwire_z Z 0 cparasitic c=20f
xwire_nbias NBIAS 0 cparasitic c=30f
xwire_vb4 VB4 0 cparasitic c=20f
xwire_pwr_n PWR_N 0 cparasitic c=30f

* break the loop: a series voltage probe and a shunt current probe (Tian's method)
VPROBE F_CORE F_INPUT dc 0 ac 1
IPROBE 0 F_INPUT dc 0 ac 0

.control
* voltage injection
ac dec 40 10meg 100g
let tv = -v(f_core)/v(f_input)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10meg 100g
let ti = -i(vprobe)/(i(vprobe) + 1)

* combine the two into the loop gain (return ratio, positive for negative feedback)
let tv1 = ac1.tv
let loop = (tv1*ti - 1)/(tv1 + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let low_db = loop_db[0]
echo "loop_dc_db = $&low_db"

* phase margin at the unity-gain crossing
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase when loop_db=0 fall=1
let pm = 180 - abs(phase_unity)
echo "pm_deg = $&pm"
.endc

.end
