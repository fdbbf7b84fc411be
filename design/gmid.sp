kotare-lna gm/ID sweep of sg13_lv MOS

.param corner_index=0
.csparam vdd_sweep={vdd}
.option method=gear reltol=1e-4

* bias the drains at half the supply, PMOS referred to its grounded source
VGN gn 0 0
VDN dn 0 {vdd/2}
VGP gp 0 0
VDP dp 0 {-vdd/2}

* place one unit device per length, 10 um in 5 fingers
xnmos0 dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
xpmos0 dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=5
xnmos1 dn gn 0 0 sg13_lv_nmos w=10u l=0.2u ng=5
xpmos1 dp gp 0 0 sg13_lv_pmos w=10u l=0.2u ng=5
xnmos2 dn gn 0 0 sg13_lv_nmos w=10u l=0.3u ng=5
xpmos2 dp gp 0 0 sg13_lv_pmos w=10u l=0.3u ng=5
xnmos3 dn gn 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
xpmos3 dp gp 0 0 sg13_lv_pmos w=10u l=0.5u ng=5

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let step = 0.01
let vgs_end = vdd_sweep
let vgs_end_p = -vdd_sweep
let step_p = -0.01

* sweep every NMOS length
save v(gn) @n.xnmos0.nsg13_lv_nmos[ids] @n.xnmos0.nsg13_lv_nmos[gm] @n.xnmos0.nsg13_lv_nmos[gds] @n.xnmos0.nsg13_lv_nmos[cgg] @n.xnmos0.nsg13_lv_nmos[cgsol] @n.xnmos0.nsg13_lv_nmos[cgdol] @n.xnmos0.nsg13_lv_nmos[vdss] @n.xnmos1.nsg13_lv_nmos[ids] @n.xnmos1.nsg13_lv_nmos[gm] @n.xnmos1.nsg13_lv_nmos[gds] @n.xnmos1.nsg13_lv_nmos[cgg] @n.xnmos1.nsg13_lv_nmos[cgsol] @n.xnmos1.nsg13_lv_nmos[cgdol] @n.xnmos1.nsg13_lv_nmos[vdss] @n.xnmos2.nsg13_lv_nmos[ids] @n.xnmos2.nsg13_lv_nmos[gm] @n.xnmos2.nsg13_lv_nmos[gds] @n.xnmos2.nsg13_lv_nmos[cgg] @n.xnmos2.nsg13_lv_nmos[cgsol] @n.xnmos2.nsg13_lv_nmos[cgdol] @n.xnmos2.nsg13_lv_nmos[vdss] @n.xnmos3.nsg13_lv_nmos[ids] @n.xnmos3.nsg13_lv_nmos[gm] @n.xnmos3.nsg13_lv_nmos[gds] @n.xnmos3.nsg13_lv_nmos[cgg] @n.xnmos3.nsg13_lv_nmos[cgsol] @n.xnmos3.nsg13_lv_nmos[cgdol] @n.xnmos3.nsg13_lv_nmos[vdss]
dc vgn 0 $&vgs_end $&step
let gmid_nmos_points = length(v(gn))
print gmid_nmos_points
wrdata nmos.txt @n.xnmos0.nsg13_lv_nmos[ids] @n.xnmos0.nsg13_lv_nmos[gm] @n.xnmos0.nsg13_lv_nmos[gds] @n.xnmos0.nsg13_lv_nmos[cgg] @n.xnmos0.nsg13_lv_nmos[cgsol] @n.xnmos0.nsg13_lv_nmos[cgdol] @n.xnmos0.nsg13_lv_nmos[vdss] @n.xnmos1.nsg13_lv_nmos[ids] @n.xnmos1.nsg13_lv_nmos[gm] @n.xnmos1.nsg13_lv_nmos[gds] @n.xnmos1.nsg13_lv_nmos[cgg] @n.xnmos1.nsg13_lv_nmos[cgsol] @n.xnmos1.nsg13_lv_nmos[cgdol] @n.xnmos1.nsg13_lv_nmos[vdss] @n.xnmos2.nsg13_lv_nmos[ids] @n.xnmos2.nsg13_lv_nmos[gm] @n.xnmos2.nsg13_lv_nmos[gds] @n.xnmos2.nsg13_lv_nmos[cgg] @n.xnmos2.nsg13_lv_nmos[cgsol] @n.xnmos2.nsg13_lv_nmos[cgdol] @n.xnmos2.nsg13_lv_nmos[vdss] @n.xnmos3.nsg13_lv_nmos[ids] @n.xnmos3.nsg13_lv_nmos[gm] @n.xnmos3.nsg13_lv_nmos[gds] @n.xnmos3.nsg13_lv_nmos[cgg] @n.xnmos3.nsg13_lv_nmos[cgsol] @n.xnmos3.nsg13_lv_nmos[cgdol] @n.xnmos3.nsg13_lv_nmos[vdss]
destroy all

