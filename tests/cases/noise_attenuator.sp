matched 3 dB attenuator in place of the amplifier

* run every resistor at 290 K, so that F equals the loss
.temp 16.85

* source and load as in the noise bench
VSOURCE rf_source 0 dc 0 ac 1
RSOURCE rf_source RFIN 50 noisy=0
RLOAD RFOUT 0 50 noisy=0

* T attenuator of half the power, 50 ohm in and out
RSERIESIN RFIN MID 8.578644
RSHUNT MID 0 141.421356
RSERIESOUT MID RFOUT 8.578644

.control
noise v(RFOUT) VSOURCE lin 16 3.1g 10.6g 1
setplot noise1
set filetype=ascii
write noise_spectra.raw
.endc

.end
