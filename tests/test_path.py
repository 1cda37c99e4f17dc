"""The path bench's pieces that run without a simulator"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("path_bench", ROOT / "benches/path.py")
path_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(path_bench)


def test_the_top_cell_runs_the_encoder_as_logic():
    text = path_bench.top_cell()
    encoder = [line for line in text.splitlines() if line.startswith("Xencoder")]
    assert len(encoder) == 1 and encoder[0].endswith(" hamsub_encoder_logic")
    assert ".subckt hamsub_encoder_logic " in text


def test_a_replayed_waveform_starts_at_zero_and_stays_within_tolerance():
    time = np.linspace(0, 20e-9, 4001)
    value = 0.6 + 0.6 * np.tanh(8 * np.sin(2 * np.pi * time / 2e-9))
    value[100] = value[99]
    time = np.insert(time, 100, time[100])  # ngspice repeats a time point at a breakpoint
    value = np.insert(value, 100, value[100])
    words = path_bench.pwl(time, value, 5.03e-9).split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert points[0, 0] == pytest.approx(0, abs=1e-15)
    assert np.all(np.diff(points[:, 0]) > 0)
    inside = (time >= 5.03e-9)
    replayed = np.interp(time[inside] - 5.03e-9, points[:, 0], points[:, 1])
    assert np.max(np.abs(replayed - value[inside])) <= path_bench.REPLAY_TOLERANCE + 1e-5


def test_the_nominal_setting_without_parameters():
    chosen = path_bench.setting({})
    assert (chosen.bias_code, chosen.tone_bin, chosen.nominal) == (4, 15, True)
    assert chosen.code_pins == "vdd 0 0"
    assert chosen.baseband == pytest.approx(58.59375e6) and chosen.rf == pytest.approx(433.59375e6)


@pytest.mark.parametrize("code, pins", [("7.0", "vdd vdd vdd"), ("3", "0 vdd vdd"), ("1", "0 0 vdd"), ("6", "vdd vdd 0")])
def test_the_bias_code_sets_its_pins_most_significant_first(code, pins):
    chosen = path_bench.setting({"SIGNOFF_BIAS_CODE": code})
    assert chosen.code_pins == pins and not chosen.nominal


def test_the_tone_bin_sets_the_baseband_and_rf():
    chosen = path_bench.setting({"SIGNOFF_TONE_BIN": "31.0"})
    assert chosen.tone_bin == 31 and chosen.code_pins == "vdd 0 0" and not chosen.nominal
    assert chosen.baseband == pytest.approx(121.09375e6) and chosen.rf == pytest.approx(496.09375e6)


@pytest.mark.parametrize("name, value, says", [
    ("SIGNOFF_BIAS_CODE", "seven", "not a number"),
    ("SIGNOFF_BIAS_CODE", "8", "from 0 to 7"),
    ("SIGNOFF_BIAS_CODE", "-1", "from 0 to 7"),
    ("SIGNOFF_BIAS_CODE", "2.5", "not a whole number"),
    ("SIGNOFF_BIAS_CODE", "nan", "not a whole number"),
    ("SIGNOFF_TONE_BIN", "inf", "not a whole number"),
    ("SIGNOFF_TONE_BIN", "", "not a number"),
    ("SIGNOFF_TONE_BIN", "64", "from 1 to 63"),
    ("SIGNOFF_TONE_BIN", "30", "is even"),
])
def test_a_garbled_parameter_fails(name, value, says):
    with pytest.raises(path_bench.BenchError, match=says):
        path_bench.setting({name: value})