* sweep every PMOS length
save v(gp) @n.xpmos0.nsg13_lv_pmos[ids] @n.xpmos0.nsg13_lv_pmos[gm] @n.xpmos0.nsg13_lv_pmos[gds] @n.xpmos0.nsg13_lv_pmos[cgg] @n.xpmos0.nsg13_lv_pmos[cgsol] @n.xpmos0.nsg13_lv_pmos[cgdol] @n.xpmos0.nsg13_lv_pmos[vdss] @n.xpmos1.nsg13_lv_pmos[ids] @n.xpmos1.nsg13_lv_pmos[gm] @n.xpmos1.nsg13_lv_pmos[gds] @n.xpmos1.nsg13_lv_pmos[cgg] @n.xpmos1.nsg13_lv_pmos[cgsol] @n.xpmos1.nsg13_lv_pmos[cgdol] @n.xpmos1.nsg13_lv_pmos[vdss] @n.xpmos2.nsg13_lv_pmos[ids] @n.xpmos2.nsg13_lv_pmos[gm] @n.xpmos2.nsg13_lv_pmos[gds] @n.xpmos2.nsg13_lv_pmos[cgg] @n.xpmos2.nsg13_lv_pmos[cgsol] @n.xpmos2.nsg13_lv_pmos[cgdol] @n.xpmos2.nsg13_lv_pmos[vdss] @n.xpmos3.nsg13_lv_pmos[ids] @n.xpmos3.nsg13_lv_pmos[gm] @n.xpmos3.nsg13_lv_pmos[gds] @n.xpmos3.nsg13_lv_pmos[cgg] @n.xpmos3.nsg13_lv_pmos[cgsol] @n.xpmos3.nsg13_lv_pmos[cgdol] @n.xpmos3.nsg13_lv_pmos[vdss]
dc vgp 0 $&vgs_end_p $&step_p
let gmid_pmos_points = length(v(gp))
print gmid_pmos_points
wrdata pmos.txt @n.xpmos0.nsg13_lv_pmos[ids] @n.xpmos0.nsg13_lv_pmos[gm] @n.xpmos0.nsg13_lv_pmos[gds] @n.xpmos0.nsg13_lv_pmos[cgg] @n.xpmos0.nsg13_lv_pmos[cgsol] @n.xpmos0.nsg13_lv_pmos[cgdol] @n.xpmos0.nsg13_lv_pmos[vdss] @n.xpmos1.nsg13_lv_pmos[ids] @n.xpmos1.nsg13_lv_pmos[gm] @n.xpmos1.nsg13_lv_pmos[gds] @n.xpmos1.nsg13_lv_pmos[cgg] @n.xpmos1.nsg13_lv_pmos[cgsol] @n.xpmos1.nsg13_lv_pmos[cgdol] @n.xpmos1.nsg13_lv_pmos[vdss] @n.xpmos2.nsg13_lv_pmos[ids] @n.xpmos2.nsg13_lv_pmos[gm] @n.xpmos2.nsg13_lv_pmos[gds] @n.xpmos2.nsg13_lv_pmos[cgg] @n.xpmos2.nsg13_lv_pmos[cgsol] @n.xpmos2.nsg13_lv_pmos[cgdol] @n.xpmos2.nsg13_lv_pmos[vdss] @n.xpmos3.nsg13_lv_pmos[ids] @n.xpmos3.nsg13_lv_pmos[gm] @n.xpmos3.nsg13_lv_pmos[gds] @n.xpmos3.nsg13_lv_pmos[cgg] @n.xpmos3.nsg13_lv_pmos[cgsol] @n.xpmos3.nsg13_lv_pmos[cgdol] @n.xpmos3.nsg13_lv_pmos[vdss]
destroy all
.endc

.end
