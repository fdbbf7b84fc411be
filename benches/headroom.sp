kotare-lna current-source headroom

.param corner_index=0

* include the IP, trim codes and kit cells
.include $ROOT/ip/lna_top.sp
.include $ROOT/trim/codes.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* apply the supply and enable the amplifier through a kit buffer
VDD VDD 0 {vdd}
VENDRIVE en_drive 0 {vdd}
xen EN en_drive VDD 0 sg13g2_buf_1

* set the trim code of this corner
VTRIM0 TRIM0 0 {vdd*trim_bit0}
VTRIM1 TRIM1 0 {vdd*trim_bit1}
VTRIM2 TRIM2 0 {vdd*trim_bit2}
VTRIM3 TRIM3 0 {vdd*trim_bit3}

* terminate both RF pins
RSOURCE RFIN 0 50
RLOAD RFOUT 0 50
CPADIN RFIN 0 100f
CPADOUT RFOUT 0 100f

xdut RFIN RFOUT EN TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_top

* replicas of the core's current sources
* The extraction renumbers the core's devices, so each current source is read
* from one finger of the same kit device whose terminals copy the core's
* labelled nets through unity buffers, which load the core with nothing.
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
.subckt headroom_nmos_plain d g s b w=1u l=0.13u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_nmos w={w} l={l} ng={ng}
.ends headroom_nmos_plain
.subckt headroom_pmos_plain d g s b w=1u l=0.13u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends headroom_pmos_plain

* core current sources, one line each: drain, gate, source, body and finger size
XREP_MN1 xdut.xcore.y xdut.xcore.gn1 0 0 headroom_nmos w=3u l=0.13u
XREP_MB1_S xdut.xcore.pb1 xdut.nbias 0 0 headroom_nmos_plain w=0.7u l=0.13u
XREP_MB1_PM xdut.xcore.nb1 xdut.xcore.pb1 VDD VDD headroom_pmos_plain w=2u l=0.5u
XREP_MN2 xdut.xcore.w xdut.xcore.gn2 0 0 headroom_nmos w=3u l=0.13u
XREP_MP2 xdut.xcore.w xdut.xcore.gp2 xdut.xcore.vdds xdut.xcore.vdds headroom_pmos w=4u l=0.13u
XREP_MN3 VDD xdut.xcore.g3 xdut.z 0 headroom_nmos w=3u l=0.13u

.control
op

* current sources
* The core's are read from their replicas, the other blocks' directly: one
* finger or unit of each group that shares gate, drain and source, the DAC's
* fixed part and one unit of each slice, M4, and the bias block's mirror
* outputs (the reference's output pair, the NBIAS and VB4 legs). PSP gives vds
* and vdss (its drain saturation voltage) with the sign of an NMOS for both types.
foreach device xrep_mn1.xm.nsg13_lv_nmos xrep_mb1_s.xm.nsg13_lv_nmos xrep_mb1_pm.xm.nsg13_lv_pmos xrep_mn2.xm.nsg13_lv_nmos xrep_mp2.xm.nsg13_lv_pmos xrep_mn3.xm.nsg13_lv_nmos xdut.xdac.xmref_s.nsg13_lv_nmos xdut.xdac.xmref_pm.nsg13_lv_pmos xdut.xdac.xuf_01.xm.nsg13_lv_nmos xdut.xdac.xu0_01.xm.nsg13_lv_nmos xdut.xdac.xu1_01.xm.nsg13_lv_nmos xdut.xdac.xu2_01.xm.nsg13_lv_nmos xdut.xdac.xu3_01.xm.nsg13_lv_nmos xdut.xoutput.xm4_01.nsg13_lv_nmos xdut.xoutput.xmc_001.nsg13_lv_nmos xdut.xbias.xmn2.nsg13_lv_nmos xdut.xbias.xmp2.nsg13_lv_pmos xdut.xbias.xmpn.nsg13_lv_pmos xdut.xbias.xmpv.nsg13_lv_pmos
  let vds = @n.{$device}[vds]
  let vdsat = @n.{$device}[vdss]
  echo "current source $device vds $&vds vdsat $&vdsat"
end

* header
* The header is a switch and runs in triode by design, so its drop is printed
* and it is left out of the least margin.
let header_drop = 1000 * (v(vdd) - v(xdut.xcore.vdds))
echo "header_drop_mv = $&header_drop"
.endc

.end
