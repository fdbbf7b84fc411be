kotare-lna headroom test case: a bench deck as it is run, around the core test case

* top level with the redesigned core's ports
.subckt lna_top RFIN RFOUT EN VDD VSS
xcore X F Z NBIAS VDD VSS PWR_N PWR SETTLE lna_core
xwire_z Z VSS cparasitic c=20f
.ends lna_top

xdut RFIN RFOUT EN VDD 0 lna_top

* replicas
.subckt headroom_nmos d g s b w=1u l=0.13u
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_nmos w={w} l={l} ng=1 rfmode=1
.ends headroom_nmos
.subckt headroom_pmos d g s b w=1u l=0.13u
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_pmos w={w} l={l} ng=1 rfmode=1
.ends headroom_pmos

XREP_MN1 xdut.xcore.y xdut.xcore.gn1 xdut.xcore.vsss 0 headroom_nmos w=3u l=0.13u
XREP_MN2 xdut.xcore.w xdut.xcore.gn2 xdut.xcore.vsss 0 headroom_nmos w=3u l=0.13u
XREP_MP2 xdut.xcore.w xdut.xcore.gp2 xdut.xcore.vdds xdut.xcore.vdds headroom_pmos w=4u l=0.13u
XREP_MN3 VDD xdut.xcore.g3 xdut.z 0 headroom_nmos w=3u l=0.13u
.end
