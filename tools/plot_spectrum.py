#!/usr/bin/env python3
"""Output spectrum plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spectrum import FULL_SCALE_CODES, bin_power, tone_figures  # noqa: E402

SAMPLE_RATE_MHZ = 500.0
TONE_BIN = 15


def main(source, target, size=(6, 3.2)):
    codes = np.loadtxt(source, dtype=int)
    sndr, level = tone_figures(codes, TONE_BIN)

    # Scale to dBFS, full scale a sine of 8 codes
    amplitude = np.sqrt(2 * bin_power(codes))
    level_dbfs = 20 * np.log10(np.maximum(amplitude, 1e-6) / FULL_SCALE_CODES)
    frequency = np.arange(level_dbfs.size) * SAMPLE_RATE_MHZ / codes.size

    figure, axes = plt.subplots(figsize=size, dpi=100)
    axes.stem(frequency[1:], level_dbfs[1:], bottom=-80, basefmt=" ")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"{codes.size} codes: SNDR {sndr:.1f} dB, tone {level:.2f} dBFS")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py CODES PNG")
    main(*sys.argv[1:])
