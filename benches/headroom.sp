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

.control
op

* current sources
* The list holds one finger or unit of each group that shares gate, drain
* and source, since they share their bias: Mn1 and its mirror, Mn2, Mp2, Mn3, the DAC's reference, its fixed part and one unit of
* each slice, M4 and its cascode, and the bias block's mirror outputs (the
* reference's output pair, the NBIAS and VB4 legs).
* PSP gives vds and vdss (its drain saturation voltage) with the sign of an
* NMOS for both types.
foreach device xdut.xcore.xmn1_01.nsg13_lv_nmos xdut.xcore.xmb1_s.nsg13_lv_nmos xdut.xcore.xmb1_pm.nsg13_lv_pmos xdut.xcore.xmn2_01.nsg13_lv_nmos xdut.xcore.xmp2_01.nsg13_lv_pmos xdut.xcore.xmn3_01.nsg13_lv_nmos xdut.xdac.xmref_s.nsg13_lv_nmos xdut.xdac.xmref_pm.nsg13_lv_pmos xdut.xdac.xuf_01.xm.nsg13_lv_nmos xdut.xdac.xu0_01.xm.nsg13_lv_nmos xdut.xdac.xu1_01.xm.nsg13_lv_nmos xdut.xdac.xu2_01.xm.nsg13_lv_nmos xdut.xdac.xu3_01.xm.nsg13_lv_nmos xdut.xoutput.xm4_01.nsg13_lv_nmos xdut.xoutput.xmc_001.nsg13_lv_nmos xdut.xbias.xmn2.nsg13_lv_nmos xdut.xbias.xmp2.nsg13_lv_pmos xdut.xbias.xmpn.nsg13_lv_pmos xdut.xbias.xmpv.nsg13_lv_pmos
  let vds = @n.{$device}[vds]
  let vdsat = @n.{$device}[vdss]
  echo "current source $device vds $&vds vdsat $&vdsat"
end

* header
* The header is a switch and runs in triode by design, so its drop is printed
* and it is left out of the least margin.
let header_drop = 1000 * @n.xdut.xcore.xmsw.nsg13_lv_pmos[vds]
echo "header_drop_mv = $&header_drop"
.endc

.end
