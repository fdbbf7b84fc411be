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
    print("a missing, garbled, ragged or one-point file stops the plot")
    with pytest.raises(SystemExit):
        plot_curves.read_table(tmp_path / "absent.dat")
    cases = {
        "garbled.dat": "frequency nf\n1e9 x\n2e9 5\n",
        "ragged.dat": "frequency nf\n1e9 4 5\n2e9 5 6\n",
        "single.dat": "frequency nf\n1e9 4\n",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(SystemExit):
            plot_curves.read_table(path)
