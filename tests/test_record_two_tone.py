"""Tests of the two-tone table writer"""
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))
import record_two_tone  # noqa: E402
from record_blocks import RecordError  # noqa: E402

SCRIPT = pathlib.Path(record_two_tone.__file__)
FIGURES = "trim_code=8, iip3_dbm={iip3}, gain_db=12.84, pin_tone_dbm=-30, pout_tone_dbm=-17.16, im3_low_dbm=-73.65, im3_high_dbm=-73.66"


def log(corner="tt", iip3="-1.756", commit="472857b", summary=None, took=True):
    command = f"signoff sim signoff/lna.toml two_tone --corner {corner} --out build/two_tone/{corner}"
    lines = [f"command {command}", f"commit {commit}",
             summary if summary is not None else f"two_tone {corner}: " + FIGURES.format(iip3=iip3),
             "Not a sign-off. Schematic of sg13g2_buf_1, lna_input, lna_dac, lna_bias, lna_output; runs in build/two_tone/tt/spec"]
    if took:
        lines.append("took 270 s")
    return "\n".join(lines) + "\n"


def model_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def run_entry(corner, iip3, commit="472857b"):
    command, commit, corner, figures = record_two_tone.read_log(log(corner, iip3, commit))
    return {"command": command, "commit": commit, "corner": corner, "figures": figures, "minutes": "4.5"}


def table_row(text, corner):
    return next(line for line in text.splitlines() if line.startswith(f"| {corner} | 8 |"))


def test_log_gives_its_corner_and_figures():
    print("a log with its header and summary gives the corner and every figure")
    command, commit, corner, figures = record_two_tone.read_log(log("ss_hot", "-3.5"))
    assert corner == "ss_hot"
    assert commit == "472857b"
    assert figures["iip3_dbm"] == pytest.approx(-3.5)
    assert figures["trim_code"] == 8


@pytest.mark.parametrize("text, message", [
    (log(summary="two_tone tt: the post of bench two_tone exited with 1: no waveform file"), "gave no figures"),
    (log(summary="two_tone tt: trim_code=8, gain_db=12.8, pin_tone_dbm=-30, pout_tone_dbm=-17, im3_low_dbm=-73, im3_high_dbm=-73"),
     "no iip3_dbm"),
    (log(summary="two_tone tt: " + FIGURES.format(iip3="none")), "no number"),
    (log(summary="two_tone ss_hot: " + FIGURES.format(iip3="-3")), "no figures of two_tone at tt"),
    (log(summary=""), "no summary line"),
    ("two_tone tt: " + FIGURES.format(iip3="-1") + "\n", "command"),
], ids=["failed_post", "missing_figure", "figure_without_number", "other_corner", "no_printout", "no_header"])
def test_missing_or_failed_printout_fails(text, message):
    print(f"a log is refused with '{message}'")
    with pytest.raises(RecordError, match=message):
        record_two_tone.read_log(text)


def test_model_figures_by_corner_and_their_verdicts(tmp_path):
    print("the model's iip3 rows give a pass within 2 dB, a fail beyond, and 'model not run' where absent")
    path = model_csv(tmp_path / "values.csv", [
        "iip3,tt,-2.5,dBm,model", "iip3_stretch,tt,-2.5,dBm,model",
        "iip3,ss_hot,-0.5,dBm,model", "iip3_stretch,ss_hot,-0.5,dBm,model",
        "iip3_mismatch,tt sample 1,-9,dBm,model", "s21_error,tt,0.3,dB,model"])
    model = record_two_tone.read_model(path)
    assert model == {"tt": -2.5, "ss_hot": -0.5}
    runs = [run_entry("tt", "-1.756"), run_entry("ss_hot", "-3.000"), run_entry("ss_cold", "-3.200")]
    text = record_two_tone.document(runs, model, path)
    print(text)
    assert table_row(text, "tt") == "| tt | 8 | -1.76 | 12.84 | -2.50 | +0.74 | pass |"
    assert table_row(text, "ss_hot") == "| ss_hot | 8 | -3.00 | 12.84 | -0.50 | -2.50 | fail |"
    assert table_row(text, "ss_cold") == "| ss_cold | 8 | -3.20 | 12.84 | model not run |  | model not run |"
    assert "commit 472857b, with no uncommitted changes" in text
    assert f"The model's IIP3 comes from `{path}`" in text
    assert "| `signoff sim signoff/lna.toml two_tone --corner tt --out build/two_tone/tt` | 4.5 |" in text


def test_without_a_model_every_corner_says_so():
    print("no model values file leaves every corner 'model not run'")
    text = record_two_tone.document([run_entry("tt", "-1.756")], {})
    assert table_row(text, "tt").endswith("| model not run |  | model not run |")
    assert "No values of the model bench" in text
    assert "pass" not in text.split("## Tones")[0].split("| Corner |")[1]


def test_bad_model_values_or_mixed_commits_fail(tmp_path):
    print("a model figure that is not a number, two model figures at a corner, a file that is not values.csv, or two commits fail")
    with pytest.raises(RecordError, match="no number"):
        record_two_tone.read_model(model_csv(tmp_path / "text.csv", ["iip3,tt,none,dBm,model"]))
    with pytest.raises(RecordError, match="two IIP3"):
        record_two_tone.read_model(model_csv(tmp_path / "twice.csv", ["iip3,tt,-2,dBm,model", "iip3_stretch,tt,-3,dBm,model"]))
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\niip3,-2\n")
    with pytest.raises(RecordError, match="values.csv"):
        record_two_tone.read_model(wrong)
    with pytest.raises(RecordError, match="cannot read"):
        record_two_tone.read_model(tmp_path / "absent.csv")
    with pytest.raises(RecordError, match="different commits"):
        record_two_tone.document([run_entry("tt", "-1"), run_entry("ss_hot", "-2", commit="9c39765-dirty")], {})


def test_script_writes_the_table_or_stops(tmp_path):
    print("the script tables two good logs, and stops with no table on a failed run")
    good = [tmp_path / "tt.log", tmp_path / "ss_hot.log"]
    good[0].write_text(log("tt", "-1.756"))
    good[1].write_text(log("ss_hot", "-3.1"))
    model = model_csv(tmp_path / "values.csv", ["iip3,tt,-2.0,dBm,model"])
    done = subprocess.run([sys.executable, str(SCRIPT), "--model", str(model), *map(str, good)], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    assert "| tt | 8 | -1.76 | 12.84 | -2.00 | +0.24 | pass |" in done.stdout
    assert "| ss_hot | 8 | -3.10 | 12.84 | model not run |  | model not run |" in done.stdout
    failed = tmp_path / "ss_cold.log"
    failed.write_text(log("ss_cold", summary="two_tone ss_cold: no line 'name = number' was printed"))
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, good), str(failed)], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stdout == ""
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
