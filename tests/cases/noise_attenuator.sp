matched 3 dB attenuator in place of the amplifier

* run every resistor at 290 K, so that F equals the loss
.temp 16.85

* source and load as in the noise bench
VSOURCE rf_source 0 dc 0 ac 1
RSOURCE rf_source RFIN 50 noisy=0
RLOAD RFOUT 0 50 noisy=0

* T attenuator of half the power, 50 ohm in and out
* Its resistors sit where the bench's own groups find them: the series input
* as the input coil's loss, the shunt as M4's gate bias resistor and the
* series output as M4's rsil.
.subckt attenuator_resistor A B value=1
R1 A B {value}
.ends attenuator_resistor

.subckt attenuator_input RFIN MID
R1 RFIN MID 8.578644
.ends attenuator_input

.subckt attenuator_output MID RFOUT
XRB MID 0 attenuator_resistor value=141.421356
XRS MID RFOUT attenuator_resistor value=8.578644
.ends attenuator_output

.subckt attenuator RFIN RFOUT
XINPUT RFIN MID attenuator_input
XOUTPUT MID RFOUT attenuator_output
.ends attenuator

XDUT RFIN RFOUT attenuator

.control
noise v(RFOUT) VSOURCE lin 16 3.1g 10.6g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc

.end
