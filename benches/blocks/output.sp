kotare-lna output stage: gain, input capacitance and two-tone

.param corner_index=0

* include the blocks and kit cells
.include $ROOT/ip/lna_bias.sp
.include $ROOT/ip/lna_output.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU factors the 8100 equations of the single-finger devices about seven
* times faster than the default sparse solver, with the same waveform.
.option method=gear reltol=1e-4 klu

* supplies, bias held enabled
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
xen en vdd vdd 0 sg13g2_buf_1
xbias en nbias vb4 vcasn pwr_n settle vdd 0 lna_bias
xwire_nbias nbias 0 cparasitic c=30f
xwire_vb4 vb4 0 cparasitic c=20f
xwire_pwr_n pwr_n 0 cparasitic c=2.3p
xwire_vcasn vcasn 0 cparasitic c=20f
xwire_settle settle 0 cparasitic c=30f

* drive Z from the follower's 40 ohm with two tones 10 MHz apart
* 0.1 V a tone gives about -5 dBm a tone at the output at tt and -7 dBm at
* ss_hot, where the stage is already about 0.5 dB compressed, so the
* intercept reads low rather than high (Start-up, wake-up, loop and output
* benches, Output stage).
VTONE1 src1 0 dc 0 ac 1 sin(0 0.1 5.20g)
VTONE2 src src1 dc 0 sin(0 0.1 5.21g)
RSOURCE src z 40
xwire_z z 0 cparasitic c=20f
VPROBE z zin 0
xdut zin vb4 vcasn rfout settle vddo 0 lna_output
xpad rfout 0 cparasitic c=100f
RLOAD rfout 0 50

.control
save v(z) v(rfout) i(vddo) i(vprobe) v(xdut.d) v(xdut.g) v(vb4)

* read the operating point
op
let i_m4_ma = -i(vddo) * 1e3
let v_drain = v(xdut.d)
let v_gate = v(xdut.g)
print i_m4_ma v_drain v_gate

* gain from Z and the capacitance into the stage
ac lin 76 3.1g 10.6g
let gain = db(v(rfout) / v(z))
let cin = imag(i(vprobe) / v(z)) / (2 * pi * frequency)
meas ac gain_3g1_db find gain at=3.1g
meas ac gain_5g2_db find gain at=5.2g
meas ac gain_10g6_db find gain at=10.6g
let gain_spread_db = real(vecmax(gain)) - real(vecmin(gain))
let cin_max_ff = real(vecmax(cin)) * 1e15
print gain_spread_db cin_max_ff

* run the two-tone over one 100 ns beat after 10 ns of settling
* Every tone and third-order product has a whole number of cycles in the
* window. The 5 ps step gives 38 points a cycle at 5.2 GHz and 13 at the
* third harmonic, and agrees with 1 ps within 0.02 dB (Start-up, wake-up,
* loop and output benches, Output stage).
tran 5p 110n 10n
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(rfout)
.endc

.end
