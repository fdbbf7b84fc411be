kotare-lna trim DAC sign-off bench
.param corner_index=0

.include $ROOT/ip/lna_dac.sp
.include $ROOT/ip/lna_bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supply and enable
VDD VDD 0 {vdd}
VEN en_drive 0 {vdd}
xen EN en_drive VDD 0 sg13g2_buf_1

* bias and its loads
xbias EN NBIAS VB4 PWR_N VDD 0 lna_bias
xload_pwr_n PWR_N 0 cparasitic c=1.5p
xload_vb4 VB4 0 cparasitic c=150f
xwire_nbias NBIAS 0 cparasitic c=30f

* DAC under test
* VGATE is a zero-volt probe in the NBIAS pin. Stepping it gives the sink's
* own transconductance, which sets its noise at Z.
VGATE NBIAS_DAC NBIAS dc 0
xdac Z NBIAS_DAC TRIM0 TRIM1 TRIM2 TRIM3 VDD 0 lna_dac
VZ Z 0 dc 0.45 ac 1

* trim pins
* The DC values are set by the code loop. TRIM3's pulse is used only by the
* settling transient at the end.
VTRIM0 TRIM0 0 dc 0
VTRIM1 TRIM1 0 dc 0
VTRIM2 TRIM2 0 dc 0
VTRIM3 TRIM3 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1 2)

.control
* keep results in the constant plot so that every analysis can reach them
let current = vector(16)
let supply = 0
let bias = 0
let code = 0
let step = vector(4)
let hold = vector(2)

* read the supply and the bias level
op
let supply = v(vdd)
let bias = v(nbias)
if bias < 0.3
  echo "dac: NBIAS is $&bias V, the bias did not start"
  quit 1
end

* step the code
let code = 0
while code < 16
  let level0 = supply * (code - 2 * floor(code / 2))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = supply * floor(code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  op
  let current[code] = -i(vz)
  let code = code + 1
end
if vecmin(current) <= 0
  echo "dac: a code sinks no current"
  quit 1
end

* check the weights against the ideal 0.75 + code/30
let normal = (current[0] + current[15]) / 2
let codes = vector(16)
let deviation = 100 * abs(current / normal - (0.75 + codes / 30))
let i3_code8_ma = 1e3 * current[8]
let i3_code0_ma = 1e3 * current[0]
let i3_code15_ma = 1e3 * current[15]
let dac_error_pct = vecmax(deviation)
print i3_code0_ma i3_code8_ma i3_code15_ma dac_error_pct

* take gm, output conductance and hold at code 8
* The Z step gives the output conductance (dac_gout_ms), not the noise gm.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&supply
alter vgate dc = 5m
op
let step[0] = -i(vz)
alter vgate dc = -5m
op
let step[1] = -i(vz)
alter vgate dc = 0
alter vz dc = 0.46
op
let step[2] = -i(vz)
alter vz dc = 0.44
op
let step[3] = -i(vz)
let dac_gm_ms = 1e3 * (step[0] - step[1]) / 10m
let dac_gout_ms = 1e3 * (step[2] - step[3]) / 20m
print dac_gm_ms dac_gout_ms

* hold over the Z range
alter vz dc = 0.25
op
let hold[0] = -i(vz)
alter vz dc = 0.7
op
let hold[1] = -i(vz)
alter vz dc = 0.45
let dac_hold_pct = 100 * vecmax(abs(hold / current[8] - 1))
print dac_hold_pct

* take the capacitance at Z from its admittance at 10 GHz
ac lin 1 10G 10G
let dac_cout_ff = 1e15 * imag(-i(vz)) / (2 * pi * 10G)
print dac_cout_ff

* take the current in power-down at code 15
alter vtrim0 dc = $&supply
alter vtrim1 dc = $&supply
alter vtrim2 dc = $&supply
alter ven dc = 0
op
let dac_pd_na = -1e9 * i(vz)
print dac_pd_na

* time the 16-unit slice from code 0 to code 8
alter ven dc = $&supply
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
tran 10p 15n
let sink = -i(vz)
let target = current[0] + 0.99 * (current[8] - current[0])
meas tran t_settle when sink = $&target cross = last
let dac_settle_ns = 1e9 * (t_settle - 1.05n)
let sink_final = sink[length(sink) - 1]
if abs(sink_final / current[8] - 1) > 0.01
  echo "dac: the transient ends away from the code 8 operating point"
  quit 1
end
print dac_settle_ns
.endc

.end
