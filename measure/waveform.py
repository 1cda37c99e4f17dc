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
