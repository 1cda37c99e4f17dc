"""ngspice wrdata reader"""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Columns of a file written with wr_singlescale and wr_vecnames set.

    Raises WaveformError when the file is missing, empty, ragged or holds a non-number,
    or when a wanted column is absent.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise WaveformError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} does not have {len(header)} columns on every row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column {name} (has {', '.join(header)})")
    return columns


def rising_edges(time, signal, level):
    """Times at which a signal crosses level upward, interpolated between points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def falling_edges(time, signal, level):
    """Times at which a signal crosses level downward, interpolated between points."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -level)


def breakpoints(time, value, tolerance):
    """Indices of the samples that a piecewise-linear copy needs to stay within tolerance of every sample.

    Douglas-Peucker: a span between two kept samples is split at its sample farthest from the
    straight line between them until no sample is farther than tolerance.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise WaveformError("breakpoints need two or more samples of equal count")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("breakpoints need rising time")
    keep = np.zeros(time.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, time.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            split = first + 1 + worst
            keep[split] = True
            spans += [(first, split), (split, last)]
    return np.nonzero(keep)[0]
