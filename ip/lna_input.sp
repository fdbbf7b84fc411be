* kotare-lna input network

.subckt lna_input RFIN X F VSS

* DC block
XCblk RFIN A cap_cmim w=58u l=58u

* input coil L1, 0.64 nH, Q of 10 at 6 GHz, 25 fF/nH to substrate
* The pad (first shunt element), L1 and the capacitance at X form the ladder.
L1 A A1 0.64n
R1 A1 X 2.41
C1A A VSS 8f
C1B X VSS 8f

* feedback coil L2, 2 nH, same Q and substrate capacitance
* L2 carries the feedback current from RF into X. It is coupled to L1 with
* k = +0.66: with both coils dotted at their outer ends, current flowing
* into X through either coil aids the other. The sign was chosen for peaking:
* at tt, k = -0.66 drops S21 from 10.0 to 4.8 dB least in band, although it
* gives a better S11 (-12.2 dB against -8.4 dB).
L2 F F1 2n
R2 F1 X 7.54
C2A F VSS 25f
C2B X VSS 25f
K12 L1 L2 0.66
.ends lna_input
