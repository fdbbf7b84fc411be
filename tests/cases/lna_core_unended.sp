* kotare-lna core test case: subcircuit without its end
.subckt lna_core X F Z NBIAS VDD VSS PWR_N
XMn1_01 Y X VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1
XRF F Y VSS rppd w=4u l=2.9u b=0
