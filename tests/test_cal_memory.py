"""Comparator at held levels: decisions from above and from below"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_residual import LEVEL, STEP, VDD, clock, edges_of, hysteretic_latch

ROOT = Path(__file__).resolve().parents[1]
LEVELS = -1.6e-3 + 0.4e-3 * np.arange(15)


def memory_record(path, threshold, band, end=263e-9):
    """Each level from 6 mV above and from 6 mV below, as the decks apply them."""
    time = np.arange(0, end, STEP)
    edges = edges_of(np.arange(0, 300e-9, STEP))
    flash_input = np.zeros_like(time)
    edge = 11
    for value in LEVELS:
        for side in (1, -1):
            flash_input[time >= edges[edge - 1] + 0.5e-9] = value + side * 6e-3
            flash_input[time >= edges[edge] + 0.5e-9] = value
            edge += 4
    flash_input[time >= edges[edge - 1] + 0.5e-9] = 0.0
    columns = {
        "v(clk)": clock(time),
        "v(rst_n)": np.where(time > 2e-9, VDD, 0.0),
        "vd": flash_input,
        "v(comp_mid)": hysteretic_latch(time, flash_input, threshold, band),
    }
    for bit in range(4, -1, -1):
        columns[f"v(trim{bit})"] = np.full_like(time, VDD if bit == 4 else 0.0)
    for name in ("v(trim_half)", "v(cal_short)", "v(cal_done)"):
        columns[name] = np.zeros_like(time)
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, header=" ".join(["time", *columns]), comments=" ")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal_memory_post.py")], env=environment,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def midpoint(limit):
    above = LEVELS[LEVELS > limit][0]
    return (above - 0.2e-3) * 1e3


@pytest.mark.parametrize("band", [0.0, 0.9e-3])
def test_known_answer(tmp_path, band):
    print(f"threshold 1.3 mV, band {band * 1e3:.1f} mV")
    memory_record(tmp_path / "memory_wave.txt", 1.3e-3, band)
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["from_above_mv"] == pytest.approx(midpoint(1.3e-3 - band), abs=1e-3)
    assert found["from_below_mv"] == pytest.approx(midpoint(1.3e-3 + band), abs=1e-3)
    assert found["band_mv"] == pytest.approx(midpoint(1.3e-3 + band) - midpoint(1.3e-3 - band), abs=1e-3)
    assert "final code 10000" in done.stdout


def test_band_keeps_its_sign(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", 0.1e-3, 1.1e-3)
    found = figures(run_post(tmp_path).stdout)
    assert found["band_mv"] > 1.9
    assert found["from_below_mv"] > found["from_above_mv"]


def test_threshold_outside_the_levels_fails(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", 4.5e-3, 0.0)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "band_mv" not in done.stdout


def test_short_record_fails(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", 0.5e-3, 0.0, end=200e-9)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "before edge" in done.stderr


def test_missing_or_garbled_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    (tmp_path / "memory_wave.txt").write_text(" time v(clk) vd\n 0 0 x\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "band_mv" not in done.stdout
