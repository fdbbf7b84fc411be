* kotare-lna top level
.subckt lna_top RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* blocks
xinput RFIN X F VSS lna_input
xcore X F Z NBIAS VDD VSS PWR_N SETTLE lna_core
xdac Z NBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_dac
xbias EN NBIAS VB4 VCASN PWR_N SETTLE VDD VSS lna_bias
xoutput Z VB4 VCASN RFOUT SETTLE VDD VSS lna_output

* estimated wire loads between blocks
xwire_x X VSS cparasitic c=15f
xwire_f F VSS cparasitic c=10f
xwire_z Z VSS cparasitic c=20f
xwire_nbias NBIAS VSS cparasitic c=30f
xwire_vb4 VB4 VSS cparasitic c=20f
xwire_vcasn VCASN VSS cparasitic c=20f
xwire_pwr_n PWR_N VSS cparasitic c=40f
xwire_settle SETTLE VSS cparasitic c=30f
.ends lna_top
