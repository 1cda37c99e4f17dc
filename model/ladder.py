"""Flash thresholds, DNL and INL"""

import numpy as np

from .errors import ModelError

COMPARATORS = 15
LSB = 0.0234375


def ideal(index):
    """x_i = (i - 8) LSB, comparator i = 1 to 15."""
    return (np.asarray(index, dtype=float) - 8) * LSB


def fill(measured):
    """All fifteen thresholds from those measured, in volts.

    th_i = offset + gain x_i + bow (x_i / x_15)^2, fitted by least squares to the
    measured comparators, which must be at least three with distinct |x_i| and x_i.
    Measured comparators keep their own thresholds.
    """
    if not measured:
        raise ModelError("no thresholds given")
    index = np.array(sorted(measured), dtype=int)
    if index.min() < 1 or index.max() > COMPARATORS:
        raise ModelError(f"comparators are numbered 1 to {COMPARATORS}")
    values = np.array([measured[i] for i in index], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("a threshold is not finite")
    if index.size == COMPARATORS:
        return values, ladder_terms(index, values)
    x = ideal(index)
    if index.size < 3 or np.unique(np.abs(x)).size < 2 or np.unique(x).size < 3:
        raise ModelError(f"comparators {list(index)} cannot fix the ladder's gain, offset and bow")
    terms = ladder_terms(index, values)
    thresholds = line(np.arange(1, COMPARATORS + 1), *terms)
    thresholds[index - 1] = values
    return thresholds, terms


def ladder_terms(index, values):
    """Offset (V), gain and bow (V) of the least-squares ladder through the thresholds."""
    x = ideal(index)
    basis = np.column_stack([np.ones_like(x), x, (x / ideal(COMPARATORS)) ** 2])
    (offset, gain, bow), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(offset), float(gain), float(bow)


def line(index, offset, gain, bow):
    x = ideal(index)
    return offset + gain * x + bow * (x / ideal(COMPARATORS)) ** 2


def check(thresholds):
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (COMPARATORS,):
        raise ModelError(f"{thresholds.size} thresholds given, {COMPARATORS} needed")
    if not np.all(np.isfinite(thresholds)):
        raise ModelError("a threshold is not finite")
    if np.any(np.diff(thresholds) <= 0):
        raise ModelError("the thresholds do not rise with the comparator number")
    return thresholds


def dnl(thresholds):
    """DNL_k = (th_(k+1) - th_k) / LSB - 1 for codes 1 to 14, in LSB."""
    return np.diff(check(thresholds)) / LSB - 1


def inl(thresholds):
    """INL_i = (th_i - x_i) / LSB against the ideal ladder, offset and gain included."""
    return (check(thresholds) - ideal(np.arange(1, COMPARATORS + 1))) / LSB


def quantise(values, thresholds):
    """code = number of thresholds below the input, 0 to 15."""
    thresholds = check(thresholds)
    return np.searchsorted(thresholds, np.asarray(values, dtype=float), side="left")
