"""gm/ID table functions"""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
import gmid  # noqa: E402


def synthetic_rows():
    # rising branch up to gm/ID 29 at 0.05 V, then gm/ID = 30 - 100 Vgs
    rows = []
    for step in range(1, 5):
        vgs = 0.01 * step
        rows.append((vgs, 0.1 * step, 5.0 + 6.0 * step, 1.0, 0.1, 1.0))
    for step in range(5, 31):
        vgs = 0.01 * step
        rows.append((vgs, 100.0 * vgs, 30.0 - 100.0 * vgs, 200.0 * vgs, 0.5 * vgs, 2.0))
    return rows


def write_rows(path, rows, header=gmid.COLUMNS):
    lines = ["# test table", ",".join(header)]
    lines += [",".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# fT
def test_ft_known_answer():
    print("fT of 2 pi mS over 1 pF is 1 GHz")
    assert gmid.ft_ghz(2 * math.pi * 1e-3, 1e-12) == pytest.approx(1.0, rel=1e-9)


def test_ft_kit_point():
    print("fT of the tt NMOS unit device at Vgs 0.6 V")
    assert gmid.ft_ghz(2.12875e-3, 12.8877e-15) == pytest.approx(26.29, rel=1e-3)


def test_ft_rejects_bad_capacitance():
    print("fT with zero or negative Cgg raises")
    for cgg in (0.0, -1e-15, float("nan")):
        with pytest.raises(gmid.TableError):
            gmid.ft_ghz(1e-3, cgg)


# row conversion
def test_table_row_units_and_signs():
    print("one row from PMOS-signed operating-point values")
    row = gmid.table_row(0.6, -100e-6, -1e-3, -5e-6, 1e-14, -0.2, width_um=10.0)
    vgs, id_w, gm_id, ft, vdsat, gds_id = row
    assert vgs == 0.6
    assert id_w == pytest.approx(10.0)
    assert gm_id == pytest.approx(10.0)
    assert ft == pytest.approx(1e-3 / (2 * math.pi * 1e-14) / 1e9)
    assert vdsat == pytest.approx(0.2)
    assert gds_id == pytest.approx(0.05)


# interpolation
def test_interpolation_on_falling_branch():
    print("interpolate at gm/ID 10 and 15 on a linear synthetic curve")
    rows = synthetic_rows()
    at_ten = gmid.at_gmid(rows, 10)
    assert at_ten["vgs_v"] == pytest.approx(0.20)
    assert at_ten["id_w_ua_um"] == pytest.approx(20.0)
    assert at_ten["ft_ghz"] == pytest.approx(40.0)
    at_fifteen = gmid.at_gmid(rows, 15)
    assert at_fifteen["vgs_v"] == pytest.approx(0.15)
    assert at_fifteen["vdsat_v"] == pytest.approx(0.075)


def test_interpolation_between_samples():
    print("interpolate halfway between two samples")
    rows = synthetic_rows()
    values = gmid.at_gmid(rows, 9.5)
    assert values["vgs_v"] == pytest.approx(0.205)
    assert values["id_w_ua_um"] == pytest.approx(20.5)


def test_interpolation_ignores_rising_branch():
    print("gm/ID 17 occurs on both branches, the falling one is taken")
    values = gmid.at_gmid(synthetic_rows(), 17)
    assert values["vgs_v"] == pytest.approx(0.13)


def test_interpolation_out_of_range_raises():
    print("gm/ID above the peak or below the last point raises")
    rows = synthetic_rows()
    with pytest.raises(gmid.TableError):
        gmid.at_gmid(rows, 40)
    with pytest.raises(gmid.TableError):
        gmid.at_gmid(rows, -5)


# reading tables
def test_read_round_trip(tmp_path):
    print("a written table reads back")
    rows = synthetic_rows()
    path = write_rows(tmp_path / "good.csv", rows)
    back = gmid.read_table(path)
    assert len(back) == len(rows)
    assert back[10] == pytest.approx(rows[10])


def test_read_missing_raises(tmp_path):
    print("a missing table raises")
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "absent.csv")


