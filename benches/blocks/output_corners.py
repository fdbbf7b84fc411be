#!/usr/bin/env python3
"""Output stage block bench at every corner"""
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "design"))
import corners  # noqa: E402

RUN_FOLDER = pathlib.Path("/tmp/kotare_output_corners")
ALL_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_bcs", "ff_low_hot", "sf", "fs"]

# Two tones 10 MHz apart, both whole cycles in a 100 ns window.
TONE_LOW = 5.20e9
TONE_HIGH = 5.21e9
WINDOW_START = 20e-9
WINDOW = 100e-9
TONE_VOLTS = 0.1
LOAD_OHMS = 50.0

DECK = """output stage block bench
{header}
.include {root}/ip/lna_bias.sp
.include {root}/ip/lna_output.sp
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, bias held enabled
vdd vdd 0 {{vdd}}
vddo vddo 0 {{vdd}}
xen en vdd vdd 0 sg13g2_buf_1
xbias en nbias vb4 pwr_n vdd 0 lna_bias
xwire_nbias nbias 0 cparasitic c=30f
xwire_vb4 vb4 0 cparasitic c=20f
xwire_pwr_n pwr_n 0 cparasitic c=1.5p

* Z driven from the follower's 40 ohm, two tones for the transient
vtone1 src1 0 dc 0 ac 1 sin(0 {tone} {f1})
vtone2 src src1 dc 0 sin(0 {tone} {f2})
rsource src z 40
xwire_z z 0 cparasitic c=20f
vprobe z zin 0
xdut zin vb4 rfout vddo 0 lna_output
xpad rfout 0 cparasitic c=100f
rload rfout 0 50

.control
save v(z) v(rfout) i(vddo) i(vprobe) v(xdut.d) v(xdut.g) v(vb4)
op
print -i(vddo)
print v(xdut.d)
print v(xdut.g)
print v(vb4)
ac lin 76 3.1e9 10.6e9
let gain = db(v(rfout)/v(z))
let cin = imag(i(vprobe)/v(z))/(2*pi*frequency)
meas ac gain_3g1_db find gain at=3.1e9
meas ac gain_5g2_db find gain at=5.2e9
meas ac gain_10g6_db find gain at=10.6e9
let gain_max_db = real(vecmax(gain))
let gain_min_db = real(vecmin(gain))
let cin_max_ff = real(vecmax(cin))*1e15
print gain_max_db gain_min_db cin_max_ff
tran 1p {t_stop} {t_start}
wrdata {folder}/twotone.txt v(rfout)
.endc
.end
"""


def build_deck(corner, folder):
    """Return the bench for one corner."""
    return DECK.format(header=corners.header(corner), root=ROOT, pdk=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       tone=TONE_VOLTS, f1=TONE_LOW, f2=TONE_HIGH,
                       t_start=WINDOW_START, t_stop=WINDOW_START + WINDOW, folder=folder)


read_scalar = corners.read_scalar


def read_waveform(path):
    """Return time and value columns from an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise ValueError(f"{path}: too few samples for a spectrum")
    return data[:, 0], data[:, 1]


def tone_amplitude(time, values, frequency):
    """Return the peak amplitude of one tone over a window of whole cycles."""
    span = time[-1] - time[0]
    if span <= 0:
        raise ValueError("empty window")
    phasor = np.trapezoid(values * np.exp(-2j * math.pi * frequency * time), time)
    return 2 * abs(phasor) / span


def power_dbm(amplitude, load=LOAD_OHMS):
    """Return the power of a sine of this peak amplitude into the load."""
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def oip3_dbm(fundamentals_dbm, products_dbm):
    """Return the worst output intercept over both sides of a two-tone."""
    if len(fundamentals_dbm) != 2 or len(products_dbm) != 2:
        raise ValueError("need two fundamentals and two products")
    fundamental = sum(fundamentals_dbm) / 2
    return min(fundamental + (fundamental - product) / 2 for product in products_dbm)


def two_tone(path):
    """Return the fundamental and third-order powers from the two-tone run."""
    time, values = read_waveform(path)
    spacing = TONE_HIGH - TONE_LOW
    tones = [TONE_LOW, TONE_HIGH]
    products = [TONE_LOW - spacing, TONE_HIGH + spacing]
    fundamentals = [power_dbm(tone_amplitude(time, values, f)) for f in tones]
    third = [power_dbm(tone_amplitude(time, values, f)) for f in products]
    return fundamentals, third


def measure(corner):
    """Run one corner and return its figures."""
    folder = RUN_FOLDER / corner
    log = corners.run(build_deck(corner, folder), folder)
    fundamentals, third = two_tone(folder / "twotone.txt")
    return {
        "gain_3g1_db": read_scalar(log, "gain_3g1_db"),
        "gain_5g2_db": read_scalar(log, "gain_5g2_db"),
        "gain_10g6_db": read_scalar(log, "gain_10g6_db"),
        "gain_spread_db": read_scalar(log, "gain_max_db") - read_scalar(log, "gain_min_db"),
        "oip3_dbm": oip3_dbm(fundamentals, third),
        "pout_tone_dbm": sum(fundamentals) / 2,
        "cin_max_ff": read_scalar(log, "cin_max_ff"),
        "i_m4_ma": read_scalar(log, "-i(vddo)") * 1e3,
        "v_drain": read_scalar(log, "v(xdut.d)"),
        "v_gate": read_scalar(log, "v(xdut.g)"),
    }


def main(argv):
    return corners.run_table(measure, argv, ALL_CORNERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
