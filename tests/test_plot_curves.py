"""Datasheet curve reader"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
import plot_curves  # noqa: E402


def test_reads_columns_by_name(tmp_path):
    print("a wrdata file with a scale and two curves is read by column name")
    path = tmp_path / "sparam_curves.dat"
    path.write_text(" frequency s21db s11db\n 1e9 10.5 -12.0\n 2e9 11.0 -9.5\n 3e9 11.5 -8.0\n")
    table = plot_curves.read_table(path)
    assert list(table) == ["frequency", "s21db", "s11db"]
    assert table["s21db"].tolist() == [10.5, 11.0, 11.5]
    assert table["s11db"].tolist() == [-12.0, -9.5, -8.0]
    assert table["frequency"][-1] == 3e9


def test_missing_garbled_or_ragged_file_stops(tmp_path):
    print("a missing, garbled, ragged, one-point or empty file stops the plot")
    with pytest.raises(SystemExit):
        plot_curves.read_table(tmp_path / "absent.dat")
    cases = {
        "garbled.dat": "frequency nf\n1e9 x\n2e9 5\n",
        "ragged.dat": "frequency nf\n1e9 4 5\n2e9 5 6\n",
        "single.dat": "frequency nf\n1e9 4\n",
        "empty.dat": "\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(SystemExit):
            plot_curves.read_table(path)


def make_run(out, bench, core_header="* lna_core, extracted by Magic", commit="0123abc", code=8):
    """Write a run folder with a log, and the cells and log of each corner."""
    out.with_suffix(".log").write_text(f"command signoff sim signoff/lna.toml {bench} -j 2 --out {out}\ncommit {commit}\n")
    for corner in plot_curves.CORNERS:
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{core_header}\n.subckt lna_core X Z\n.ends\n"
                                            "* lna_input\n.subckt lna_input RFIN X\n.ends\n")
        (folder / "run.log").write_text(f"idd_ma = 17.8\ntrim_code = {code}\n")
    return plot_curves.Run(out, bench)


def test_run_names_its_command_commit_and_trim(tmp_path):
    print("a run with the core extracted gives its command, commit and trim code to the captions")
    sparam = make_run(tmp_path / "sparam", "sparam")
    noise = make_run(tmp_path / "noise", "noise")
    assert sparam.command == f"signoff sim signoff/lna.toml sparam -j 2 --out {tmp_path / 'sparam'}"
    assert sparam.commit == "0123abc"
    trim = plot_curves.trim_words(sparam)
    assert trim == "trim code 8 at every corner"
    text = plot_curves.caption("S21", [sparam, noise], trim)
    assert "at commit 0123abc\nlna_core extracted from its layout" in text
    assert sparam.command in text and noise.command in text


def test_schematic_core_other_commit_or_bare_log_stops(tmp_path):
    print("a run with the core from its schematic, runs of two commits, or a log without its command stop the plot")
    with pytest.raises(SystemExit, match="from its schematic"):
        make_run(tmp_path / "schematic", "sparam", core_header="* lna_core")
    sparam = make_run(tmp_path / "sparam", "sparam")
    wake = make_run(tmp_path / "wake", "wake", commit="4567def")
    with pytest.raises(SystemExit, match="different commits"):
        plot_curves.caption("wake-up", [sparam, wake], "trim code 8 at every corner")
    (tmp_path / "sparam.log").write_text("signoff sim signoff/lna.toml sparam\n")
    with pytest.raises(SystemExit, match="command and commit"):
        plot_curves.Run(tmp_path / "sparam", "sparam")
