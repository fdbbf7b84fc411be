* kotare-lna core test case: an RF device written with two fingers
.subckt lna_core X F Z NBIAS VDD VSS PWR_N
XMn1_01 Y X VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 rfmode=1
XRF F Y VSS rppd w=4u l=2.9u b=0
.ends lna_core
