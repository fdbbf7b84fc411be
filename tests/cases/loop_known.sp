three-pole loop of known margin

* amplifier with three buffered poles (10 MHz, 1 GHz, 5 GHz) and a DC gain of -100
* The loop is broken between the amplifier's output resistance (100 ohm) and
* the load of the next stage (1 kohm), so the probe sees loading on both
* sides. The return ratio is 100 (1000/1100) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)).
EGAIN stage0 0 A 0 -100
RPOLE1 stage0 pole1 1k
CPOLE1 pole1 0 15.91549431p
EBUFFER1 buffer1 0 pole1 0 1
RPOLE2 buffer1 pole2 1k
CPOLE2 pole2 0 159.1549431f
EBUFFER2 buffer2 0 pole2 0 1
RPOLE3 buffer2 pole3 1k
CPOLE3 pole3 0 31.83098862f
EBUFFER3 drive 0 pole3 0 1
ROUT drive B 100
RIN A 0 1k

* loop probe as in lna_top
VLOOP B A DC 0 AC 0
ILOOP 0 A DC 0 AC 0

.control
* loop probe
set probe_source = vloop
set probe_current = iloop
set upstream = b
set downstream = a
save v($upstream) v($downstream) i($probe_source)

* inject a voltage
alter $probe_source acmag = 1
alter $probe_current acmag = 0
ac dec 40 10meg 100g
let vu_re = real(v($upstream))
let vu_im = imag(v($upstream))
let vd_re = real(v($downstream))
let vd_im = imag(v($downstream))

* inject a current
alter $probe_source acmag = 0
alter $probe_current acmag = 1
ac dec 40 10meg 100g
let ip_re = real(i($probe_source))
let ip_im = imag(i($probe_source))

* write both injections for loop_margins.py
let vu_re = ac1.vu_re
let vu_im = ac1.vu_im
let vd_re = ac1.vd_re
let vd_im = ac1.vd_im
set wr_singlescale
set wr_vecnames
wrdata loop.dat vu_re vu_im vd_re vd_im ip_re ip_im
.endc

.end
