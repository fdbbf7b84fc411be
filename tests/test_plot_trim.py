"""Tests of the trim plot's readers"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_trim", ROOT / "design/plot_trim.py")
plot_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_trim)


def write_table(path, codes):
    lines = ["code,iip3_dbm,gain_db,pin_dbm"] + [f"{code},{-2 - code / 10},{12 + code / 100},-30" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def test_table_reads_in_any_order(tmp_path):
    print("codes written 15 down to 0 read back with their own values")
    path = tmp_path / "model_codes.csv"
    write_table(path, reversed(range(16)))
    table = plot_trim.read_table(path)
    assert table["iip3_dbm"][table["code"].index(3)] == pytest.approx(-2.3)


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "no_gain"])
def test_bad_tables_are_refused(tmp_path, case):
    print(f"a {case} table stops the plot")
    path = tmp_path / "model_codes.csv"
    if case == "short":
        write_table(path, range(15))
    elif case == "garbled":
        write_table(path, range(16))
        path.write_text(path.read_text().replace("-2.5", "x"))
    elif case == "no_gain":
        path.write_text("code,iip3_dbm\n" + "".join(f"{code},-2\n" for code in range(16)))
    with pytest.raises(SystemExit):
        plot_trim.read_table(path)


def test_codes_of_each_corner(tmp_path):
    print("a codes file with 3, 8, 11 and 0 gives those codes to tt, ss_hot, ss_cold and ff_cold")
    path = tmp_path / "codes.sp"
    path.write_text(".param trim_code = {(corner_index == 0) * 3 + (corner_index == 1) * 8 + (corner_index == 2) * 11 + (corner_index == 3) * 0}\n")
    assert plot_trim.read_codes(path) == {"tt": 3, "ss_hot": 8, "ss_cold": 11, "ff_cold": 0}
    path.write_text(".param trim_code = 8\n")
    with pytest.raises(SystemExit):
        plot_trim.read_codes(path)
