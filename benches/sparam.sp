kotare-lna S-parameters and stage gains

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

* 50 ohm ports with the pad and ESD estimate on each RF pin
VPORT1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

* probe Z with a current of its own, off except in the injection run
IPROBEZ 0 xdut.z dc 0 ac 0

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

.control
* read the operating point
* Inner nodes are named here and in the probed nodes below. The core's devices
* are renumbered once it is extracted, so only its labelled nets are read.
op
let z_dc = v(xdut.z)
let w_dc = v(xdut.xcore.w)
let x_dc = v(xdut.x)
let nbias_dc = v(xdut.nbias)
let supply_ma = -i(vdd)*1000
echo "z_dc_v = $&z_dc"
echo "w_dc_v = $&w_dc"
echo "x_dc_v = $&x_dc"
echo "nbias_v = $&nbias_dc"
echo "idd_ma = $&supply_ma"

* read back the trim code from its pins
let code = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3)) / v(vdd)
echo "trim_code = $&code"

* S-parameters in the band and from 0.1 to 30 GHz
set filetype=ascii
sp lin 76 3.1g 10.6g
write sparam_band.raw s_1_1 s_1_2 s_2_1 s_2_2
sp dec 40 100meg 32g
write sparam_wide.raw s_1_1 s_1_2 s_2_1 s_2_2

* probed nodes
* The current in L1 into X over v(X) is the admittance that the input
* network sees at X. Edit these names when the blocks change.
ac lin 106 0.1g 10.6g
let x_current = i(l.xdut.xinput.l1)
let x_voltage = v(xdut.x)
let z_voltage = v(xdut.z)
let out_voltage = v(rfout)
write sparam_drive.raw x_current x_voltage z_voltage out_voltage

* inject 1 A at Z with both ports terminated
alter vport1 acmag=0
alter iprobez acmag=1
ac lin 106 0.1g 10.6g
let z_voltage = v(xdut.z)
write sparam_inject.raw z_voltage
.endc

.end
