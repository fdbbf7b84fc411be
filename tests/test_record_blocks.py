"""Tests of the block-run table writer"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "runs"))
import record_blocks  # noqa: E402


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


def test_no_summary_or_garbled_item_fails():
    print("no summary line, a repeated corner or a garbled figure fails")
    with pytest.raises(record_blocks.RecordError, match="no summary"):
        record_blocks.read_summaries("Not a sign-off.\n")
    with pytest.raises(record_blocks.RecordError, match="twice"):
        record_blocks.read_summaries("dac tt: a=1\ndac tt: a=2\n")
    with pytest.raises(record_blocks.RecordError, match="not name=value"):
        record_blocks.read_summaries("dac tt: a=1, b 2\n")
    with pytest.raises(record_blocks.RecordError, match="gave no figures"):
        record_blocks.read_summaries("sparam tt: ngspice: Error: no such device\n")
