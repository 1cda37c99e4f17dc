"""Comparator 8 at held levels: decisions from above and from below"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_residual import LEVEL, STEP, VDD, clock, edges_of, hysteretic_latch

ROOT = Path(__file__).resolve().parents[1]
LEVELS = -0.9e-3 + 0.3e-3 * np.arange(12)


def memory_record(path, zero, threshold, band, end=356e-9):
    """Calibrated level, then each level from 4 mV above and from 4 mV below, as the deck applies them."""
    time = np.arange(0, end, STEP)
    edges = edges_of(np.arange(0, 400e-9, STEP))
    program = np.zeros_like(time)
    edge = 81
    for value in LEVELS:
        for side in (1, -1):
            program[time >= edges[edge - 1] + 0.5e-9] = value + side * 4e-3
            program[time >= edges[edge] + 0.5e-9] = value
            edge += 4
    program[time >= edges[edge - 1] + 0.5e-9] = 0.0
    flash_input = zero + program
    columns = {
        "v(clk)": clock(time),
        "v(rst_n)": np.where(time > 2e-9, VDD, 0.0),
        "vd": flash_input,
        "vpath": np.full_like(time, zero),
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
    return (above + above - 0.3e-3) / 2 * 1e3


@pytest.mark.parametrize("band", [0.0, 0.5e-3])
def test_known_answer(tmp_path, band):
    print(f"threshold 0.55 mV above a 1.2 mV level, band {band * 1e3:.1f} mV")
    memory_record(tmp_path / "memory_wave.txt", 1.2e-3, 1.75e-3, band)
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["settled_from_above_mv"] == pytest.approx(midpoint(0.55e-3 - band), abs=1e-3)
    assert found["settled_from_below_mv"] == pytest.approx(midpoint(0.55e-3 + band), abs=1e-3)
    assert found["settled_band_mv"] == pytest.approx(midpoint(0.55e-3 + band) - midpoint(0.55e-3 - band), abs=1e-3)
    assert "final code 10000" in done.stdout


def test_band_keeps_its_sign(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", -0.4e-3, 0.0, 0.6e-3)
    found = figures(run_post(tmp_path).stdout)
    assert found["settled_band_mv"] > 0.9
    assert found["settled_from_below_mv"] > found["settled_from_above_mv"]


def test_threshold_outside_the_levels_fails(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", 0.0, 3.0e-3, 0.0)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "band_mv" not in done.stdout


def test_short_record_fails(tmp_path):
    memory_record(tmp_path / "memory_wave.txt", 0.0, 0.5e-3, 0.0, end=300e-9)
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
