"""Tests of the benches' shared wrdata reader"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import post  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_columns_come_back_by_name_in_any_order(tmp_path):
    print("named columns are returned by name, whatever the file's order")
    path = write(tmp_path / "wave.dat", " time v(b) v(a)\n 0 2 1\n 1e-9 4 3\n 2e-9 6 5\n")
    waveform = post.read_wrdata(path, ("time", "v(a)", "v(b)"))
    assert list(waveform["v(a)"]) == [1, 3, 5]
    assert list(waveform["v(b)"]) == [2, 4, 6]
    assert waveform["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text, reason", [
    (" time v(a)\n 0 1\n 1 2\n", "no column"),
    (" time v(a) v(b)\n 0 1 2\n 1 2\n", "fields"),
    (" time v(a) v(b)\n 0 1 2\n 1 x 2\n", "not a number"),
    (" time v(a) v(b)\n 0 1 2\n 1 nan 2\n", "NaN"),
    (" time v(a) v(b)\n 0 1 2\n", "fewer than"),
    ("", "empty"),
])
def test_garbled_files_fail(tmp_path, text, reason):
    print(f"a garbled file fails ({reason})")
    path = write(tmp_path / "wave.dat", text)
    with pytest.raises(post.MeasureError, match=reason):
        post.read_wrdata(path, ("time", "v(a)", "v(b)"), min_rows=2)


def test_missing_file_fails(tmp_path):
    print("a missing file fails")
    with pytest.raises(post.MeasureError, match="no waveform file"):
        post.read_wrdata(tmp_path / "absent.dat", ("time",))


def test_missing_run_folder_stops(monkeypatch):
    print("no SIGNOFF_DIR stops the script")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.run_folder("test")
