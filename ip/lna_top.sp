* kotare-lna top level
.subckt lna_top RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* blocks
xinput RFIN X F VSS lna_input
xcore X F_CORE Z NBIAS VDD VSS PWR_N SETTLE lna_core
xdac Z_DAC NBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_dac
xbias EN NBIAS VB4 VCASN PWR_N SETTLE VDD VSS lna_bias
xoutput Z VB4 VCASN RFOUT SETTLE VDD VSS lna_output

* loop probe in the feedback net
* Both sources are zero, so F_CORE and F are one node in every bench but the
* loop bench, which gives them AC values to break the loop at F (Tian's method).
VLOOP F_CORE F DC 0 AC 0
ILOOP VSS F DC 0 AC 0

* DAC current probe
* The model bench reads the DAC's current at Z's running level through this
* zero-volt source, which every other bench leaves alone.
VDAC Z Z_DAC DC 0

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
