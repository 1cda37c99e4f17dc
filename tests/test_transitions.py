"""Tests of the ramp threshold extraction."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.transitions import (  # noqa: E402
    TransitionError, decisions, peak, read_columns, rms, sample, static_threshold, threshold, worst)


def ramp_and_bits(level):
    ramp = np.arange(-100, 101) * 1e-3
    return ramp, ramp > level


def test_known_threshold():
    print("known threshold at +37.3 mV")
    ramp, bits = ramp_and_bits(37.3e-3)
    assert threshold(ramp, bits) == pytest.approx(37.5e-3, abs=1e-9)


def test_negative_threshold_keeps_its_sign():
    print("known threshold at -61.2 mV")
    ramp, bits = ramp_and_bits(-61.2e-3)
    assert threshold(ramp, bits) == pytest.approx(-61.5e-3, abs=1e-9)


def test_falling_edge_raises():
    print("inverted decisions")
    ramp, bits = ramp_and_bits(20e-3)
    with pytest.raises(TransitionError, match="high to low"):
        threshold(ramp, ~bits)


def test_missing_transition_raises():
    print("comparator stuck low")
    ramp = np.linspace(-0.1, 0.1, 50)
    with pytest.raises(TransitionError, match="no transition"):
        threshold(ramp, np.zeros(50, dtype=bool))


def test_double_transition_raises():
    print("bubble in the decisions")
    ramp, bits = ramp_and_bits(0.0)
    bits[150] = False
    with pytest.raises(TransitionError, match="3 transitions"):
        threshold(ramp, bits)


def test_falling_ramp_raises():
    print("ramp that falls")
    ramp, bits = ramp_and_bits(0.0)
    with pytest.raises(TransitionError, match="monotonically"):
        threshold(ramp[::-1], bits)


def test_decisions_and_midrail():
    print("logic levels at 1.2 V")
    assert list(decisions([0.01, 1.19, 0.1], 1.2)) == [False, True, False]
    with pytest.raises(TransitionError, match="between the rails"):
        decisions([0.0, 0.6, 1.2], 1.2)


def test_worst_in_both_orders():
    print("worst of unequal errors")
    assert worst([1e-3, -3e-3]) == (1, -3e-3)
    assert worst([-3e-3, 1e-3]) == (0, -3e-3)
    assert worst([2e-3, 0.5e-3]) == (0, 2e-3)
    assert worst([0.5e-3, 2e-3]) == (1, 2e-3)


def test_rms_known_answer():
    print("rms of 3 and 4")
    assert rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(TransitionError):
        rms([])
    with pytest.raises(TransitionError):
        rms([1.0, float("nan")])


def test_sample_interpolates_and_bounds():
    print("interpolation inside and outside the record")
    time = np.array([0.0, 1.0, 2.0])
    assert sample(time, [0.0, 2.0, 4.0], [0.5, 1.5]) == pytest.approx([1.0, 3.0])
    with pytest.raises(TransitionError):
        sample(time, [0.0, 2.0, 4.0], [2.5])


def test_read_columns(tmp_path):
    print("well-formed, missing and garbled records")
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1 3 4\n2 5 6\n")
    assert read_columns(good, 3)[:, 2] == pytest.approx([2, 4, 6])

    with pytest.raises(TransitionError, match="cannot read"):
        read_columns(tmp_path / "absent.txt", 3)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a) v(b)\n0 1 2\n1 x 4\n2 5 6\n")
    with pytest.raises(TransitionError, match="not a number"):
        read_columns(garbled, 3)

    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1 2\n1 3\n2 5 6\n")
    with pytest.raises(TransitionError, match="columns"):
        read_columns(short, 3)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(TransitionError, match="no data"):
        read_columns(empty, 3)


def triangle(step, count=101, offset=0.0):
    """Rising then falling ramp in `step` volts a sample, the falling samples moved by `offset`."""
    rising = (np.arange(count) - count // 2) * step
    falling = rising[-1] - step / 2 + offset - np.arange(1, count) * step
    return np.concatenate([rising, falling]), count - 1


def comparator(ramp, top, level, lag):
    """Decisions of a comparator that reads the ramp `lag` volts late in each direction."""
    bits = np.empty(ramp.size, dtype=bool)
    bits[: top + 1] = ramp[: top + 1] > level + lag
    bits[top + 1:] = ramp[top + 1:] > level - lag
    return bits


def test_known_threshold_on_falling_ramp():
    print("known threshold at -22.4 mV on a falling ramp")
    ramp = np.arange(100, -101, -1) * 1e-3
    assert threshold(ramp, ramp > -22.4e-3, rising=False) == pytest.approx(-22.5e-3, abs=1e-9)


def test_low_to_high_on_falling_ramp_raises():
    print("inverted decisions on a falling ramp")
    ramp = np.arange(100, -101, -1) * 1e-3
    with pytest.raises(TransitionError, match="low to high"):
        threshold(ramp, ramp < 10e-3, rising=False)


def test_rising_ramp_given_as_falling_raises():
    print("rising ramp read as a falling one")
    ramp, bits = ramp_and_bits(5e-3)
    with pytest.raises(TransitionError, match="fall monotonically"):
        threshold(ramp, bits, rising=False)


def test_peak_of_triangle():
    print("peak of a rising and falling ramp")
    ramp, top = triangle(3e-3)
    assert peak(ramp) == top
    with pytest.raises(TransitionError, match="both rise and fall"):
        peak(ramp[: top + 1])
    with pytest.raises(TransitionError, match="both rise and fall"):
        peak(ramp[top:])
    dip = ramp.copy()
    dip[10] = dip[12]
    with pytest.raises(TransitionError, match="monotonically"):
        peak(dip)
    flat = ramp.copy()
    flat[top + 5] = flat[top + 4]
    with pytest.raises(TransitionError, match="monotonically"):
        peak(flat)


def test_mean_cancels_known_lag():
    print("threshold at +41.3 mV read 1.1 mV late in each direction, 3 mV steps")
    ramp, top = triangle(3e-3, offset=-2.2e-3)
    bits = comparator(ramp, top, 41.3e-3, 1.1e-3)
    up = threshold(ramp[: top + 1], bits[: top + 1])
    down = threshold(ramp[top:], bits[top:], rising=False)
    assert up - down > 1.5e-3
    mean, lag = static_threshold(ramp, bits)
    assert mean == pytest.approx(41.3e-3, abs=0.75e-3 + 1e-9)
    assert lag == pytest.approx(1.1e-3, abs=0.75e-3 + 1e-9)


def test_mean_over_many_levels_resolves_half_a_step():
    print("sweep of thresholds, lag 1.1 mV, falling grid aligned to the lag")
    step, lag = 3e-3, 1.1e-3
    ramp, top = triangle(step, offset=-2 * lag)
    levels = np.linspace(-60e-3, 60e-3, 241)
    errors = np.array([static_threshold(ramp, comparator(ramp, top, level, lag))[0] - level for level in levels])
    assert np.max(np.abs(errors)) <= step / 4 + 1e-9
    assert np.sqrt(np.mean(errors**2)) == pytest.approx(step / (4 * np.sqrt(3)), rel=0.1)


def test_negative_lag_reads_as_negative():
    print("decisions that lead the ramp by 1.2 mV")
    ramp, top = triangle(3e-3)
    mean, lag = static_threshold(ramp, comparator(ramp, top, -30.1e-3, -1.2e-3))
    assert mean == pytest.approx(-30.1e-3, abs=0.75e-3 + 1e-9)
    assert lag < -0.4e-3


def test_static_threshold_rejects_swapped_decisions():
    print("inverted comparator and swapped ramp halves")
    ramp, top = triangle(3e-3)
    bits = comparator(ramp, top, 12.0e-3, 1.0e-3)
    with pytest.raises(TransitionError, match="rising ramp: transition from high to low"):
        static_threshold(ramp, ~bits)
    swapped = np.concatenate([bits[top:], bits[:top]])
    with pytest.raises(TransitionError):
        static_threshold(ramp, swapped)
    with pytest.raises(TransitionError, match="differ in length"):
        static_threshold(ramp, bits[:-1])


def flash_record(path, thresholds, lag, rows=None):
    """Write a flash bench record whose comparators switch at known levels, `lag` volts late."""
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
    import flash_post

    time = np.arange(0, 507.5e-9 + 1e-12, 0.1e-9)
    top_time, hold, slope, start = 254e-9, 1.5e-9, 1.5e6, -0.189
    ramp = np.where(time < 2e-9, start, start + slope * (time - 2e-9))
    ramp = np.where(time > top_time, -start, ramp)
    ramp = np.where(time > top_time + hold, -start - slope * (time - top_time - hold), ramp)

    # hold each decision from one read to the next
    edges = flash_post.FIRST_EDGE + flash_post.PERIOD * np.arange(0, 254)
    seen = np.interp(edges + flash_post.INPUT_DELAY, time, ramp)
    rising = np.concatenate([[True], np.diff(seen) > 0])
    columns = [time, ramp]
    for level in thresholds:
        decided = np.where(rising, seen > level + lag, seen > level - lag)
        index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, edges.size - 1)
        columns.append(np.where(decided[index], 1.2, 0.0))
    columns.append(np.full(time.size, 1.2))
    table = np.column_stack(columns)[: rows]
    names = ["time", "v(inp)-v(inn)"] + [f"v(t{index})" for index in range(1, 16)] + ["v(vdd)"]
    np.savetxt(path, table, header=" ".join(names), comments="")
    return flash_post


def test_flash_record_gives_known_thresholds(tmp_path):
    print("flash record with known thresholds, 1.1 mV of lag")
    ideal = (np.arange(1, 16) - 8) * 23.4375e-3
    known = ideal + np.linspace(-4e-3, 3e-3, 15)
    flash_post = flash_record(tmp_path / "flash_ramp.txt", known, 1.1e-3)
    measured, lags = flash_post.thresholds(tmp_path / "flash_ramp.txt")
    assert measured == pytest.approx(known, abs=0.75e-3 + 1e-9)
    assert lags == pytest.approx(np.full(15, 1.1e-3), abs=0.75e-3 + 1e-9)


def test_flash_record_cut_short_fails(tmp_path):
    print("flash record that ends before the falling ramp")
    ideal = (np.arange(1, 16) - 8) * 23.4375e-3
    flash_post = flash_record(tmp_path / "flash_ramp.txt", ideal, 1.1e-3, rows=2500)
    with pytest.raises(TransitionError, match="both rise and fall"):
        flash_post.thresholds(tmp_path / "flash_ramp.txt")


def test_flash_record_missing_or_garbled_fails(tmp_path):
    print("missing and garbled flash records")
    ideal = (np.arange(1, 16) - 8) * 23.4375e-3
    flash_post = flash_record(tmp_path / "flash_ramp.txt", ideal, 1.1e-3)
    with pytest.raises(TransitionError, match="cannot read"):
        flash_post.thresholds(tmp_path / "absent.txt")
    lines = (tmp_path / "flash_ramp.txt").read_text().splitlines()
    lines[3000] = lines[3000].replace(" ", " nan ", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TransitionError):
        flash_post.thresholds(tmp_path / "garbled.txt")


def test_flash_record_beyond_the_ramp_fails(tmp_path):
    print("comparator 15 above the top of the ramp")
    known = (np.arange(1, 16) - 8) * 23.4375e-3
    known[14] = 0.195
    flash_post = flash_record(tmp_path / "flash_ramp.txt", known, 1.1e-3)
    with pytest.raises(TransitionError, match="t15: rising ramp: no transition"):
        flash_post.thresholds(tmp_path / "flash_ramp.txt")
