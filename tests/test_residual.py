"""Residual offset and calibration timing measurement"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.residual import ResidualError, cal_cycles, residual, transition, window_mean

VDD = 1.2
LEVEL = VDD / 2
STEP = 10e-12
PERIOD = 2e-9
FIRST_EDGE = 1.025e-9
LATCH_DELAY = 0.4e-9
READ_DELAY = 1.5e-9
ROOT = Path(__file__).resolve().parents[1]


def clock(time):
    """500 MHz square with 50 ps edges, crossing half supply at FIRST_EDGE + k PERIOD."""
    phase = np.mod(time - FIRST_EDGE + 25e-12, PERIOD)
    rise = np.clip(phase / 50e-12, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 50e-12, 0, 1)
    return VDD * (rise - fall)


def edges_of(time):
    return FIRST_EDGE + PERIOD * np.arange(int((time[-1] - FIRST_EDGE) // PERIOD) + 1)


def latch(time, flash_input, threshold):
    """Mid-scale comparator: decides at each edge and shows it LATCH_DELAY later."""
    output = np.zeros_like(time)
    for edge in edges_of(time):
        decision = np.interp(edge, time, flash_input) > threshold
        output[time >= edge + LATCH_DELAY] = VDD * decision
    return output


def ramp_record(zero, threshold, rising=True, span=16e-3):
    """Zero input up to 40 ns, then a ramp through zero until 120 ns."""
    time = np.arange(0, 124e-9, STEP)
    sign = 1 if rising else -1
    ramp = np.clip((2 * time - 40e-9 - 120e-9) / 80e-9, -1, 1) * span * sign
    flash_input = zero + np.where(time > 40e-9, ramp, 0.0)
    return time, clock(time), flash_input, latch(time, flash_input, threshold)


def expected(time, flash_input, threshold, rising=True):
    edges = edges_of(time)
    edges = edges[edges >= 44e-9]
    inputs = np.interp(edges, time, flash_input)
    hit = inputs > threshold if rising else inputs <= threshold
    return inputs[np.argmax(hit)]


def measure(record):
    time, clk, flash_input, comparator = record
    return residual(time, clk, flash_input, comparator, LEVEL, (20e-9, 36e-9), 44e-9, READ_DELAY)


def test_clock_model_has_rising_edges():
    time = np.arange(0, 10e-9, STEP)
    level = clock(time)
    assert level.max() == pytest.approx(VDD)
    assert np.count_nonzero((level[:-1] < LEVEL) & (level[1:] >= LEVEL)) == 5


def test_known_answer():
    print("threshold 3.5 mV over a 1 mV zero level")
    record = ramp_record(1e-3, 3.5e-3)
    value = measure(record)
    answer = expected(record[0], record[2], 3.5e-3) - 1e-3
    print(f"residual {value * 1e3:.3f} mV, expected {answer * 1e3:.3f} mV")
    assert value == pytest.approx(answer, abs=1e-6)
    assert 2.5e-3 <= value <= 2.5e-3 + 0.8e-3


@pytest.mark.parametrize("threshold", [12e-3, -12e-3])
def test_large_offset_of_each_sign(threshold):
    record = ramp_record(0.0, threshold)
    value = measure(record)
    print(f"threshold {threshold * 1e3:+.1f} mV gives {value * 1e3:+.3f} mV")
    assert np.sign(value) == np.sign(threshold)
    assert threshold <= value <= threshold + 0.8e-3


def test_falling_ramp():
    record = ramp_record(-2e-3, 1e-3, rising=False)
    value = measure(record)
    answer = expected(record[0], record[2], 1e-3, rising=False) + 2e-3
    assert value == pytest.approx(answer, abs=1e-6)
    assert 2.2e-3 <= value <= 3e-3


def test_decision_is_read_at_its_own_edge():
    time, clk, flash_input, comparator = ramp_record(0.0, 0.0)
    edge, level, direction = transition(time, clk, flash_input, comparator, LEVEL, 44e-9, READ_DELAY)
    assert direction == 1
    assert level > 0
    assert np.interp(edge - PERIOD, time, flash_input) <= 0


def test_zero_level_is_a_time_average():
    time = np.arange(0, 16e-9 + STEP, STEP)
    signal = 2e-3 + 1e-3 * np.sin(2 * np.pi * 375e6 * time)
    assert window_mean(time, signal, 0, 16e-9) == pytest.approx(2e-3, abs=2e-6)


def test_no_transition_fails():
    record = ramp_record(0.0, 30e-3)
    with pytest.raises(ResidualError, match="7-to-8"):
        measure(record)


def test_flip_against_the_ramp_fails():
    time, clk, flash_input, comparator = ramp_record(0.0, 0.0)
    with pytest.raises(ResidualError):
        measure((time, clk, flash_input, VDD - comparator))


@pytest.mark.parametrize("damage", ["nan", "short", "empty", "window"])
def test_garbled_record_fails(damage):
    time, clk, flash_input, comparator = ramp_record(0.0, 1e-3)
    if damage == "nan":
        flash_input = flash_input.copy()
        flash_input[5000] = np.nan
    elif damage == "short":
        comparator = comparator[:-10]
    elif damage == "empty":
        time = clk = flash_input = comparator = np.array([])
    with pytest.raises(ResidualError):
        if damage == "window":
            residual(time, clk, flash_input, comparator, LEVEL, (20e-9, 200e-9), 44e-9, READ_DELAY)
        else:
            measure((time, clk, flash_input, comparator))


def reset_and_done(time, release, done_edge):
    reset = np.where(time > release, VDD, 0.0)
    edges = edges_of(time)
    done_at = edges[edges > release][done_edge - 1] + 0.2e-9
    return reset, np.where(time > done_at, VDD, 0.0)


def test_cal_cycles_known_answer():
    time = np.arange(0, 260e-9, STEP)
    for count in (120, 121):
        reset, done = reset_and_done(time, 2e-9, count)
        assert cal_cycles(time, clock(time), reset, done, LEVEL) == count


def test_cal_cycles_counts_from_the_last_release():
    time = np.arange(0, 300e-9, STEP)
    reset, done = reset_and_done(time, 40e-9, 120)
    reset[(time > 2e-9) & (time < 20e-9)] = VDD
    assert cal_cycles(time, clock(time), reset, done, LEVEL) == 120


def test_cal_cycles_without_done_or_release_fails():
    time = np.arange(0, 100e-9, STEP)
    reset = np.where(time > 2e-9, VDD, 0.0)
    with pytest.raises(ResidualError):
        cal_cycles(time, clock(time), reset, np.zeros_like(time), LEVEL)
    with pytest.raises(ResidualError):
        cal_cycles(time, clock(time), np.zeros_like(time), reset, LEVEL)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cal_post.py")], env=environment, capture_output=True, text=True)


def test_post_fails_without_record(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "residual_mv" not in done.stdout


def test_post_fails_on_garbled_record(tmp_path):
    (tmp_path / "cal_wave.txt").write_text(" time v(clk) vd\n 0 0 x\n 1e-9 1.2 0\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "residual_mv" not in done.stdout


def calibration_record(path, offset, threshold, unit=1.05e-3, half=1.0, half_edge=72):
    """Search, zero-input windows and ramp as the cal bench makes them, with an ideal path.

    A code moves the flash input by 2 unit and the half step by half x unit.
    """
    time = np.arange(0, 228e-9, STEP)
    edges = edges_of(time)
    edge = {number: edges[number] for number in range(1, 100)}

    # search as the logic runs it
    code, changes = 16, [(0.0, 16)]
    for bit in range(4, -1, -1):
        start = 4 + 12 * (4 - bit)
        code |= 1 << bit
        changes.append((edge[start] + 0.2e-9, code))
        if offset + (2 * code - 31) * unit > threshold:
            code &= ~(1 << bit)
    changes.append((edge[64] + 0.2e-9, code))
    codes = np.zeros(time.size, dtype=int)
    for at, value in changes:
        codes[time >= at] = value
    centring = np.where(time > edge[half_edge] + 0.2e-9, 1.0, 0.0)

    # path and comparator
    ramp = np.clip((2 * time - 162e-9 - 226e-9) / 64e-9, -1, 1) * 8e-3
    flash_input = offset + (2 * codes - 31) * unit + half * unit * centring + np.where(time > 162e-9, ramp, 0.0)
    columns = {
        "v(clk)": clock(time),
        "v(rst_n)": np.where(time > 2e-9, VDD, 0.0),
        "vd": flash_input,
        "v(comp_mid)": latch(time, flash_input, threshold),
        "v(trim_half)": VDD * centring,
        "v(cal_short)": np.where(time > edge[64] + 0.2e-9, 0.0, VDD),
        "v(cal_done)": np.where(time > edge[72] + 0.2e-9, VDD, 0.0),
    }
    for bit in range(4, -1, -1):
        columns[f"v(trim{bit})"] = VDD * ((codes >> bit) & 1)
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(path, table, header=" ".join(names), comments=" ")

    zero = offset + (2 * code - 31) * unit + half * unit
    searched = edges[(edges >= edge[84] - 1e-12) & (np.interp(edges, time, flash_input) > threshold)]
    at_transition = np.interp(searched[0], time, flash_input)
    return {"cal_cycles": 72, "step_mv": 2 * unit * 1e3, "untrimmed_mv": (offset + unit) * 1e3,
            "half_step_mv": half * unit * 1e3, "uncentred_mv": abs(at_transition - zero + half * unit) * 1e3,
            "residual_mv": abs(at_transition - zero) * 1e3}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.mark.parametrize("offset", [-22e-3, 9e-3])
def test_post_known_answer(tmp_path, offset):
    answer = calibration_record(tmp_path / "cal_wave.txt", offset, 1.5e-3)
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name, value in answer.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name
    # within one trim step (2.1 mV) and one ramp increment (0.5 mV) before the half step,
    # and within half a step and the increment after it
    assert found["uncentred_mv"] < 2.6
    assert found["residual_mv"] < 1.6


def test_post_half_step_keeps_its_sign(tmp_path):
    calibration_record(tmp_path / "cal_wave.txt", -22e-3, 1.5e-3, half=-1.0)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["half_step_mv"] == pytest.approx(-1.05, abs=1e-3)


def test_post_fails_on_an_early_half_step(tmp_path):
    calibration_record(tmp_path / "cal_wave.txt", -22e-3, 1.5e-3, half_edge=66)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "half step" in done.stderr
    assert "residual_mv" not in done.stdout
