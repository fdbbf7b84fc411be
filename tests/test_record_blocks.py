"""Tests of the block-run table writer"""
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))
import record_blocks  # noqa: E402

SCRIPT = pathlib.Path(record_blocks.__file__)


def test_summaries_become_columns_by_corner():
    print("two corners of one bench make two columns")
    text = ("bias tt: v_nbias=0.693, i_ref_ua=50.3\n"
            "row s21, met on the schematic\n"
            "bias ss_hot: v_nbias=0.729, i_ref_ua=50.9\n")
    benches = record_blocks.read_summaries(text)
    assert benches["bias"]["ss_hot"]["i_ref_ua"] == "50.9"
    lines = record_blocks.table(benches["bias"])
    assert lines[0] == "| Figure | tt | ss_hot |"
    assert "| v_nbias | 0.693 | 0.729 |" in lines


@pytest.mark.parametrize("text, message", [
    ("Not a sign-off.\n", "no summary"),
    ("dac tt: a=1\ndac tt: a=2\n", "twice"),
    ("dac tt: a=1, b 2\n", "not name=value"),
    ("sparam tt: ngspice: Error: no such device\n", "gave no figures"),
    ("output tt: oip3_dbm=none, pout_tone_dbm=-8.4\n", "no number"),
    ("wake tt: a=1, b=2 and 3 more\n", "more figures"),
], ids=["no_summary", "repeated_corner", "garbled_item", "no_figures", "figure_without_number", "cut_summary"])
def test_bad_summary_fails(text, message):
    print(f"checking that a bad summary is refused with '{message}'")
    with pytest.raises(record_blocks.RecordError, match=message):
        record_blocks.read_summaries(text)


def write_configs(root):
    (root / "limits.toml").write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_hot"\n')
    (root / "lna.toml").write_text('include = "limits.toml"\n\n[[bench]]\nname = "bias"\n')


def log(*lines, command="signoff sim lna.toml bias -j 2", commit="472857b"):
    return "\n".join([f"command {command}", f"commit {commit}", *lines]) + "\n"


def test_log_gives_command_commit_and_every_corner(tmp_path):
    print("a log with its header and both corners of the configuration is read whole")
    write_configs(tmp_path)
    text = log("bias tt: v_nbias=0.693", "bias ss_hot: v_nbias=0.729", "Not a sign-off.")
    command, commit, benches = record_blocks.read_log(text, tmp_path)
    assert command == "signoff sim lna.toml bias -j 2"
    assert commit == "472857b"
    assert list(benches["bias"]) == ["tt", "ss_hot"]


def test_log_missing_a_corner_or_its_header_fails(tmp_path):
    print("a corner without a summary line, or a log without its header, fails")
    write_configs(tmp_path)
    with pytest.raises(record_blocks.RecordError, match="no figures of bias at ss_hot"):
        record_blocks.read_log(log("bias tt: v_nbias=0.693"), tmp_path)
    with pytest.raises(record_blocks.RecordError, match="command"):
        record_blocks.read_log("bias tt: v_nbias=0.693\nbias ss_hot: v_nbias=0.7\n", tmp_path)
    with pytest.raises(record_blocks.RecordError, match="commit"):
        record_blocks.read_log("command signoff sim lna.toml bias\nbias tt: v_nbias=0.693\n", tmp_path)
    only_tt = log("bias tt: v_nbias=0.693", command="signoff sim lna.toml bias --corner tt")
    assert list(record_blocks.read_log(only_tt, tmp_path)[2]["bias"]) == ["tt"]


def test_logs_of_two_commits_fail_and_one_commit_is_named(tmp_path):
    print("logs of two commits are refused, and the document names the commit and each command")
    write_configs(tmp_path)
    first = record_blocks.read_log(log("bias tt: a=1", "bias ss_hot: a=2"), tmp_path)
    other = record_blocks.read_log(log("bias tt: a=1", "bias ss_hot: a=2", command="signoff sim lna.toml bias --corner tt,ss_hot",
                                       commit="9c39765-dirty"), tmp_path)
    with pytest.raises(record_blocks.RecordError, match="different commits"):
        record_blocks.merge([first, other])
    commands, commit, benches = record_blocks.merge([first])
    text = record_blocks.document(commands, commit, benches)
    assert "commit 472857b, with no uncommitted changes" in text
    assert "| `signoff sim lna.toml bias -j 2` |  |" in text
    assert "| a | 1 | 2 |" in text
    dirty = record_blocks.document(["signoff sim lna.toml bias"], "9c39765-dirty", benches, ["12.5"])
    assert "commit 9c39765, with uncommitted changes" in dirty
    assert "| `signoff sim lna.toml bias` | 12.5 |" in dirty
    assert record_blocks.wall_time(log("bias tt: a=1", "took 750 s")) == "12.5"


def test_missing_log_file_stops_the_script(tmp_path):
    print("a log that is not there stops the script with no table")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.log")], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert done.stdout == ""