def test_read_empty_raises(tmp_path):
    print("an empty table raises")
    path = tmp_path / "empty.csv"
    path.write_text("# only a comment\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


@pytest.mark.parametrize("fault", ["text", "short", "nan", "order", "header", "few"])
def test_read_garbled_raises(tmp_path, fault):
    print(f"a garbled table ({fault}) raises")
    rows = [list(row) for row in synthetic_rows()]
    header = gmid.COLUMNS
    if fault == "text":
        rows[7][3] = "abc"
    elif fault == "short":
        rows[7] = rows[7][:4]
    elif fault == "nan":
        rows[7][1] = float("nan")
    elif fault == "order":
        rows[7], rows[8] = rows[8], rows[7]
    elif fault == "header":
        header = ("vgs_v", "gm_id_per_v", "id_w_ua_um", "ft_ghz", "vdsat_v", "gds_id_per_v")
    elif fault == "few":
        rows = rows[:5]
    lines = ["# garbled", ",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


# ngspice output
def test_sweep_missing_raises(tmp_path):
    print("a sweep file that ngspice did not write raises")
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(tmp_path / "nmos.txt", "nmos")


def test_sweep_truncated_raises(tmp_path):
    print("a truncated sweep raises")
    names = [gmid.op_vector("nmos", index, name)
             for index in range(len(gmid.LENGTHS_UM)) for name in gmid.OP_NAMES]
    fields = " ".join(["1e-4"] * len(names))
    path = tmp_path / "nmos.txt"
    path.write_text("v-sweep " + " ".join(names) + "\n" + "".join(f"0.{step} {fields}\n" for step in range(5)))
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(path, "nmos")


def test_sweep_missing_column_raises(tmp_path):
    print("a sweep without the gm column raises")
    names = [gmid.op_vector("nmos", index, name)
             for index in range(len(gmid.LENGTHS_UM)) for name in gmid.OP_NAMES if name != "gm"]
    fields = " ".join(["1e-4"] * len(names))
    points = int(round(1.2 / gmid.VGS_STEP)) + 1
    path = tmp_path / "nmos.txt"
    path.write_text("v-sweep " + " ".join(names) + "\n"
                    + "".join(f"{step * gmid.VGS_STEP:.2f} {fields}\n" for step in range(points)))
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(path, "nmos")


def write_sweep(path, columns, value_of, vdd=1.2):
    points = int(round(vdd / gmid.VGS_STEP)) + 1
    lines = ["v-sweep " + " ".join(columns)]
    for step in range(points):
        vgs = step * gmid.VGS_STEP
        lines.append(f"{vgs:.2f} " + " ".join(f"{value_of(column, vgs):.6e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def sweep_value(column, vgs):
    # each length and quantity gets its own value, so a mixed-up column shows
    index = int(column.split(".x")[1][4])
    scale = {"ids": 1e-4, "gm": 1e-3, "gds": 1e-5, "cgg": 1e-15, "cgsol": 1e-16, "cgdol": 2e-16, "vdss": 0.1}
    quantity = column.split("[")[1].rstrip("]")
    return scale[quantity] * (index + 1) * (1 + vgs)


def test_sweep_maps_each_column_to_its_length_in_either_order(tmp_path):
    print("columns are taken by name, whatever their order in the file")
    columns = [gmid.op_vector("nmos", index, name)
               for index in range(len(gmid.LENGTHS_UM)) for name in gmid.OP_NAMES]
    for order in (columns, list(reversed(columns))):
        path = tmp_path / "nmos.txt"
        write_sweep(path, order, sweep_value)
        vdd, tables = gmid.parse_sweep(path, "nmos")
        assert vdd == pytest.approx(1.2)
        assert len(tables) == len(gmid.LENGTHS_UM)
        for index, rows in enumerate(tables):
            vgs, id_w, gm_id, ft, vdsat, gds_id = rows[49]
            assert vgs == pytest.approx(0.5)
            assert id_w == pytest.approx(1e-4 * (index + 1) * 1.5 / gmid.WIDTH_UM * 1e6)
            assert gm_id == pytest.approx(10.0)
            assert gds_id == pytest.approx(0.1)
            assert vdsat == pytest.approx(0.1 * (index + 1) * 1.5)
            cgg = 1.3e-15 * (index + 1) * 1.5
            assert ft == pytest.approx(1e-3 * (index + 1) * 1.5 / (2 * math.pi * cgg) / 1e9)
