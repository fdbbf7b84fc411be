"""Trim procedure tests"""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "trim.py"
sys.path.insert(0, str(SCRIPT.parent))

import trim  # noqa: E402

CODES = np.arange(16)
PIN_DBM = -30.0
HEADER = "code,pin_dbm,pout_dbm,pim3_dbm,pim3_low_dbm"
NOISE_DB = 0.3
NOISY_BEST = 11
NOISY_SEEDS = (1, 2, 3, 4, 5, 6)


def cancelling_curve(null, width, best_dbm=1.0):
    """IIP3 at every code when the input-referred IM3 power is best * (1 + ((code - null) / width)^2)."""
    return best_dbm - 5 * np.log10(1 + ((CODES - null) / width) ** 2)


def rows_for(iip3_dbm, gain_db=None, pin_dbm=PIN_DBM, order=None):
    """Two-tone rows that give the IIP3 and gain at every code, in the given order of codes."""
    gain_db = 12.0 + 0.1 * (CODES - 8) if gain_db is None else np.broadcast_to(gain_db, CODES.shape)
    pout = pin_dbm + gain_db
    pim3 = pout - 2 * (iip3_dbm - pin_dbm)
    order = CODES if order is None else order
    return [{"code": str(code), "pin_dbm": f"{pin_dbm:.6f}", "pout_dbm": f"{pout[code]:.6f}",
             "pim3_dbm": f"{pim3[code]:.6f}", "pim3_low_dbm": f"{pim3[code] - 0.2:.6f}"} for code in order]


