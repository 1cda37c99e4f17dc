"""Settling of a clocked level after a step"""

import numpy as np



class SettleError(ValueError):
    pass


def settled_error(time, signal, instants, end, period):
    """Signal at instants less the settled waveform there.

    The settled waveform is the last whole period before end, repeated backward,
    so a residue that repeats every period is not counted as error.
    """
    reference_start = end - period
    reference = reference_start + np.mod(np.asarray(instants, dtype=float) - reference_start, period)
    return np.interp(instants, time, signal) - np.interp(reference, time, signal)


def final_level(time, signal, end, period):
    """Time average over the last whole period before end."""
    time = np.asarray(time, dtype=float)
    if end - period < time[0] or end > time[-1]:
        raise SettleError(f"the record does not cover {(end - period) * 1e9:.2f} to {end * 1e9:.2f} ns")
    grid = np.linspace(end - period, end, 4001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / period)


def settle_time(time, signal, start, end, period, limit, hold, step=5e-12):
    """Time after start from which the signal stays within limit of its settled waveform.

    The settled waveform is the last whole period before end, repeated backward,
    so a residue that repeats every period is not counted as error. The signal
    must then stay within limit for at least hold before that last period.
    Returns the settle time and the largest error after start.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    reference_start = end - period
    if start < time[0] or end > time[-1]:
        raise SettleError(f"the record does not cover {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    if reference_start - hold <= start:
        raise SettleError(f"the window from {start * 1e9:.2f} ns is shorter than one period and the hold")

    # error against the settled waveform
    grid = np.arange(start, reference_start, step)
    error = settled_error(time, signal, grid, end, period)

    # last point outside the limit
    outside = np.nonzero(np.abs(error) > limit)[0]
    settle = grid[outside[-1]] + step - start if outside.size else 0.0
    if start + settle > reference_start - hold:
        raise SettleError(f"the step at {start * 1e9:.2f} ns is still {abs(error[outside[-1]]) * 1e3:.3f} mV off "
                          f"{(reference_start - start) * 1e9:.2f} ns after it, so it never settles within "
                          f"{limit * 1e3:.2f} mV")
    return settle, float(np.max(np.abs(error)))
