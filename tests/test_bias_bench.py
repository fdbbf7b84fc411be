"""Signs of the bias block bench's currents"""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bias_bench():
    command = ["signoff", "sim", "signoff/lna.toml", "bias", "--corner", "tt"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ))
    assert done.returncode == 0, done.stdout + done.stderr
    line = re.search(r"^bias tt: (.*)$", done.stdout, re.M)
    assert line, done.stdout
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1))}


def test_supply_currents_are_positive_into_the_block():
    print("the bias bench reports the block's drawn currents as positive figures")
    figures = run_bias_bench()
    # the simulator's source currents flow out of the positive node, so they are negative
    assert figures["i_bias"] < 0 and figures["i_m4"] < 0
    assert 100 < figures["i_bias_ua"] < 2000
    assert 1 < figures["i_m4_ma"] < 20
    assert abs(figures["i_m4_ma"] + 1e3 * figures["i_m4"]) < 1e-3 * figures["i_m4_ma"]
    assert 0 <= figures["i_pd_ua"] < 10
    assert 10 < figures["i_ref_ua"] < 200
    assert figures["t_nbias_ns"] > 0 and figures["t_vb4_ns"] > 0
