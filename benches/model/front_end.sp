kotare-lna front end at every trim code

* include the corner, the cells and the top level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/lna_top.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The trapezoidal rule at a 10 ps step keeps the tones' amplitude, where gear
* damps it, and agrees with gear at reltol 1e-4 and 1 ps within 0.2 dB at
* RFOUT and 1 dB at Z, where the products are 70 dB down.
.option klu method=trap reltol=1e-3

* apply the supply and enable the amplifier through a kit buffer
VDD VDD 0 {vdd}
VENDRIVE en_drive 0 {vdd}
xen EN en_drive VDD 0 sg13g2_buf_1

* trim pins, set by the code loop
VTRIM0 TRIM0 0 dc 0
VTRIM1 TRIM1 0 dc 0
VTRIM2 TRIM2 0 dc 0
VTRIM3 TRIM3 0 dc 0

* drive two tones of -31 dBm available from 50 ohm, 200 MHz apart
* The tones and the products at 5.0 and 5.6 GHz have whole cycles in the 5 ns
* window. The AC runs take their drive from the first tone's source.
VTONE1 src1 0 dc 0 ac 1 sin(0 17.8m 5.2g)
VTONE2 src src1 dc 0 sin(0 17.8m 5.4g)
RSOURCE src pad_in 50
CPADIN pad_in 0 100f
VPIN pad_in RFIN dc 0

* load the output
CPADOUT RFOUT 0 100f
RLOAD RFOUT 0 50

* inject at Z, off except in its own AC run
IPROBEZ 0 xdut.z dc 0 ac 0

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
save v(rfin) v(rfout) v(xdut.z) i(vpin) i(v.xdut.vdac) v(vdd)
set wr_singlescale
set wr_vecnames

* keep the loop's vectors in the constant plot
let code = 0
let supply = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let i3_ua = 0
let z_v = 0

* read the supply
op
let supply = v(vdd)

* step the code
while code < 16
  let level0 = supply * (code - 2 * floor(code / 2))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = supply * floor(code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3

  * read the DAC current and Z at the operating point
  op
  let i3_ua = i(v.xdut.vdac) * 1e6
  let z_v = v(xdut.z)
  echo "code $&code i3_ua $&i3_ua z_v $&z_v"

  * take the drive, the input current, Z and the output
  ac lin 4 5.0g 5.6g
  wrdata front_ac_{$&code}.dat v(rfin) i(vpin) v(xdut.z) v(rfout)

  * take Z's own impedance with both ports terminated
  alter vtone1 acmag=0
  alter iprobez acmag=1
  ac lin 4 5.0g 5.6g
  wrdata front_inject_{$&code}.dat v(xdut.z)
  alter iprobez acmag=0
  alter vtone1 acmag=1

  * run the two tones for 2 ns of settling and one 5 ns beat
  tran 10p 7n 1.9n
  wrdata front_tran_{$&code}.dat v(rfin) v(xdut.z) v(rfout)
  let code = code + 1
end
.endc

.end
