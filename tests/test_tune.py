"""Tuning mode table, chosen codes and window"""

import math
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tune  # noqa: E402

CASE = Path(__file__).parent / "cases" / "tune"


def codes_from(fcs, rejection=30.0):
    return {code: (fc, rejection - code) for code, fc in enumerate(fcs)}


def even_sweep(base):
    """fc rising 10 MHz a code from base, rejection falling 1 dB a code, 2 MHz lower at 85 C."""
    sweep = {}
    for corner, offset in zip(tune.CORNERS, (0.0, -33.0, 14.0)):
        for temperature in tune.TEMPERATURES:
            shift = -2.0 if temperature == 85 else 0.0
            sweep[corner, temperature] = codes_from([base + offset + shift + 10 * code for code in tune.CODES])
    return sweep


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "tune"
    shutil.copytree(CASE, folder)
    return folder


def test_recorded_run(run, capsys):
    sweep = tune.read_sweep(run)
    assert sweep["tt", 27.0][4] == (118.099, 28.0797)
    assert tune.chosen_codes(sweep) == {"tt": 5, "ss_cold": 7, "ff_hot": 3}
    reach = tune.window(sweep, tune.chosen_codes(sweep))
    assert reach["fc_low"] == (107.301, "ss_cold", 85.0)
    assert reach["fc_high"] == (129.756, "ff_hot", -20.0)
    assert reach["rejection"] == (25.0817, "ff_hot", -20.0)
    assert tune.main(["--run", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "| 111 | 11/8 |" in printed and "**115.5 / 28.5**" in printed
    assert "missed, fc 107.3 MHz under 110 MHz" in printed


def test_chooses_nearest_code():
    assert tune.choose(codes_from([100, 110, 120, 124, 131, 140, 150, 160])) == 3
    assert tune.choose(codes_from([100, 110, 120, 123, 126, 140, 150, 160])) == 4
    # the nearest code below the target and above it, each order
    assert tune.choose(codes_from([90, 95, 100, 105, 110, 115, 121, 133])) == 6
    assert tune.choose(codes_from([90, 95, 100, 105, 110, 115, 117, 128])) == 7


def test_tie_takes_less_current():
    assert tune.choose(codes_from([100, 110, 120, 130, 140, 150, 160, 170])) == 2


def test_window_and_target():
    sweep = even_sweep(83.0)
    chosen = tune.chosen_codes(sweep)
    assert chosen == {"tt": 4, "ss_cold": 7, "ff_hot": 3}
    reach = tune.window(sweep, chosen)
    assert reach["fc_low"] == (118.0, "ss_cold", 85.0)
    assert reach["fc_high"][:2] == (127.0, "ff_hot")
    assert reach["rejection"][:2] == (23.0, "ss_cold")
    assert tune.target_misses(reach) == []


@pytest.mark.parametrize("low_corner", ["tt", "ff_hot"])
def test_window_picks_extremes_in_either_order(low_corner):
    sweep = {(corner, temperature): codes_from([125.0] * 8, 33.0) for corner in tune.CORNERS for temperature in tune.TEMPERATURES}
    chosen = {corner: 4 for corner in tune.CORNERS}
    high_corner = "ff_hot" if low_corner == "tt" else "tt"
    sweep[low_corner, 27.0][4] = (107.0, 21.5)
    sweep[high_corner, -20.0][4] = (141.0, 24.0)
    reach = tune.window(sweep, chosen)
    assert reach["fc_low"] == (107.0, low_corner, 27.0)
    assert reach["fc_high"] == (141.0, high_corner, -20.0)
    assert reach["rejection"] == (21.5, low_corner, 27.0)
    assert tune.target_misses(reach) == ["fc 107.0 MHz under 110 MHz", "fc 141.0 MHz over 140 MHz", "rejection 21.50 dB under 22 dB"]


def test_missing_run_fails(run, capsys):
    shutil.rmtree(run / "spec/tune/ss_cold_temp_85.0")
    assert tune.main(["--run", str(run)]) == 1
    error = capsys.readouterr().err
    assert "ss_cold at 85 C" in error and "`make tune`" in error


def test_missing_folder_fails(tmp_path, capsys):
    assert tune.main(["--run", str(tmp_path / "nothing")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_missing_log_fails(run, capsys):
    (run / "spec/tune/tt_temp_27.0/run.log").unlink()
    assert tune.main(["--run", str(run)]) == 1
    assert "tt_temp_27.0/run.log" in capsys.readouterr().err


def test_garbled_figure_fails(run, capsys):
    log = run / "spec/tune/ff_hot_temp_-20.0/run.log"
    log.write_text(log.read_text().replace("f3db_mhz_code3 = 129.756", "f3db_mhz_code3 = 12x.756"))
    assert tune.main(["--run", str(run)]) == 1
    assert "f3db_mhz_code3 reads '12x.756'" in capsys.readouterr().err


def test_missing_code_fails(run, capsys):
    log = run / "spec/tune/tt_temp_85.0/run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("rej375_db_code6")))
    assert tune.main(["--run", str(run)]) == 1
    assert "no figure for rej375_db_code6" in capsys.readouterr().err


def test_wrong_temperature_fails(run, capsys):
    log = run / "spec/tune/tt_temp_85.0/run.log"
    log.write_text(log.read_text().replace("TEMP = 85.000000", "TEMP = 27.000000"))
    assert tune.main(["--run", str(run)]) == 1
    assert "not 85 C" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["benches/tune.sp", "benches/thd.sp"])
def test_deck_code_pins_follow_the_code(deck):
    text = (Path(__file__).resolve().parents[1] / deck).read_text()
    sources = dict(re.findall(r"(?m)^Vcode(\d) code\d 0 \{(.*)\}$", text))
    assert sorted(sources) == ["0", "1", "2"]
    assert re.search(r"(?m)^\.param bias_code = 4$", text)
    for code in tune.CODES:
        for bit, expression in sources.items():
            level = eval(expression, {"floor": math.floor, "vdd": 1.2, "bias_code": code})
            assert level == pytest.approx(1.2 * (code >> int(bit) & 1)), (code, bit)
