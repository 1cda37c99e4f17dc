#!/usr/bin/env python3
"""Calibration plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import read_wrdata  # noqa: E402

TRIM = [f"v(trim{bit})" for bit in (4, 3, 2, 1, 0)]


def main(source, target, title="start-up calibration at typical", size=(6, 4)):
    wave = read_wrdata(source, ["v(clk)", "vd", "v(cal_done)", *TRIM])
    time = wave["time"] * 1e9
    level = wave["v(clk)"].max() / 2

    # Decode the trim word
    code = np.zeros_like(time)
    for name in TRIM:
        code = code * 2 + (wave[name] > level)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=size, dpi=100)
    upper.step(time, code, where="post")
    upper.set_ylabel("trim code")
    upper.set_ylim(-1, 32)
    upper.grid(alpha=0.3)
    lower.plot(time, wave["vd"] * 1e3, linewidth=0.7)
    lower.set_ylabel("flash input (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    done = np.nonzero(wave["v(cal_done)"] > level)[0]
    for axes in (upper, lower):
        if done.size:
            axes.axvline(time[done[0]], color="grey", linestyle="--", linewidth=0.8)
    upper.set_title(title)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_cal.py WAVEFORMS PNG [TITLE]")
    main(*sys.argv[1:])
