"""Coherent-record spectrum figures"""

import numpy as np

from .waveform import rising_edges

FULL_SCALE_CODES = 8.0


class SpectrumError(ValueError):
    pass


def sample_codes(time, bits, clock, vdd, delay, count, start):
    """Codes read from output bits at each rising clock edge after start, plus delay.

    bits is a list of waveforms, most significant first. Each bit is taken as 1 above vdd/2.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise SpectrumError("time must be a rising vector")
    half = vdd / 2
    edges = [edge for edge in rising_edges(time, clock, half) if edge >= start]
    if len(edges) < count:
        raise SpectrumError(f"only {len(edges)} rising clock edges after {start:g} s, {count} wanted")
    moments = np.array(edges[:count]) + delay
    if moments[-1] > time[-1]:
        raise SpectrumError("the last sample lies after the record")
    codes = np.zeros(count, dtype=int)
    for bit in bits:
        level = np.interp(moments, time, np.asarray(bit, dtype=float))
        codes = codes * 2 + (level > half)
    return codes


def tone_figures(codes, tone_bin):
    """SNDR in dB and tone level in dBFS of a coherent record of 4-bit offset-binary codes."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.number) or np.any(codes != np.round(codes)):
        raise SpectrumError("codes must be a vector of whole numbers")
    if codes.size and (codes.min() < 0 or codes.max() > 15):
        raise SpectrumError("a 4-bit code lies in 0 to 15")
    return record_figures(codes, tone_bin)


def record_figures(values, tone_bin):
    """SNDR in dB and tone level in dBFS of a coherent record in LSB.

    Full scale is a sine of 8 LSB amplitude. Every bin but DC and the tone's counts as noise
    and distortion.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 16 or values.size % 2:
        raise SpectrumError("a record is an even number of values, 16 or more")
    size = values.size
    if not 0 < tone_bin < size // 2:
        raise SpectrumError(f"tone bin {tone_bin} is outside 1 to {size // 2 - 1}")
    power = bin_power(values)
    peak = int(np.argmax(power[1:])) + 1
    if peak != tone_bin:
        raise SpectrumError(f"the largest tone is in bin {peak}, not {tone_bin}")
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    sndr = np.inf if rest == 0 else 10 * np.log10(signal / rest)
    return float(sndr), float(20 * np.log10(np.sqrt(2 * signal) / FULL_SCALE_CODES))


def bin_power(values):
    """One-sided power of each bin, DC removed, as the mean square of its sine."""
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:values.size // 2] *= 2
    return power / values.size ** 2


def sine_fit(time, value, frequency):
    """Amplitude, phase and offset of the least-squares sine at a known frequency."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 8:
        raise SpectrumError("a fit needs at least 8 matching points")
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time), np.ones_like(time)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)
