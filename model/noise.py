"""Noise estimates from .noise"""

import numpy as np

from .errors import ModelError


def integrate(frequency, density):
    """sigma^2 = integral of e_n(f)^2 df, trapezoidal, e_n in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("a noise spectrum needs two or more matching points")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise spectrum must have rising frequencies and finite, positive densities")
    power = density**2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def flash_input(frequency, density):
    """RMS noise at the flash input.

    The sampler aliases every frequency, so the whole spectrum counts. ngspice has no
    periodic noise analysis, so the mixer's LO is held and the noise that its switching
    folds from the LO harmonics is left out: this is an estimate from .noise.
    """
    return float(np.sqrt(integrate(frequency, density)))


def comparator(frequency, preamp_density, flash_density, preamp_gain):
    """Preamp noise referred to the flash input.

    sigma_c^2 = (integral of e_pre^2 - |G|^2 e_in^2 df) / G(0)^2, the preamp output noise
    less the share that the filter's noise brings, over the preamp's DC gain G(0). The
    latch's own noise is clocked and has no .noise, so it is left out of this estimate.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(preamp_gain(frequency), dtype=complex))
    own = np.maximum(np.asarray(preamp_density, dtype=float) ** 2 - gain**2 * np.asarray(flash_density, dtype=float) ** 2, 0)
    return float(np.sqrt(integrate(frequency, np.sqrt(own))) / gain[0])
