"""Model fit from the block runs"""

from pathlib import Path

import numpy as np

from measure.spectrum import sine_fit
from measure.transitions import TransitionError, decisions, sample, threshold
from measure.waveform import WaveformError, read_wrdata

from . import filter as filters
from . import ladder, noise
from .channel import SAMPLE_RATE, Channel
from .errors import ModelError

BASEBAND = 15 / 128 * SAMPLE_RATE
LEVEL_START = 40e-9
FILTER_FIT_TOP = 300e6
PREAMP_FIT_TOP = 300e6
INPUT_DELAY = 0.05e-9
DECISION_DELAY = 1.8e-9


def read_runs(folder):
    """Settings of the block runs: the levelling RF amplitude, ramp windows, offset windows."""
    path = Path(folder) / "model_runs.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    runs = {"ramp": {}, "offset": {}}
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if words[0] == "level_rf_amplitude" and len(words) == 2:
                runs["level_rf_amplitude"] = float(words[1])
            elif words[0] == "ramp" and len(words) == 4:
                runs["ramp"][int(words[1])] = (float(words[2]), int(words[3]))
            elif words[0] == "offset" and len(words) == 4:
                runs["offset"][int(words[1])] = (float(words[2]), float(words[3]))
            elif words[0] == "offset_half" and len(words) == 4 and "offset_half" not in runs:
                runs["offset_half"] = (int(words[1]), float(words[2]), float(words[3]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: cannot read '{line}'") from None
    if "level_rf_amplitude" not in runs or not runs["ramp"] or len(runs["offset"]) != 2 or "offset_half" not in runs:
        raise ModelError(f"{path} lacks the levelling amplitude, the ramp windows, the two offset windows or the half-step window")
    if runs["offset_half"][0] not in runs["offset"]:
        raise ModelError(f"{path}: the half-step window's code {runs['offset_half'][0]} has no offset window")
    return runs


def table(path, names):
    try:
        return read_wrdata(path, names)
    except WaveformError as error:
        raise ModelError(str(error)) from None


def ac_record(folder):
    """Frequency, flash-input response and preamp response of the small-signal run."""
    data = table(Path(folder) / "model_ac.txt", ["frequency", "flash_re", "flash_im", "preamp_re", "preamp_im"])
    flash = data["flash_re"] + 1j * data["flash_im"]
    preamp = data["preamp_re"] + 1j * data["preamp_im"]
    if np.any(np.diff(data["frequency"]) <= 0) or np.any(flash == 0):
        raise ModelError("the .ac record does not rise in frequency or holds a zero response")
    return data["frequency"], flash, preamp


def fit_filter(folder):
    frequency, flash, _ = ac_record(folder)
    return filters.fit(frequency, flash, FILTER_FIT_TOP)


def fit_preamp(folder):
    """DC gain and pole of comparator 8's preamp from the flash input."""
    frequency, flash, preamp = ac_record(folder)
    return filters.single_pole(frequency, preamp / flash, PREAMP_FIT_TOP)


def mixer(folder, runs, response):
    """g_mix = A_flash / (A_rf |H(f)|) and phi_mix = phi_flash - arg H(f) from the levelling run."""
    wave = table(Path(folder) / "level.txt", ["time", "v(outp)", "v(outn)"])
    window = wave["time"] > LEVEL_START
    amplitude, phase, _ = sine_fit(wave["time"][window], (wave["v(outp)"] - wave["v(outn)"])[window], BASEBAND)
    h = response.response(BASEBAND)
    return amplitude / (runs["level_rf_amplitude"] * abs(h)), phase - float(np.angle(h))


def thresholds(folder, runs, preamp_pole):
    """Static thresholds of the ramp's comparators, in volts.

    The preamp's output trails a ramp of slope S by tau = 1 / (2 pi fp), so a comparator
    flips when the input has passed its static threshold by S tau: th = th_ramp - S tau.
    """
    path = Path(folder) / "model_ramp.txt"
    try:
        data = read_wrdata(path)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    columns = list(data.values())
    names = [name.lower() for name in data]
    if len(columns) != len(runs["ramp"]) + 3:
        raise ModelError(f"{path} has {len(columns)} columns, {len(runs['ramp']) + 3} expected")
    time, ramp, supply = columns[0], columns[1], columns[-1]
    vdd = float(np.median(supply))
    measured = {}
    for comparator, (first, count) in sorted(runs["ramp"].items()):
        name = f"v(t{comparator})"
        if name not in names:
            raise ModelError(f"{path}: no column {name}")
        edges = first + np.arange(count) / SAMPLE_RATE
        try:
            bits = decisions(sample(time, data[name], edges + DECISION_DELAY), vdd)
            inputs = sample(time, ramp, edges + INPUT_DELAY)
            found = threshold(inputs, bits)
        except TransitionError as error:
            raise ModelError(f"t{comparator}: {error}") from None
        slope = float(np.median(np.diff(inputs))) * SAMPLE_RATE
        measured[comparator] = found - slope / (2 * np.pi * preamp_pole)
    return measured


def flash_dc(folder, runs):
    """Flash-input DC at code 15, trim step and half step, input shorted, from the offset run."""
    wave = table(Path(folder) / "model_offset.txt", ["time", "v(outp)", "v(outn)"])
    difference = wave["v(outp)"] - wave["v(outn)"]

    def mean(name, start, stop):
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        if not start < stop or inside.sum() < 2 or wave["time"][0] > start or wave["time"][-1] < stop:
            raise ModelError(f"the offset window of {name} lies outside the record")
        return float(np.trapezoid(difference[inside], wave["time"][inside]) / (wave["time"][inside][-1] - wave["time"][inside][0]))

    means = {code: mean(f"code {code}", start, stop) for code, (start, stop) in runs["offset"].items()}
    (low, at_low), (high, at_high) = sorted(means.items())
    step = (at_high - at_low) / (high - low)
    code, start, stop = runs["offset_half"]
    half = mean(f"code {code} with the half step", start, stop) - means[code]
    return at_low + (15 - low) * step, step, half


def noise_estimates(folder, preamp_gain, preamp_pole):
    """Filter noise at the flash input and the preamp's own noise, both from .noise."""
    flash = table(Path(folder) / "model_noise_flash.txt", ["frequency", "onoise_spectrum"])
    preamp = table(Path(folder) / "model_noise_preamp.txt", ["frequency", "onoise_spectrum"])
    if flash["frequency"].shape != preamp["frequency"].shape or np.any(flash["frequency"] != preamp["frequency"]):
        raise ModelError("the two .noise records differ in frequency")
    response = lambda frequency: preamp_gain / (1 + 1j * frequency / preamp_pole)  # noqa: E731
    return (noise.flash_input(flash["frequency"], flash["onoise_spectrum"]),
            noise.comparator(flash["frequency"], preamp["onoise_spectrum"], flash["onoise_spectrum"], response))


def from_folder(folder):
    """Channel model fitted to the block runs in one run folder."""
    runs = read_runs(folder)
    response = fit_filter(folder)
    preamp_gain, preamp_pole = fit_preamp(folder)
    gain, phase = mixer(folder, runs, response)
    filled, _ = ladder.fill(thresholds(folder, runs, preamp_pole))
    dc_at_15, step, half = flash_dc(folder, runs)
    noise_filter, noise_comparator = noise_estimates(folder, preamp_gain, preamp_pole)
    return Channel(mixer_gain=gain, mixer_phase=phase, filter=response, preamp_pole_hz=preamp_pole,
                   thresholds=tuple(filled), dc_at_15=dc_at_15, trim_step=step, half_step=half, noise_filter=noise_filter,
                   noise_comparator=noise_comparator)
