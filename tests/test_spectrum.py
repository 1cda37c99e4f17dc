"""Spectrum and code sampling"""

import numpy as np
import pytest

from measure.spectrum import SpectrumError, record_figures, sample_codes, sine_fit, tone_figures

SIZE, BIN = 128, 15


def quantised(amplitude_lsb, phase=0.3):
    """An ideal flash record with thresholds at (i - 8) LSB."""
    n = np.arange(SIZE)
    x = amplitude_lsb * np.sin(2 * np.pi * BIN * n / SIZE + phase)
    return np.clip(np.floor(x) + 8, 0, 15).astype(int)


def test_ideal_flash_at_080_full_scale():
    sndr, level = tone_figures(quantised(6.4), BIN)
    print(f"ideal 4-bit: {sndr:.2f} dB, {level:.2f} dBFS")
    assert sndr == pytest.approx(24.24, abs=0.1)
    assert level == pytest.approx(-1.85, abs=0.1)


def test_half_amplitude_reads_six_db_lower():
    _, full = tone_figures(quantised(6.4), BIN)
    _, half = tone_figures(quantised(3.2), BIN)
    assert full - half == pytest.approx(6.0, abs=0.5)


def test_known_harmonic_sets_sndr():
    n = np.arange(SIZE)
    x = 7.5 + 6.0 * np.sin(2 * np.pi * BIN * n / SIZE) + 6.0 * 10 ** (-30 / 20) * np.sin(2 * np.pi * 3 * BIN * n / SIZE)
    sndr, level = record_figures(x, BIN)
    assert sndr == pytest.approx(30.0, abs=0.01)
    assert level == pytest.approx(20 * np.log10(6.0 / 8.0), abs=0.01)
    with pytest.raises(SpectrumError):
        tone_figures(x, BIN)


def test_tone_in_wrong_bin_fails():
    with pytest.raises(SpectrumError):
        tone_figures(quantised(6.4), 17)


@pytest.mark.parametrize("record", [[], list(range(16))[:15], [0.5] * 128, [16] * 64 + [0] * 64, [-1] * 128, "garbled"])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises((SpectrumError, TypeError, ValueError)):
        tone_figures(np.asarray(record) if not isinstance(record, str) else record, BIN)


def edges_record(codes, period=2e-9, clock_to_q=0.15e-9, step=10e-12):
    """Clock and four output bits that change clock_to_q after each rising edge."""
    time = np.arange(0, period * (len(codes) + 2), step)
    clock = np.where((time % period) < period / 2, 0.0, 1.2)
    bits = []
    for position in (3, 2, 1, 0):
        level = np.zeros_like(time)
        for index, code in enumerate(codes):
            # Rising edges sit at (k + 0.5) periods.
            begin = (index + 0.5) * period + clock_to_q
            level[(time >= begin) & (time < begin + period)] = 1.2 * ((code >> position) & 1)
        bits.append(level)
    return time, bits, clock


def test_codes_are_read_after_rising_edges():
    codes = [3, 12, 5, 10, 0, 15, 7, 8]
    time, bits, clock = edges_record(codes)
    read = sample_codes(time, bits, clock, 1.2, delay=1.0e-9, count=len(codes) - 1, start=1.5e-9)
    assert list(read) == codes[1:]


def test_falling_edge_reading_differs():
    codes = [3, 12, 5, 10, 0, 15, 7, 8]
    time, bits, clock = edges_record(codes)
    inverted = 1.2 - clock
    read = sample_codes(time, bits, inverted, 1.2, delay=0.1e-9, count=len(codes) - 2, start=0.0)
    assert list(read) != codes[1:len(codes) - 1]


def test_bit_order_matters():
    codes = [1, 2, 4, 8, 1, 2, 4, 8]
    time, bits, clock = edges_record(codes)
    read = sample_codes(time, bits[::-1], clock, 1.2, delay=1.0e-9, count=4, start=1.5e-9)
    assert list(read) == [4, 2, 1, 8]


def test_too_few_edges_fails():
    time, bits, clock = edges_record([1, 2, 3])
    with pytest.raises(SpectrumError):
        sample_codes(time, bits, clock, 1.2, delay=1e-9, count=10, start=0.0)


def test_sine_fit_amplitude_and_sign():
    time = np.linspace(0, 100e-9, 2001)
    amplitude, phase, offset = sine_fit(time, 0.15 * np.sin(2 * np.pi * 58.59375e6 * time) + 0.01, 58.59375e6)
    assert amplitude == pytest.approx(0.15, rel=1e-3)
    assert offset == pytest.approx(0.01, abs=1e-4)
    _, flipped, _ = sine_fit(time, -0.15 * np.sin(2 * np.pi * 58.59375e6 * time), 58.59375e6)
    assert abs(abs(flipped - phase) - np.pi) < 1e-3
