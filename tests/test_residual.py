"""Residual offset and calibration timing measurement"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.residual import ResidualError, cal_cycles, centred_residual, edge_mean, residual, transition, window_mean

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


def hysteretic_latch(time, flash_input, threshold, band):
    """Mid-scale comparator that keeps its last decision within band of its threshold."""
    output = np.zeros_like(time)
    decision = False
    for edge in edges_of(time):
        value = np.interp(edge, time, flash_input)
        decision = value > threshold - band if decision else value > threshold + band
        output[time >= edge + LATCH_DELAY] = VDD * decision
    return output


def triangle_record(zero, threshold, band=0.0, rising_first=True, span=6e-3, peak=84.5e-9):
    """Zero input up to 40 ns, then a step to -span, a ramp to +span at peak and back."""
    time = np.arange(0, 132e-9, STEP)
    sign = 1 if rising_first else -1
    shape = 1 - 2 * np.abs(time - peak) / (peak - 40e-9)
    flash_input = zero + np.where(time > 40e-9, sign * span * shape, 0.0)
    return time, clock(time), flash_input, hysteretic_latch(time, flash_input, threshold, band)


def measure_centred(record, peak_edge=85.025e-9):
    time, clk, flash_input, comparator = record
    return centred_residual(time, clk, flash_input, comparator, LEVEL, (20e-9, 36e-9), 44e-9, peak_edge, READ_DELAY)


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


def first_crossings(time, flash_input, threshold, band):
    """Inputs at the first edge above threshold + band before the peak and below threshold - band after it."""
    edges = edges_of(time)
    edges = edges[edges >= 44e-9]
    inputs = np.interp(edges, time, flash_input)
    top = np.argmax(inputs)
    up = inputs[:top][inputs[:top] > threshold + band][0]
    down = inputs[top:][inputs[top:] <= threshold - band][0]
    return up, down


@pytest.mark.parametrize("band", [0.0, 0.9e-3])
def test_centred_known_answer(band):
    record = triangle_record(1e-3, 2.2e-3, band)
    reading = measure_centred(record)
    up, down = first_crossings(record[0], record[2], 2.2e-3, band)
    print(f"band {band * 1e3:.1f} mV: rising {reading.rising * 1e3:.3f}, falling {reading.falling * 1e3:.3f}, "
          f"mean {reading.mean * 1e3:.3f}, lag {reading.lag * 1e3:.3f} mV")
    assert reading.rising == pytest.approx(up - 1e-3, abs=1e-6)
    assert reading.falling == pytest.approx(down - 1e-3, abs=1e-6)

    # the mean holds the threshold within half a ramp increment (0.54 mV), the lag holds the band
    assert reading.mean == pytest.approx(1.2e-3, abs=0.3e-3)
    assert band <= reading.lag < band + 0.55e-3
    assert reading.rising > reading.falling


def test_centred_mean_cancels_the_band():
    plain = measure_centred(triangle_record(0.0, -1.5e-3))
    wide = measure_centred(triangle_record(0.0, -1.5e-3, band=1.2e-3))
    print(f"mean {plain.mean * 1e3:.3f} mV without the band, {wide.mean * 1e3:.3f} mV with it")
    assert wide.rising - plain.rising > 0.9e-3
    assert plain.falling - wide.falling > 0.9e-3
    assert wide.mean == pytest.approx(plain.mean, abs=0.3e-3)
    assert wide.lag - plain.lag == pytest.approx(1.2e-3, abs=0.55e-3)


def test_centred_swapped_ramp_fails():
    record = triangle_record(0.0, 0.5e-3, rising_first=False)
    with pytest.raises(ResidualError, match="rising ramp"):
        measure_centred(record)


def test_centred_inverted_comparator_fails():
    time, clk, flash_input, comparator = triangle_record(0.0, 0.5e-3)
    with pytest.raises(ResidualError):
        measure_centred((time, clk, flash_input, VDD - comparator))


def test_centred_without_falling_transition_fails():
    time, clk, flash_input, comparator = triangle_record(0.0, 0.5e-3)
    keep = time < 100e-9
    with pytest.raises(ResidualError, match="falling ramp"):
        measure_centred((time[keep], clk[keep], flash_input[keep], comparator[keep]))


def test_centred_threshold_above_the_peak_fails():
    with pytest.raises(ResidualError, match="rising ramp"):
        measure_centred(triangle_record(0.0, 7e-3))


@pytest.mark.parametrize("damage", ["nan", "short", "peak"])
def test_centred_garbled_record_fails(damage):
    time, clk, flash_input, comparator = triangle_record(0.0, 0.5e-3)
    peak_edge = 85.025e-9
    if damage == "nan":
        comparator = comparator.copy()
        comparator[9000] = np.nan
    elif damage == "short":
        flash_input = flash_input[:-1]
    else:
        peak_edge = 40e-9
    with pytest.raises(ResidualError):
        measure_centred((time, clk, flash_input, comparator), peak_edge)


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


def test_zero_level_at_the_edges():
    print("a dip at each clock edge moves the edge mean and not the time average")
    time = np.arange(0, 16e-9 + STEP, STEP)
    clk = clock(time)
    dip = np.zeros_like(time)
    for edge in edges_of(time):
        dip -= 0.5e-3 * np.exp(-((time - edge) / 0.2e-9) ** 2)
    signal = 2e-3 + dip
    assert edge_mean(time, clk, signal, LEVEL, 0, 16e-9) == pytest.approx(1.5e-3, abs=2e-5)
    assert window_mean(time, signal, 0, 16e-9) > 1.9e-3


def test_zero_level_without_edges_fails():
    print("a window with no clock edge")
    time = np.arange(0, 16e-9 + STEP, STEP)
    with pytest.raises(ResidualError, match="no clock edge"):
        edge_mean(time, np.zeros_like(time), np.zeros_like(time), LEVEL, 0, 16e-9)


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


def calibration_record(path, offset, threshold, unit=1.05e-3, half=1.0, half_edge=72, band=0.0):
    """Search, zero-input windows and ramp as the cal bench makes them, with an ideal path.

    A code moves the flash input by 2 unit and the half step by half x unit. The
    comparator keeps its last decision within band of its threshold on the ramp.
    """
    time = np.arange(0, 230e-9, STEP)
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
    ramp = (1 - 2 * np.abs(time - 197.5e-9) / 35.5e-9) * 6e-3
    flash_input = offset + (2 * codes - 31) * unit + half * unit * centring + np.where(time > 162e-9, ramp, 0.0)
    columns = {
        "v(clk)": clock(time),
        "v(rst_n)": np.where(time > 2e-9, VDD, 0.0),
        "vd": flash_input,
        "v(comp_mid)": hysteretic_latch(time, flash_input, threshold, band),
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
    inputs = np.interp(edges, time, flash_input)
    rising = inputs[84:98][inputs[84:98] > threshold + band][0] - zero
    falling = inputs[98:113][inputs[98:113] <= threshold - band][0] - zero
    mean = (rising + falling) / 2
    return {"cal_cycles": 72, "step_mv": 2 * unit * 1e3, "untrimmed_mv": (offset + unit) * 1e3,
            "half_step_mv": half * unit * 1e3, "residual_rising_mv": rising * 1e3, "residual_falling_mv": falling * 1e3,
            "residual_lag_mv": (rising - falling) / 2 * 1e3, "uncentred_mv": abs(mean + half * unit) * 1e3,
            "residual_mv": abs(mean) * 1e3}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.mark.parametrize("offset, band", [(-22e-3, 0.0), (9e-3, 0.0), (9e-3, 0.8e-3)])
def test_post_known_answer(tmp_path, offset, band):
    answer = calibration_record(tmp_path / "cal_wave.txt", offset, 1.5e-3, band=band)
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name, value in answer.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name
    # within one trim step (2.1 mV) and half a ramp increment (0.34 mV) before the half step,
    # and within half a step and half the increment after it
    assert found["uncentred_mv"] < 2.45
    assert found["residual_mv"] < 1.4
    assert found["residual_rising_mv"] > found["residual_falling_mv"]
    assert band * 1e3 <= found["residual_lag_mv"] < band * 1e3 + 0.68


def test_post_fails_without_falling_ramp(tmp_path):
    calibration_record(tmp_path / "cal_wave.txt", 9e-3, 1.5e-3)
    path = tmp_path / "cal_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: 1 + int(205e-9 / STEP)]) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "falling ramp" in done.stderr
    assert "residual_mv" not in done.stdout


def test_post_fails_on_a_swapped_ramp(tmp_path):
    calibration_record(tmp_path / "cal_wave.txt", 9e-3, 1.5e-3)
    path = tmp_path / "cal_wave.txt"
    table = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    zero = table[(table[:, 0] > 152e-9) & (table[:, 0] < 160e-9), 3].mean()
    after = table[:, 0] > 162e-9
    table[after, 3] = 2 * zero - table[after, 3]
    table[:, 4] = hysteretic_latch(table[:, 0], table[:, 3], 1.5e-3, 0.0)
    np.savetxt(path, table, header=header.strip(), comments=" ")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "rising ramp" in done.stderr
    assert "residual_mv" not in done.stdout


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
