kotare-lna output stage from Z, for the model

* include the corner, the cells and the top level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option klu method=trap reltol=1e-3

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

* drive Z with two tones of 20 mV, 200 MHz apart
* This is about the level at Z in the front-end run. Z's source impedance
* does not enter the fit, which takes the output over v(z).
VTONE1 src1 0 dc 0 ac 1 sin(0 20m 5.2g)
VTONE2 src src1 dc 0 sin(0 20m 5.4g)
RSOURCE src z 40
xwire_z z 0 cparasitic c=20f
xdut z vb4 vcasn rfout settle vddo 0 lna_output

* load the output as the front-end run does
CPADOUT rfout 0 100f
RLOAD rfout 0 50

* inject at the output, off except in its own AC run
IPROBEOUT 0 rfout dc 0 ac 0

.control
save v(z) v(rfout)
set wr_singlescale
set wr_vecnames

* take the gain from Z
ac lin 4 5.0g 5.6g
wrdata output_ac.dat v(z) v(rfout)

* take the output impedance with Z held by its source
alter vtone1 acmag=0
alter iprobeout acmag=1
ac lin 4 5.0g 5.6g
wrdata output_inject.dat v(rfout)
alter iprobeout acmag=0
alter vtone1 acmag=1

* run the two tones for 2 ns of settling and one 5 ns beat
tran 10p 7n 1.9n
wrdata output_tran.dat v(z) v(rfout)
.endc

.end
