"""Tests of the crossed-corner table."""

from pathlib import Path

import pytest

from tools.crossed_table import TableError, margin, table

CASES = Path(__file__).resolve().parent / "cases" / "crossed_table"
CONFIG = CASES / "crossed.toml"


def test_margin_to_nearer_limit():
    print("fc between two limits, thd under one, sndr over one")
    fc = {"min": 93.75, "max": 156.25}
    assert margin(fc, 100.0) == pytest.approx(6.25)
    assert margin(fc, 150.0) == pytest.approx(6.25)
    assert margin(fc, 160.0) == pytest.approx(-3.75)
    assert margin({"max": -30}, -38.4) == pytest.approx(8.4)
    assert margin({"min": 21}, 20.0) == pytest.approx(-1.0)


def test_table_least_margin_and_corner():
    print("least margin picked at the right crossing")
    text, missing = table(CONFIG, CASES / "values.csv")
    lines = text.splitlines()
    assert lines[0] == "| Bench | Figure | Limit | low | high | path_only | Least margin |"
    assert lines[2] == "| filter | f3db_mhz | 93.75 to 156.25 MHz | 100 (6.25) | 150 (6.25) |  | 6.25 at low |"
    assert lines[3] == "| thd | thd_dbc | at most -30 dBc | -41.3 (11.3) | -38.4 (8.4) |  | 8.4 at high |"
    assert lines[4] == "| path | sndr_db | at least 21 dB |  |  | 22.81 (1.81) | 1.81 at path_only |"
    assert missing == []


def test_table_worst_in_either_order(tmp_path):
    print("the same figures with the crossings swapped")
    swapped = tmp_path / "values.csv"
    swapped.write_text("row,where,value,unit,netlist\nfc,low,150.0,MHz,c\nfc,high,100.0,MHz,c\n"
                       "thd,low,-38.4,dBc,c\nthd,high,-41.3,dBc,c\nsndr,path_only,22.81,dB,c\n")
    text, _ = table(CONFIG, swapped)
    assert "| 8.4 at low |" in text.splitlines()[3]


def test_table_marks_missing_figure():
    print("fc missing at the high crossing")
    text, missing = table(CONFIG, CASES / "cut.csv")
    assert "| 100 (6.25) | not measured |" in text.splitlines()[2]
    assert missing == ["fc at high"]


def test_garbled_value_fails():
    print("a value that is not a number")
    with pytest.raises(TableError, match="1OO.0"):
        table(CONFIG, CASES / "garbled.csv")


def test_missing_file_fails(tmp_path):
    print("no values file")
    with pytest.raises(TableError):
        table(CONFIG, tmp_path / "none.csv")
