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
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not header or not rows:
        raise WaveformError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: ragged rows")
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
