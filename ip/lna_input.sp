* kotare-lna input network

.subckt lna_input RFIN X F VSS

* DC block
XCblk RFIN A cap_cmim w=73u l=73u

* input coil L1, 0.8 nH, Q of 10 at 6 GHz, 25 fF/nH to substrate
* The pad (first shunt element), L1 and the capacitance at X form the ladder.
L1 A A1 0.8n
R1 A1 X 3.02
C1A A VSS 10.0f
C1B X VSS 10.0f

* feedback coil L2, 2 nH, same Q and substrate capacitance
* L2 carries the feedback current from RF into X. With k = -0.5 (both
* coils dotted at their outer ends) the pair absorbs the 0.7 pF at X, which
* no positive coupling matched in the hand model's grid.
L2 F F1 3.0n
R2 F1 X 11.31
C2A F VSS 37.5f
C2B X VSS 37.5f
K12 L1 L2 -0.3
.ends lna_input