def write_table(path, rows, header=HEADER):
    names = header.split(",")
    lines = [header] + [",".join(row[name] for name in names) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


def evaluate(expression, **names):
    """Value of a SPICE brace expression, with floor() as in ngspice."""
    return eval(expression, {"__builtins__": {}}, dict(names, floor=math.floor))


def parse_deck(text):
    """Return {parameter: expression} of every .param line of a codes.sp text."""
    return dict(re.findall(r"^\.param (\w+) = \{(.*)\}$", text, re.M))


# known answers

def test_intercept_and_gain_known_answer():
    print("checking IIP3 = pin + (pout - pim3)/2 and gain = pout - pin on made-up figures")
    rows = [{"code": code, "pin_dbm": -25.0, "pout_dbm": -14.0, "pim3_dbm": -60.0} for code in range(16)]
    rows[6]["pim3_dbm"] = -66.0
    iip3, gain = trim.intercept(trim.parse_rows(rows))
    assert iip3[0] == pytest.approx(-2.0)
    assert iip3[6] == pytest.approx(1.0)
    assert gain == pytest.approx(np.full(16, 11.0))

    result = trim.pick(rows)
    print(f"code {result.code} ({result.rule}), IIP3 {result.iip3_dbm:.3f} dBm, gain {result.gain_db:.3f} dB")
    assert (result.code, result.iip3_dbm, result.gain_db) == (6, pytest.approx(1.0), pytest.approx(11.0))


@pytest.mark.parametrize("null", [5, 12])
def test_best_code_of_a_cancelling_curve(null):
    print(f"checking a quadratic IM3 power with its null at code {null}")
    curve = cancelling_curve(null, 2.0)
    result = trim.pick(rows_for(curve))
    print(f"code {result.code} ({result.rule}), IIP3 {result.iip3_dbm:.3f} dBm, gain {result.gain_db:.3f} dB")
    assert result.code == null
    assert result.rule == "fit"
    assert result.iip3_dbm == pytest.approx(1.0, abs=1e-4)
    assert result.gain_db == pytest.approx(12.0 + 0.1 * (null - 8), abs=1e-4)


def test_best_code_between_codes():
    print("checking a null at code 6.4, which must round to code 6")
    result = trim.pick(rows_for(cancelling_curve(6.4, 2.0)))
    print(f"code {result.code} ({result.rule})")
    assert result.code == 6


def test_row_order_does_not_matter():
    curve = cancelling_curve(5, 2.0)
    shuffled = np.random.default_rng(3).permutation(CODES)
    results = {}
    for name, order in (("ascending", CODES), ("descending", CODES[::-1]), ("shuffled", shuffled)):
        result = trim.pick(rows_for(curve, order=order))
        print(f"{name} rows: code {result.code}, IIP3 {result.iip3_dbm:.4f} dBm, gain {result.gain_db:.4f} dB")
        results[name] = (result.code, result.iip3_dbm, result.gain_db)
    assert len(set(results.values())) == 1
    assert results["ascending"][0] == 5


# flat curves

def test_flat_curve_keeps_mid_scale():
    print("checking that a flat IIP3 curve keeps code 8")
    result = trim.pick(rows_for(np.full(16, -4.0)))
    print(f"code {result.code} ({result.rule})")
    assert (result.code, result.rule) == (8, "flat")


def test_nearly_flat_slope_keeps_mid_scale():
    print(f"checking that a slope of 0.3 dB over the codes, under the {trim.FLAT_SPAN_DB} dB span, keeps code 8")
    result = trim.pick(rows_for(-4.0 + 0.02 * CODES))
    print(f"code {result.code} ({result.rule}), fitted span {np.ptp(result.fitted_iip3_dbm):.3f} dB")
    assert (result.code, result.rule) == (8, "flat")


def test_slope_over_the_span_moves_to_the_end():
    print("checking that a slope of 1.5 dB over the codes is followed to code 15")
    result = trim.pick(rows_for(-4.0 + 0.1 * CODES))
    print(f"code {result.code} ({result.rule})")
    assert (result.code, result.rule) == (15, "fit")


# noise

@pytest.mark.parametrize("seed", NOISY_SEEDS)
def test_noisy_curve(seed):
    curve = cancelling_curve(NOISY_BEST, 3.0)
    noise = np.random.default_rng(seed).normal(0.0, NOISE_DB, 16)
    result = trim.pick(rows_for(curve + noise))
    loss = curve.max() - curve[result.code]
    measured_best = int(np.argmax(curve + noise))
    print(f"seed {seed}: code {result.code} ({result.rule}), true IIP3 {loss:.3f} dB under the best, "
          f"best measured code {measured_best}, rms residual {result.residual_db:.3f} dB")
    assert abs(result.code - NOISY_BEST) <= 1
    assert loss <= 0.3


# real peaks

def test_lone_peak_on_flat_curve_is_taken():
    print("checking that one code 6 dB above its flat neighbours is picked")
    curve = np.full(16, -4.0)
    curve[4] += 6.0
    result = trim.pick(rows_for(curve))
    print(f"code {result.code} ({result.rule}), IIP3 {result.iip3_dbm:.3f} dBm")
    assert (result.code, result.rule) == (4, "peak")
    assert result.iip3_dbm == pytest.approx(2.0, abs=1e-4)


def test_lone_peak_beats_a_broad_best():
    print("checking that a code 6 dB above its neighbours beats a broad best at code 10")
    curve = cancelling_curve(10, 5.0, best_dbm=-4.0)
    curve[3] += 6.0
    result = trim.pick(rows_for(curve))
    print(f"code {result.code} ({result.rule}), IIP3 {result.iip3_dbm:.3f} dBm")
    assert (result.code, result.rule) == (3, "peak")


def test_sharp_cancelling_null_is_taken():
    print("checking a sharp null at code 6 whose neighbours are 6 dB lower")
    curve = cancelling_curve(6, 1 / math.sqrt(15))
    assert curve[6] - curve[5] == pytest.approx(6.0, abs=0.05)
    result = trim.pick(rows_for(curve))
    print(f"code {result.code} ({result.rule}), IIP3 {result.iip3_dbm:.3f} dBm")
    assert result.code == 6


# garbled tables

def table_text(change=None, header=HEADER, drop=None):
    """CSV text of a good table (null at code 5), with one line changed or dropped."""
    lines = [header] + [",".join(row[name] for name in HEADER.split(","))
                        for row in rows_for(cancelling_curve(5, 2.0))]
    if change:
        index, text = change
        lines[index] = text
    if drop is not None:
        del lines[drop]
    return "\n".join(lines) + "\n"


GARBLED = [
    ("missing column", table_text(header="code,pin_dbm,pout_dbm,pim3_low_dbm,pim3"), "no column pim3_dbm"),
    ("text in a field", table_text((3, "2,-30,-18,low,-60")), "pim3_dbm is not a number"),
    ("empty field", table_text((3, "2,-30,,-60,-60")), "pout_dbm is not a number"),
    ("NaN", table_text((3, "2,-30,-18,nan,-60")), "not finite"),
    ("infinity", table_text((3, "2,inf,-18,-50,-60")), "not finite"),
    ("code above 15", table_text((3, "16,-30,-18,-50,-60")), "outside 0 to 15"),
    ("negative code", table_text((3, "-1,-30,-18,-50,-60")), "outside 0 to 15"),
    ("fractional code", table_text((3, "2.5,-30,-18,-50,-60")), "not an integer"),
    ("repeated code", table_text((3, "7,-30,-18,-50,-60")), "code 7 is repeated"),
    ("missing code", table_text(drop=10), "no row for code 9"),
    ("short row", table_text((3, "2,-30,-18,-50")), "4 fields, not 5"),
    ("header alone", HEADER + "\n", "no rows"),
    ("empty file", "", "is empty"),
]


@pytest.mark.parametrize("text, match", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_table_raises(tmp_path, text, match):
    path = tmp_path / "two_tone.csv"
    path.write_text(text)
    print(f"checking that the table fails with '{match}'")
    with pytest.raises(trim.TrimError, match=match):
        trim.pick(trim.read_table(path))


@pytest.mark.parametrize("text, match", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_table_exits_non_zero(tmp_path, text, match):
    path = tmp_path / "two_tone.csv"
    path.write_text(text)
    result = run_script("pick", path)
    print(f"exit {result.returncode}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert match in result.stderr
    assert "trim_code" not in result.stdout


def test_missing_file_exits_non_zero(tmp_path):
    result = run_script("pick", tmp_path / "absent.csv")
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no table" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("rows, match", [
    ([], "no rows"),
    ([{"code": 0, "pin_dbm": -30, "pout_dbm": -18}], "no pim3_dbm"),
    ([{"code": 0, "pin_dbm": -30, "pout_dbm": -18, "pim3_dbm": None}], "no pim3_dbm"),
    ([{"code": 0, "pin_dbm": -30, "pout_dbm": -18, "pim3_dbm": float("nan")}], "not finite"),
], ids=["empty", "missing key", "none", "nan"])
def test_garbled_rows_raise(rows, match):
    print(f"checking that rows given directly fail with '{match}'")
    with pytest.raises(trim.TrimError, match=match):
        trim.pick(rows)


# command line

def test_pick_prints_three_figures(tmp_path):
    path = write_table(tmp_path / "two_tone.csv", rows_for(cancelling_curve(12, 2.0), order=CODES[::-1]))
    result = run_script("pick", path)
    print(result.stderr, end="")
    print(result.stdout, end="")
    assert result.returncode == 0
    assert figures(result.stdout) == pytest.approx({"trim_code": 12, "trim_iip3_dbm": 1.0, "trim_gain_db": 12.4},
                                                   abs=1e-3)
    assert len(result.stdout.splitlines()) == 3


def test_end_code_warns(tmp_path):
    path = write_table(tmp_path / "two_tone.csv", rows_for(cancelling_curve(18, 3.0)))
    result = run_script("pick", path)
    print(result.stderr, end="")
    assert result.returncode == 0
    assert figures(result.stdout)["trim_code"] == 15
    assert "end of the DAC's range" in result.stderr


# codes.sp

def test_codes_deck_round_trip(tmp_path):
    nulls = {"tt": 5, "ss_hot": 12, "ss_cold": 0, "ff_cold": 15}
    arguments = ["codes"]
    for corner, null in nulls.items():
        path = write_table(tmp_path / f"{corner}.csv", rows_for(cancelling_curve(null, 2.0)))
        arguments += [f"--{corner}", path]
    result = run_script(*arguments)
    print(result.stderr, end="")
    print(result.stdout, end="")
    assert result.returncode == 0

    # check the header and each corner's code
    first = result.stdout.splitlines()[0]
    assert first.startswith("*") and "model/trim.py" in first and "Do not edit by hand" in first
    parameters = parse_deck(result.stdout)
    for index, corner in enumerate(trim.CORNERS):
        assert evaluate(parameters["trim_code"], corner_index=index) == nulls[corner]


def test_codes_given_directly(tmp_path):
    out = tmp_path / "codes.sp"
    result = run_script("codes", "--tt", 7, "--ss_hot", 9, "--ss_cold", 10, "--ff_cold", 6, "--out", out)
    print(result.stderr, end="")
    assert result.returncode == 0
    assert result.stdout == ""
    parameters = parse_deck(out.read_text())
    assert [evaluate(parameters["trim_code"], corner_index=index) for index in range(4)] == [7, 9, 10, 6]


def test_bit_parameters_give_back_every_code():
    parameters = parse_deck(trim.codes_deck([8, 8, 8, 8]))
    print("checking trim_bit3..trim_bit0 for codes 0 to 15")
    for code in range(16):
        bits = [evaluate(parameters[f"trim_bit{bit}"], trim_code=code) for bit in range(4)]
        assert all(bit in (0, 1) for bit in bits)
        assert sum(bit << position for position, bit in enumerate(bits)) == code


def test_bit_parameters_match_the_committed_file():
    committed = (ROOT / "trim" / "codes.sp").read_text()
    lines = [line for line in committed.splitlines() if line.startswith(".param trim_bit")]
    print(f"comparing the {len(lines)} bit lines with trim/codes.sp")
    assert tuple(lines) == trim.BIT_LINES


def test_committed_file_holds_a_code_at_every_corner():
    parameters = parse_deck((ROOT / "trim" / "codes.sp").read_text())
    codes = [evaluate(parameters["trim_code"], corner_index=index) for index in range(4)]
    print(f"trim/codes.sp holds codes {codes} for {', '.join(trim.CORNERS)}")
    assert all(code in range(16) for code in codes)


def test_failed_corner_leaves_the_old_file(tmp_path):
    out = tmp_path / "codes.sp"
    out.write_text("old\n")
    result = run_script("codes", "--tt", 7, "--ss_hot", tmp_path / "absent.csv", "--ss_cold", 10, "--ff_cold", 6,
                        "--out", out)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert "ss_hot" in result.stderr
    assert out.read_text() == "old\n"


@pytest.mark.parametrize("codes", [[8, 8, 8], [8, 8, 8, 16], [8, 8, 8, -1], [8, 8, 8, 7.5], [8, 8, 8, True]])
def test_codes_deck_refuses_bad_codes(codes):
    print(f"checking that codes {codes} are refused")
    with pytest.raises(trim.TrimError):
        trim.codes_deck(codes)


def test_code_out_of_range_on_the_command_line():
    result = run_script("codes", "--tt", 16, "--ss_hot", 9, "--ss_cold", 10, "--ff_cold", 6)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
