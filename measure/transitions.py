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


def threshold(ramp, bits):
    """Input level where a comparator on a rising ramp flips from low to high.

    The ramp must rise monotonically. The threshold is the midpoint of the last
    low and the first high sample.
    """
    ramp = np.asarray(ramp, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if ramp.size != bits.size or ramp.size < 2:
        raise TransitionError("ramp and decisions differ in length")
    if np.any(np.diff(ramp) <= 0):
        raise TransitionError("ramp does not rise monotonically")

    # demand exactly one low-to-high change
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if changes.size == 0:
        raise TransitionError("no transition")
    if changes.size > 1:
        raise TransitionError(f"{changes.size} transitions")
    index = changes[0]
    if bits[index] or not bits[index + 1]:
        raise TransitionError("transition from high to low on a rising ramp")
    return 0.5 * (ramp[index] + ramp[index + 1])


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
