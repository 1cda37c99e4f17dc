"""Calibration figures from the cal bench record"""

from dataclasses import dataclass

import numpy as np

from . import waveform


class ResidualError(ValueError):
    pass


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ResidualError("the record holds fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ResidualError("the time axis is not finite and rising")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ResidualError("a signal does not match the time axis")
        if not np.all(np.isfinite(signal)):
            raise ResidualError("a signal holds a value that is not finite")
        arrays.append(signal)
    return time, arrays


def rising_edges(time, signal, level):
    """Times at which signal crosses level upward, interpolated."""
    time, (signal,) = _check(time, signal)
    return waveform.rising_edges(time, signal, level)


def window_mean(time, signal, start, stop):
    """Time average of signal from start to stop."""
    time, (signal,) = _check(time, signal)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ResidualError(f"the window {start:g} to {stop:g} s is not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def code_at(time, bits, at, level):
    """Value of a bus given as MSB-first analog bit waveforms."""
    code = 0
    for bit in bits:
        time, (bit,) = _check(time, bit)
        code = 2 * code + int(np.interp(at, time, bit) > level)
    return code


def clock_edges_after(time, clock, reset, level):
    """Clock rising edges after the last release of an active-low reset."""
    releases = rising_edges(time, reset, level)
    if releases.size == 0:
        raise ResidualError("reset is never released")
    edges = rising_edges(time, clock, level)
    edges = edges[edges > releases[-1]]
    if edges.size < 2:
        raise ResidualError("the clock does not run after reset")
    return releases[-1], edges


def cal_cycles(time, clock, reset, done, level):
    """Clock edges from reset release up to the rise of done."""
    release, edges = clock_edges_after(time, clock, reset, level)
    rises = rising_edges(time, done, level)
    rises = rises[rises > release]
    if rises.size == 0:
        raise ResidualError("calibration never finishes")
    return int(np.count_nonzero(edges <= rises[0]))


def transition(time, clock, flash_input, comparator, level, start, read_delay, stop=None):
    """Flash input at the first decision after start that differs from the first one.

    A decision is taken at a rising clock edge and read read_delay later. The
    ramp must move the flash input towards the side that the comparator turns to,
    otherwise the flip is not a transition of the ramp and an error is raised.
    Edges from stop on are left out. Returns (edge time, flash input at that
    edge, direction of the flip).
    """
    time, (clock, flash_input, comparator) = _check(time, clock, flash_input, comparator)
    edges = rising_edges(time, clock, level)
    edges = edges[(edges >= start) & (edges + read_delay <= time[-1])]
    if stop is not None:
        edges = edges[edges < stop]
    if edges.size < 2:
        raise ResidualError("no decisions in the ramp")
    bits = np.interp(edges + read_delay, time, comparator) > level
    inputs = np.interp(edges, time, flash_input)
    flips = np.nonzero(bits != bits[0])[0]
    if flips.size == 0:
        raise ResidualError("no 7-to-8 transition: the mid-scale comparator never flips in the ramp")
    index = flips[0]
    direction = 1 if bits[index] else -1
    if np.sign(inputs[index] - inputs[0]) != direction:
        raise ResidualError("the mid-scale comparator flips against the ramp")
    return float(edges[index]), float(inputs[index]), direction


def residual(time, clock, flash_input, comparator, level, zero_window, start, read_delay):
    """Flash input at the mid-scale transition minus its mean with zero input, in volts."""
    zero = window_mean(time, flash_input, *zero_window)
    if start < zero_window[1]:
        raise ResidualError("the ramp search starts inside the zero-input window")
    _, at_transition, _ = transition(time, clock, flash_input, comparator, level, start, read_delay)
    return at_transition - zero


@dataclass(frozen=True)
class Reading:
    """Transitions of a rising and a falling ramp, relative to the zero-input level."""

    rising: float
    falling: float

    @property
    def mean(self):
        return (self.rising + self.falling) / 2

    @property
    def lag(self):
        return (self.rising - self.falling) / 2


def edge_mean(time, clock, signal, level, start, stop):
    """Mean of signal at the rising clock edges from start to stop."""
    time, (clock, signal) = _check(time, clock, signal)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ResidualError(f"the window {start:g} to {stop:g} s is not inside the record")
    edges = rising_edges(time, clock, level)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise ResidualError(f"no clock edge from {start:g} to {stop:g} s")
    return float(np.mean(np.interp(edges, time, signal)))


def centred_residual(time, clock, flash_input, comparator, level, zero_window, start, peak, read_delay):
    """Mid-scale transition on a ramp that rises from start and falls from peak.

    The rising transition is searched from start up to peak and the falling one
    from peak on. Their mean is the residual, free of the comparator's lag and
    of any memory of its earlier decisions, and half their difference is the lag.
    """
    # Take the zero level at the clock edges, where the transitions are read,
    # because the latches' kickback leaves the edge samples below the time average.
    zero = edge_mean(time, clock, flash_input, level, *zero_window)
    if start < zero_window[1]:
        raise ResidualError("the ramp search starts inside the zero-input window")
    if not start < peak:
        raise ResidualError("the ramp's peak is not after its start")
    try:
        _, up, direction = transition(time, clock, flash_input, comparator, level, start, read_delay, stop=peak)
    except ResidualError as error:
        raise ResidualError(f"rising ramp: {error}") from error
    if direction != 1:
        raise ResidualError("rising ramp: the mid-scale comparator turns low")
    try:
        _, down, direction = transition(time, clock, flash_input, comparator, level, peak, read_delay)
    except ResidualError as error:
        raise ResidualError(f"falling ramp: {error}") from error
    if direction != -1:
        raise ResidualError("falling ramp: the mid-scale comparator turns high")
    return Reading(up - zero, down - zero)
