RC-loaded resistive two-port in place of the amplifier

* ports as in the sparam bench
VPORT1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* two-port with a shunt RC at X and at Z
R1 RFIN XP 10
VPX XP X dc 0
RX X 0 200
CX X 0 300f
RXZ X Z 30
RZ Z 0 100
CZ Z 0 500f
RZO Z RFOUT 20

* probe Z with a current of its own
IPROBEZ 0 Z dc 0 ac 0

.control
set filetype=ascii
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
