"""Third-order filter fit"""

from dataclasses import dataclass

import numpy as np

from .errors import ModelError

SCALE = 2 * np.pi * 100e6


@dataclass(frozen=True)
class Filter:
    """H(s) = K exp(-s tau) / ((1 + s/p) (1 + s/(Q w0) + s^2/w0^2)), s = j 2 pi f.

    Butterworth has p = w0 = 2 pi fc and Q = 1. The delay tau stands for the poles far
    above the band (mixer switches, wiring, the flash's input).
    """

    gain: float
    real_pole_hz: float
    pair_hz: float
    q: float
    delay: float = 0.0

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        real = 1 + s / (2 * np.pi * self.real_pole_hz)
        pair = 1 + s / (self.q * 2 * np.pi * self.pair_hz) + (s / (2 * np.pi * self.pair_hz)) ** 2
        return self.gain * np.exp(-s * self.delay) / (real * pair)

    def f3db_hz(self):
        """First frequency where |H| falls 3 dB below |H(0)|."""
        grid = np.geomspace(1e6, 10 * max(self.real_pole_hz, self.pair_hz), 20001)
        below = np.nonzero(np.abs(self.response(grid)) < abs(self.gain) / np.sqrt(2))[0]
        if not below.size:
            raise ModelError("the fitted response never falls 3 dB")
        return float(grid[below[0]])


def fit(frequency, response, highest, longest_delay=1e-9):
    """Three poles and a delay fitted to H(f) up to the frequency highest.

    For each trial delay the fit solves H e^(s tau) = K - (a1 s + a2 s^2 + a3 s^3) H e^(s tau)
    as a linear problem, repeated with each point weighted by 1/|D H| of the previous pass
    (Sanathanan-Koerner), so that it minimises the relative error of H. The delay with the
    least RMS relative error is kept. The cubic must factor into one real pole and a pair.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ModelError("frequency and response differ in shape")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ModelError("the response holds a zero or a value that is not finite")
    inside = frequency <= highest
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"fewer than 8 points below {highest / 1e6:.0f} MHz")
    frequency, response = frequency[inside], response[inside]

    # coarse grid of delays, then a golden-section search around the best
    delays = np.linspace(0, longest_delay, 51)
    errors = [_fit_at(frequency, response, delay)[1] for delay in delays]
    best = int(np.argmin(errors))
    low, high = delays[max(best - 1, 0)], delays[min(best + 1, delays.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _fit_at(frequency, response, left)[1] < _fit_at(frequency, response, right)[1]:
            high = right
        else:
            low = left
    delay = (low + high) / 2
    (gain, a1, a2, a3), _ = _fit_at(frequency, response, delay)

    # split the cubic into a real pole and a pair
    roots = np.roots([a3, a2, a1, 1]) * SCALE
    real = roots[np.abs(roots.imag) < 1e-6 * np.abs(roots)]
    pair = roots[np.abs(roots.imag) >= 1e-6 * np.abs(roots)]
    if real.size != 1 or pair.size != 2:
        raise ModelError("the fitted denominator has no complex pair")
    if real[0].real >= 0 or pair[0].real >= 0:
        raise ModelError("the fitted response is unstable")
    w0 = abs(pair[0])
    return Filter(gain=float(gain), real_pole_hz=float(-real[0].real / (2 * np.pi)), pair_hz=float(w0 / (2 * np.pi)),
                  q=float(w0 / (-2 * pair[0].real)), delay=float(delay))


def _fit_at(frequency, response, delay):
    """Coefficients (K, a1, a2, a3) at one delay, and the RMS relative error."""
    s = 2j * np.pi * frequency / SCALE
    shifted = response * np.exp(2j * np.pi * frequency * delay)
    weight = 1 / np.abs(shifted)
    for _ in range(20):
        basis = np.column_stack([np.ones_like(s), -s * shifted, -s**2 * shifted, -s**3 * shifted]) * weight[:, None]
        target = shifted * weight
        stacked = np.vstack([basis.real, basis.imag])
        coefficients, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        gain, a1, a2, a3 = coefficients
        denominator = 1 + a1 * s + a2 * s**2 + a3 * s**3
        weight = 1 / np.abs(denominator * shifted)
    error = gain / denominator / shifted - 1
    return coefficients, float(np.sqrt(np.mean(np.abs(error) ** 2)))


def single_pole(frequency, response, highest):
    """Pole of G(f) = G0 / (1 + j f / fp), from the points below highest.

    1/G is linear in f: 1/G = 1/G0 + j f / (G0 fp).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = frequency <= highest
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than 4 points below {highest / 1e6:.0f} MHz")
    inverse = 1 / response[inside]
    basis = np.column_stack([np.ones(inverse.size), 1j * frequency[inside]])
    stacked = np.vstack([basis.real, basis.imag])
    (constant, slope), *_ = np.linalg.lstsq(stacked, np.concatenate([inverse.real, inverse.imag]), rcond=None)
    if constant <= 0 or slope <= 0:
        raise ModelError("the preamp response has no falling pole")
    return float(1 / constant), float(constant / slope)
