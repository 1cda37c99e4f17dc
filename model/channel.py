"""Path model from the RF tone to the codes"""

from dataclasses import dataclass, replace

import numpy as np

from measure.spectrum import record_figures

from . import ladder, trim
from .errors import ModelError
from .filter import Filter

SAMPLE_RATE = 500e6
FULL_SCALE = 0.1875
FIRST_SAMPLE = 0.525e-9


@dataclass(frozen=True)
class Channel:
    """Error model of the path.

    v_flash(t) = g_mix |H(f)| A_rf sin(2 pi f t + phi_mix + arg H(f)) + V(c) + h + n(t)
    code = number of thresholds th_i below P(f) v_flash(t_k), t_k = t_0 + k / fs
    """

    mixer_gain: float
    mixer_phase: float
    filter: Filter
    preamp_pole_hz: float
    thresholds: tuple
    dc_at_15: float
    trim_step: float
    half_step: float
    noise_filter: float
    noise_comparator: float

    def __post_init__(self):
        ladder.check(self.thresholds)
        if not self.mixer_gain > 0 or not self.preamp_pole_hz > 0:
            raise ModelError("the mixer gain and the preamp pole must be positive")

    def preamp(self, frequency):
        """P(f) = 1 / (1 + j f / fp), the preamp's response relative to DC."""
        return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / self.preamp_pole_hz)

    def tone(self, rf_amplitude, frequency):
        """Amplitude and phase of the baseband tone as the comparators see it."""
        gain = self.mixer_gain * self.filter.response(frequency) * self.preamp(frequency)
        return float(rf_amplitude * abs(gain)), float(self.mixer_phase + np.angle(gain))

    def flash_amplitude(self, rf_amplitude, frequency):
        """Tone amplitude at the flash input pins, before the preamp."""
        return float(rf_amplitude * self.mixer_gain * abs(self.filter.response(frequency)))

    def calibration(self):
        """Calibrated trim code and residual offset V(c) + h - th_8, after the half step."""
        residual, code = trim.residual(self.dc_at_15, self.trim_step, self.thresholds[7], self.half_step)
        return code, residual

    def noise(self):
        return float(np.hypot(self.noise_filter, self.noise_comparator))

    def record(self, rf_amplitude, size, cycles, noise=False, seed=1):
        """Codes of a coherent record of `cycles` tone periods in `size` samples."""
        if size < 16 or not 0 < cycles < size // 2:
            raise ModelError(f"{cycles} cycles in {size} samples is no coherent record")
        frequency = cycles / size * SAMPLE_RATE
        amplitude, phase = self.tone(rf_amplitude, frequency)
        code, _ = self.calibration()
        time = FIRST_SAMPLE + np.arange(size) / SAMPLE_RATE
        values = amplitude * np.sin(2 * np.pi * frequency * time + phase) + trim.flash_dc(code, self.dc_at_15, self.trim_step)
        values = values + self.half_step
        if noise:
            values = values + np.random.default_rng(seed).normal(0, self.noise(), size)
        return ladder.quantise(values, self.thresholds)

    def figures(self, rf_amplitude, size, cycles, noise=False, seed=1):
        """SNDR (dB), tone level (dBFS) and reconstructed DC (V) of a record."""
        codes = self.record(rf_amplitude, size, cycles, noise, seed)
        sndr, level = record_figures(codes - 7.5, cycles)
        return sndr, level, float(np.mean(codes - 7.5) * ladder.LSB)

    def offset_spur_dbfs(self):
        """The residual offset r reappears at the LO after reconstruction: 20 log10(|r| / 187.5 mV)."""
        _, residual = self.calibration()
        return float(20 * np.log10(max(abs(residual), 1e-9) / FULL_SCALE))

    def with_offsets(self, offsets):
        """The same path with comparator offsets added to every threshold."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (ladder.COMPARATORS,):
            raise ModelError(f"{ladder.COMPARATORS} comparator offsets needed")
        return replace(self, thresholds=tuple(np.asarray(self.thresholds) + offsets))


def level_rf(channel, target, frequency):
    """RF amplitude that puts `target` volts of tone amplitude on the flash input."""
    return target / channel.flash_amplitude(1.0, frequency)
