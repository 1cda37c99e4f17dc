#!/usr/bin/env python3
"""Filter response plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

LO_MHZ = 375.0
LOWEST_MHZ = 10.0
EDGE_MHZ = 125.0


def response(path):
    """Frequency in MHz and the flash-input response in dB, from a model .ac record."""
    data = read_wrdata(path, ["frequency", "flash_re", "flash_im"])
    magnitude = np.abs(data["flash_re"] + 1j * data["flash_im"])
    if magnitude.size < 2 or np.any(magnitude <= 0) or np.any(np.diff(data["frequency"]) <= 0):
        raise WaveformError(f"{path}: the .ac record is empty, holds a zero or does not rise in frequency")
    return data["frequency"] / 1e6, 20 * np.log10(magnitude)


def main(records, target, size=(8, 5)):
    """Plot each corner's response from (name, path) pairs, levels relative to tt at DC."""
    curves = [(name, *response(path)) for name, path in records]
    reference = curves[0][2][0]

    figure, axes = plt.subplots(figsize=size, dpi=100)
    for name, frequency, level in curves:
        axes.semilogx(frequency, level - reference, label=name)
    axes.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    for mark in (EDGE_MHZ, LO_MHZ):
        axes.axvline(mark, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(LOWEST_MHZ, curves[0][1][-1])
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"RF input to flash input (dB, 0 dB = {curves[0][0]} at DC)")
    axes.set_title("mixer and filter with the LO held, nominal bias code")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2:
        sys.exit("usage: plot_filter.py PNG NAME MODEL_AC [NAME MODEL_AC ...]")
    pairs = list(zip(sys.argv[2::2], sys.argv[3::2]))
    try:
        main(pairs, sys.argv[1])
    except WaveformError as error:
        sys.exit(f"plot_filter: {error}")
