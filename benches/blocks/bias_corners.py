#!/usr/bin/env python3
"""Bias block bench at every corner"""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "design"))
import corners  # noqa: E402

RUN_FOLDER = pathlib.Path("/tmp/kotare_bias_corners")
ALL_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_bcs", "ff_low_hot", "sf", "fs"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

EN_RISE = 50e-9
EN_FALL = 200e-9
T_STOP = 400e-9
SETTLE_TOLERANCE = 0.01

# Stand-ins: Mn2 through its bias resistor and the DAC gates on NBIAS, the real
# output stage on VB4, the core's header gate on PWR_N.
DECK = """bias block bench
{header}
.include {root}/ip/lna_bias.sp
.include {root}/ip/lna_output.sp
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddo vddo 0 {{vdd}}

* enable through a kit buffer
ven enin 0 pwl(0 0 {en_rise} 0 {en_rise_end} {{vdd}} {en_fall} {{vdd}} {en_fall_end} 0)
xen en enin vddl 0 sg13g2_buf_1
xdut en nbias vb4 pwr_n vdd 0 lna_bias

* loads
xwire_nbias nbias 0 cparasitic c=30f
xdac_gates nbias 0 cparasitic c=100f
xrn2 nbias gn2 0 rppd w=1u l=8u b=0
xmn2 vddl gn2 0 0 sg13_lv_nmos w=50u l=0.13u ng=25
xwire_pwr_n pwr_n 0 cparasitic c=30f
xheader pwr_n 0 cparasitic c=1.5p
xwire_vb4 vb4 0 cparasitic c=20f
rsource z 0 40
xoutput z vb4 rfout vddo 0 lna_output
xpad rfout 0 cparasitic c=100f
rload rfout 0 50

.control
save v(en) v(nbias) v(vb4) v(pwr_n) v(vdd) i(vdd) i(vddo) @n.xdut.xmn1.nsg13_lv_nmos[ids] @n.xdut.xmnb.nsg13_lv_nmos[ids]
tran 10p {t_stop}
let vhalf = 0.5*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
meas tran t_pwr_n_fall trig v(en) val=$&vhalf rise=1 targ v(pwr_n) val=$&vlow fall=1
meas tran t_pwr_n_rise trig v(en) val=$&vhalf fall=1 targ v(pwr_n) val=$&vhigh rise=1
meas tran v_nbias find v(nbias) at={t_run}
meas tran v_vb4 find v(vb4) at={t_run}
meas tran i_ref find @n.xdut.xmn1.nsg13_lv_nmos[ids] at={t_run}
meas tran i_nbias find @n.xdut.xmnb.nsg13_lv_nmos[ids] at={t_run}
meas tran i_bias avg i(vdd) from={t_run_from} to={t_run}
meas tran i_m4 avg i(vddo) from={t_run_from} to={t_run}
meas tran i_pd avg i(vdd) from={t_pd_from} to={t_stop}
wrdata {folder}/wake.txt v(nbias) v(vb4)
.endc
.end
"""

PD_DECK = """bias power-down at 85 C
{header}
.include {root}/ip/lna_bias.sp
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
xen en 0 vddl 0 sg13g2_buf_1
xdut en nbias vb4 pwr_n vdd 0 lna_bias
xheader pwr_n 0 cparasitic c=1.5p
.control
save i(vdd)
tran 100p 200n
meas tran i_pd_85 avg i(vdd) from=100n to=200n
.endc
.end
"""


def build_deck(corner, folder):
    """Return the enable bench for one corner."""
    return DECK.format(header=corners.header(corner), root=ROOT, pdk=PDK_ROOT, folder=folder,
                       en_rise=EN_RISE, en_rise_end=EN_RISE + 100e-12,
                       en_fall=EN_FALL, en_fall_end=EN_FALL + 100e-12, t_stop=T_STOP,
                       t_run=EN_FALL - 5e-9, t_run_from=EN_FALL - 15e-9,
                       t_pd_from=T_STOP - 100e-9)


def build_pd_deck(corner):
    """Return the power-down bench for one corner, moved to 85 C."""
    header = re.sub(r"^\.temp .*$", ".temp 85", corners.header(corner), flags=re.M)
    return PD_DECK.format(header=header, root=ROOT, pdk=PDK_ROOT)


read_scalar = corners.read_scalar


def settle_time(time, values, start, stop, tolerance=SETTLE_TOLERANCE):
    """Return the time after start when values last leave a band around their value at stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise ValueError("waveform is empty or ragged")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise ValueError("no samples between start and stop")
    final = values[inside][-1]
    if final == 0:
        raise ValueError("final value is zero, so no relative band")
    outside = inside & (np.abs(values - final) > tolerance * abs(final))
    if not outside.any():
        return 0.0
    return float(time[outside][-1] - start)


def read_wake(path):
    """Return time, NBIAS and VB4 from the wrdata file of the enable bench."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data.shape[0] < 100:
        raise ValueError(f"{path}: unexpected shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3]


def measure(corner):
    """Run one corner and return its figures."""
    folder = RUN_FOLDER / corner
    log = corners.run(build_deck(corner, folder), folder)
    time, nbias, vb4 = read_wake(folder / "wake.txt")
    stop = EN_FALL - 5e-9
    pd_log = corners.run(build_pd_deck(corner), RUN_FOLDER / f"{corner}_pd85")
    return {
        "v_nbias": read_scalar(log, "v_nbias"),
        "i_nbias_ua": read_scalar(log, "i_nbias") * 1e6,
        "i_ref_ua": read_scalar(log, "i_ref") * 1e6,
        "v_vb4": read_scalar(log, "v_vb4"),
        "i_m4_ma": -read_scalar(log, "i_m4") * 1e3,
        "i_bias_ua": -read_scalar(log, "i_bias") * 1e6,
        "t_nbias_ns": settle_time(time, nbias, EN_RISE, stop) * 1e9,
        "t_vb4_ns": settle_time(time, vb4, EN_RISE, stop) * 1e9,
        "t_pwr_n_fall_ns": read_scalar(log, "t_pwr_n_fall") * 1e9,
        "t_pwr_n_rise_ns": read_scalar(log, "t_pwr_n_rise") * 1e9,
        "i_pd_ua": -read_scalar(log, "i_pd") * 1e6,
        "i_pd_85c_ua": -read_scalar(pd_log, "i_pd_85") * 1e6,
    }


def main(argv):
    return corners.run_table(measure, argv, ALL_CORNERS)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
