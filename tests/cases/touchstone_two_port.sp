Active two-port with unequal ports in place of the amplifier

* ports with the pad estimate on each RF pin, as in the sparam bench
VPORT1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

* input resistor into a shunt RC at X
R1 RFIN XP 10
VPX XP X dc 0
RX X 0 50
CX X 0 200f

* inverting transconductance from X into Z, and a weak return from the output
GXZ Z 0 X 0 40m
RZ Z 0 200
CZ Z 0 500f
RZO Z RFOUT 10
RBACK RFOUT X 3k

* probe Z with a current of its own
IPROBEZ 0 Z dc 0 ac 0

.control
set filetype=ascii

* print a trim code as the sparam bench does
let code = 5
echo "trim_code = $&code"

sp lin 76 3.1g 10.6g
write sparam_band.raw s_1_1 s_1_2 s_2_1 s_2_2
sp dec 40 100meg 32g
write sparam_wide.raw s_1_1 s_1_2 s_2_1 s_2_2

ac lin 106 0.1g 10.6g
let x_current = i(vpx)
let x_voltage = v(x)
let z_voltage = v(z)
let out_voltage = v(rfout)
write sparam_drive.raw x_current x_voltage z_voltage out_voltage

alter vport1 acmag=0
alter iprobez acmag=1
ac lin 106 0.1g 10.6g
let z_voltage = v(z)
write sparam_inject.raw z_voltage
.endc

.end
