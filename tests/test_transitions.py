"""Tests of the ramp threshold extraction."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.transitions import TransitionError, decisions, read_columns, rms, sample, threshold, worst  # noqa: E402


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
