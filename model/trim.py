"""Offset trim and its calibration"""

from .errors import ModelError

BITS = 5
MAJORITY = 3
VOTES = 4


def flash_dc(code, dc_at_15, step):
    """V(c) = V(15) + (c - 15) step: flash-input DC with the input shorted at trim code c."""
    return dc_at_15 + (code - 15) * step


def calibrate(dc_at_15, step, mid_threshold):
    """Trim code that the binary search settles on.

    From the MSB down, each bit is set and cleared again when comparator 8 decides high,
    that is when V(c) > th_8. A noiseless comparator gives 4 of 4 votes either way, so the
    majority of 3 and the tie rule do not come into play here.
    """
    if not step > 0:
        raise ModelError("the trim step must be positive: a higher code raises the flash input")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        votes = VOTES if flash_dc(trial, dc_at_15, step) > mid_threshold else 0
        if votes < MAJORITY:
            code = trial
    return code


def residual(dc_at_15, step, mid_threshold, half_step):
    """Residual offset V(c) + h - th_8 once the half step h is added to the calibrated code."""
    if not 0 < half_step < step:
        raise ModelError("the half step must lie between zero and one trim step, in the direction of a higher code")
    code = calibrate(dc_at_15, step, mid_threshold)
    return flash_dc(code, dc_at_15, step) + half_step - mid_threshold, code
