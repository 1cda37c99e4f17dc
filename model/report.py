"""Model figures"""

import numpy as np

from . import ladder
from .channel import SAMPLE_RATE, level_rf

RECORD = 128
TONE_BIN = 15
TARGET_AMPLITUDE = 0.150
NOISE_NOTE = "noise is an estimate from .noise with the LO held and the latches in reset"


def describe(channel):
    """Fitted parameters, one line each."""
    response = channel.filter
    code, residual = channel.calibration()
    offset, gain, bow = ladder.ladder_terms(np.arange(1, 16), np.asarray(channel.thresholds))
    return [
        f"mixer conversion gain {channel.mixer_gain:.4f} of the static-LO response, phase {np.degrees(channel.mixer_phase):.1f} deg",
        f"filter K {response.gain:.4f}, real pole {response.real_pole_hz / 1e6:.1f} MHz, pair {response.pair_hz / 1e6:.1f} MHz, "
        f"Q {response.q:.3f}, f3db {response.f3db_hz() / 1e6:.1f} MHz",
        f"preamp pole {channel.preamp_pole_hz / 1e6:.1f} MHz",
        f"ladder offset {offset * 1e3:.2f} mV, gain {gain:.4f}, bow {bow * 1e3:.2f} mV",
        "thresholds (mV) " + " ".join(f"{value * 1e3:.1f}" for value in channel.thresholds),
        f"trim step {channel.trim_step * 1e3:.3f} mV, half step {channel.half_step * 1e3:.3f} mV, "
        f"DC at code 15 {channel.dc_at_15 * 1e3:.2f} mV, calibrated code {code}, "
        f"residual {(residual - channel.half_step) * 1e3:.3f} mV before the half step, {residual * 1e3:.3f} mV after it",
        f"noise at the flash input {channel.noise_filter * 1e3:.3f} mV rms (filter and mixer), "
        f"{channel.noise_comparator * 1e3:.3f} mV rms (comparator preamp); {NOISE_NOTE}",
    ]


def path_figures(channel, rf_amplitude=None):
    """Noiseless figures on the path bench's own record, 15 cycles in 128 samples."""
    frequency = TONE_BIN / RECORD * SAMPLE_RATE
    if rf_amplitude is None:
        rf_amplitude = level_rf(channel, TARGET_AMPLITUDE, frequency)
    sndr, level, dc = channel.figures(rf_amplitude, RECORD, TONE_BIN)
    _, residual = channel.calibration()
    amplitude, phase = channel.tone(rf_amplitude, frequency)
    return {"model_sndr_db": sndr, "model_signal_dbfs": level,
            "model_flash_mvpp": 2000 * channel.flash_amplitude(rf_amplitude, frequency),
            "model_f3db_mhz": channel.filter.f3db_hz() / 1e6, "model_real_pole_mhz": channel.filter.real_pole_hz / 1e6,
            "model_pair_mhz": channel.filter.pair_hz / 1e6, "model_mixer_gain": channel.mixer_gain,
            "model_trim_step_mv": channel.trim_step * 1e3, "model_half_step_mv": channel.half_step * 1e3,
            "model_uncentred_mv": (residual - channel.half_step) * 1e3, "model_residual_mv": residual * 1e3,
            "model_offset_spur_dbfs": channel.offset_spur_dbfs(), "model_dc_mv": dc * 1e3,
            "model_dnl_lsb": float(np.max(np.abs(ladder.dnl(channel.thresholds)))),
            "model_inl_lsb": float(np.max(np.abs(ladder.inl(channel.thresholds)))),
            "model_noise_mv": channel.noise() * 1e3, "model_comparator_amplitude_mv": amplitude * 1e3,
            "model_comparator_phase_deg": float(np.degrees(phase))}
