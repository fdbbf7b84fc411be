* kotare-lna core test case: an ideal resistor, which cannot be drawn
.subckt lna_core X F Z NBIAS VDD VSS PWR_N
XMn1_01 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
RF F Y 205
.ends lna_core
