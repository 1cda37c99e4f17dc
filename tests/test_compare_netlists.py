"""Tests of the side-by-side netlist check."""

from pathlib import Path

import pytest

from tools.compare_netlists import READERS, CompareError, agree, filter_figures, finished, flash_figures, preamp_figures, recorded

CASES = Path(__file__).resolve().parent / "cases" / "compare_netlists"


def test_flash_thresholds_read():
    print("fifteen thresholds with known values")
    thresholds = flash_figures(CASES / "run")
    assert len(thresholds) == 15
    assert thresholds["t1"] == pytest.approx(-164.81)
    assert thresholds["t8"] == pytest.approx(1.00)
    assert thresholds["t15"] == pytest.approx(166.81)


def test_flash_missing_threshold_raises():
    print("t9 missing from the post log")
    with pytest.raises(CompareError, match="t1 to t15"):
        flash_figures(CASES / "cut")


def test_preamp_figures_read():
    print("pole and gains of the preamp run")
    found = preamp_figures(CASES / "run")
    assert found == {"pole_mhz": pytest.approx(200.989), "gain_mid": pytest.approx(5.557336),
                     "gain_end": pytest.approx(5.13534)}


def test_preamp_missing_pole_raises():
    print("preamp run without its pole")
    with pytest.raises(CompareError, match="pole_mhz"):
        preamp_figures(CASES / "cut")


def test_filter_each_temperature_read():
    print("fc and rejection at -20 and 85 C")
    found = filter_figures(CASES / "run")
    assert found["f3db_mhz -20 C"] == pytest.approx(95.0728)
    assert found["f3db_mhz 85 C"] == pytest.approx(94.9226)
    assert found["rej375_db 85 C"] == pytest.approx(33.255)


def test_filter_other_corner_read():
    print("fc and rejection at ff_hot, -20 C, apart from the ss_cold runs")
    found = filter_figures(CASES / "run", "ff_hot")
    assert found == {"f3db_mhz -20 C": pytest.approx(140.812), "rej375_db -20 C": pytest.approx(23.0811)}


def test_transconductor_figures_read():
    print("thd, phase margin and untrimmed offset of the transconductor's runs")
    assert READERS["thd"](CASES / "run", "tt") == {"thd_dbc": pytest.approx(-42.6209)}
    assert READERS["stability"](CASES / "run", "tt") == {"phase_margin_deg": pytest.approx(58.4127)}
    assert READERS["cal"](CASES / "run", "tt") == {"untrimmed_mv": pytest.approx(-3.2071)}


@pytest.mark.parametrize("bench, match", [("thd", "thd_dbc"), ("cal", "untrimmed_mv")])
def test_transconductor_missing_or_garbled_raises(bench, match):
    print(f"{bench} run without a readable {match}")
    with pytest.raises(CompareError, match=match):
        READERS[bench](CASES / "cut", "tt")


def test_missing_run_raises(tmp_path):
    print("empty run folder")
    for reader in (flash_figures, preamp_figures, filter_figures):
        with pytest.raises(CompareError):
            reader(tmp_path)
    for bench in ("thd", "stability", "cal"):
        with pytest.raises(CompareError):
            READERS[bench](tmp_path, "tt")


@pytest.mark.parametrize("bench, name, finger, merged, expected", [
    ("flash", "t8", 2.11, 2.11, True),
    ("flash", "t8", 2.11, 3.61, True),
    ("flash", "t8", 3.61, 2.11, True),
    # one whole 2 mV step of the earlier rising-only bench is more than the present bench's resolution
    ("flash", "t1", -165.70, -163.67, False),
    ("flash", "t8", 2.11, 3.7, False),
    ("flash", "t8", 3.7, 2.11, False),
    ("flash", "t8", 2.11, 6.11, False),
    ("preamp", "pole_mhz", 200.99, 202.9, True),
    ("preamp", "pole_mhz", 200.99, 203.1, False),
    ("preamp", "pole_mhz", 203.1, 200.99, False),
    ("preamp", "gain_mid", 5.56, 5.5, False),
    ("filter", "f3db_mhz 85 C", 94.92, 95.1, True),
    ("filter", "f3db_mhz 85 C", 95.2, 94.92, False),
    ("filter", "f3db_mhz 85 C", 94.92, 95.2, False),
    ("filter", "rej375_db 85 C", 33.26, 33.2, True),
    ("filter", "rej375_db 85 C", 33.26, 33.1, False),
    ("thd", "thd_dbc", -42.62, -42.45, True),
    ("thd", "thd_dbc", -42.62, -42.3, False),
    ("thd", "thd_dbc", -42.3, -42.62, False),
    ("stability", "phase_margin_deg", 58.41, 58.8, True),
    ("stability", "phase_margin_deg", 58.41, 59.41, False),
    ("stability", "phase_margin_deg", 59.41, 58.41, False),
    ("cal", "untrimmed_mv", -3.207, -3.17, True),
    ("cal", "untrimmed_mv", -3.207, -3.1, False),
    ("cal", "untrimmed_mv", -3.1, -3.207, False),
    # a swapped sign of the offset is no agreement
    ("cal", "untrimmed_mv", -3.207, 3.207, False),
])
def test_tolerances_both_ways(bench, name, finger, merged, expected):
    print(f"{bench} {name}: {finger} against {merged}")
    assert agree(bench, name, finger, merged) is expected


def test_no_run_without_records_raises(tmp_path):
    print("print mode on a folder with no finished runs")
    with pytest.raises(CompareError, match="no finished run"):
        recorded(tmp_path)


MET = "filter ff_hot temp=-20: f3db_mhz=140.05, rej375_db=23.149\nrow rejection, met on the schematic: 23.149 dB\n"
MISSED = "filter ff_hot temp=-20: f3db_mhz=145.69, rej375_db=21.98\nrow rejection, missed on the schematic: 21.9803 dB\n"
VOID = "filter ff_hot temp=-20: ngspice: Error: model name is not found\nrow rejection, missed on the schematic: no value\n"


@pytest.mark.parametrize("code, log, expected", [
    (0, MET, True),
    (1, MISSED, True),
    # exit 1 with no missed row is a failure of the run itself
    (1, MET, False),
    (1, VOID, False),
    (2, MISSED, False),
])
def test_missed_row_still_gives_figures(code, log, expected):
    print(f"exit {code}: {log.splitlines()[-1]}")
    assert finished(code, log) is expected
