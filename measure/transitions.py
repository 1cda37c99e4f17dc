"""Comparator threshold extraction from a sampled ramp."""

import math

import numpy as np

from .waveform import WaveformError, read_wrdata


class TransitionError(ValueError):
    """Raised when a ramp record cannot give a clean threshold."""


def read_columns(path, columns):
    """Read a wrdata table with a header line and exactly `columns` numeric columns."""
    try:
        table = read_wrdata(path)
    except WaveformError as error:
        raise TransitionError(str(error)) from error
    if len(table) != columns:
        raise TransitionError(f"{path} does not have {columns} columns on every row")
    return np.column_stack(list(table.values()))


def sample(time, values, instants):
    """Interpolate `values` at `instants`, which must lie inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise TransitionError("time axis is not strictly increasing")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise TransitionError("sampling instant outside the record")
    return np.interp(instants, time, values)


def decisions(levels, supply):
    """Turn sampled logic levels into bits and reject levels between the rails."""
    levels = np.asarray(levels, dtype=float)
    if not supply > 0:
        raise TransitionError("supply must be positive")
    if np.any((levels > 0.2 * supply) & (levels < 0.8 * supply)):
        raise TransitionError("a decision sits between the rails")
    return levels > 0.5 * supply


def threshold(ramp, bits, rising=True):
    """Input level where a comparator changes its decision on a monotonic ramp.

    On a rising ramp the decision must go from low to high exactly once, and on a
    falling ramp from high to low. The threshold is the midpoint of the two samples
    on either side of the change.
    """
    ramp = np.asarray(ramp, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if ramp.size != bits.size or ramp.size < 2:
        raise TransitionError("ramp and decisions differ in length")
    steps = np.diff(ramp) if rising else -np.diff(ramp)
    if np.any(steps <= 0):
        raise TransitionError(f"ramp does not {'rise' if rising else 'fall'} monotonically")

    # demand exactly one change, in the ramp's own direction
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if changes.size == 0:
        raise TransitionError("no transition")
    if changes.size > 1:
        raise TransitionError(f"{changes.size} transitions")
    index = changes[0]
    if rising and (bits[index] or not bits[index + 1]):
        raise TransitionError("transition from high to low on a rising ramp")
    if not rising and (not bits[index] or bits[index + 1]):
        raise TransitionError("transition from low to high on a falling ramp")
    return 0.5 * (ramp[index] + ramp[index + 1])


def peak(ramp):
    """Index of the single top of a ramp that rises strictly and then falls strictly."""
    ramp = np.asarray(ramp, dtype=float)
    if ramp.size < 3:
        raise TransitionError("ramp too short to rise and fall")
    top = int(np.argmax(ramp))
    if top == 0 or top == ramp.size - 1:
        raise TransitionError("ramp does not both rise and fall")
    if np.any(np.diff(ramp[: top + 1]) <= 0) or np.any(np.diff(ramp[top:]) >= 0):
        raise TransitionError("ramp does not rise and then fall monotonically")
    return top


def static_threshold(ramp, bits):
    """Threshold of a comparator on one rising and one falling ramp.

    Returns the mean of the two thresholds and half their difference. A lag in
    the comparator reads high on the rising ramp and low on the falling one by
    the same amount, so the mean cancels it and the half difference measures it.
    """
    ramp = np.asarray(ramp, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if ramp.size != bits.size:
        raise TransitionError("ramp and decisions differ in length")
    top = peak(ramp)
    try:
        up = threshold(ramp[: top + 1], bits[: top + 1], rising=True)
    except TransitionError as error:
        raise TransitionError(f"rising ramp: {error}") from error
    try:
        down = threshold(ramp[top:], bits[top:], rising=False)
    except TransitionError as error:
        raise TransitionError(f"falling ramp: {error}") from error
    return 0.5 * (up + down), 0.5 * (up - down)


def rms(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise TransitionError("no finite errors")
    return math.sqrt(float(np.mean(errors**2)))


def worst(errors):
    """Index and value of the error with the largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise TransitionError("no finite errors")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])
