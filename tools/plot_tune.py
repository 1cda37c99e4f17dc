#!/usr/bin/env python3
"""Filter fc against bias code"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tune  # noqa: E402

STYLES = {-20.0: ":", 27.0: "-", 85.0: "--"}


def main(sweep, target, size=(8, 5)):
    """fc of every code at each corner and temperature, with the target window and the chosen codes."""
    chosen = tune.chosen_codes(sweep)
    codes = list(tune.CODES)
    figure, axes = plt.subplots(figsize=size, dpi=100)

    # draw each corner in one colour, a line style a temperature
    for number, corner in enumerate(tune.CORNERS):
        colour = f"C{number}"
        for temperature in tune.TEMPERATURES:
            fc = [sweep[corner, temperature][code][0] for code in codes]
            axes.plot(codes, fc, STYLES[temperature], color=colour, marker=".", linewidth=1.2,
                      label=f"{corner}, {temperature:g} C")
        axes.plot([chosen[corner]], [sweep[corner, tune.CHOICE_TEMPERATURE][chosen[corner]][0]], "o", markersize=11,
                  markerfacecolor="none", markeredgecolor=colour)

    # mark the target window
    low, high = tune.TARGET_MHZ * (1 - tune.TARGET_SPAN), tune.TARGET_MHZ * (1 + tune.TARGET_SPAN)
    axes.axhspan(low, high, color="grey", alpha=0.15, linewidth=0)
    axes.axhline(tune.TARGET_MHZ, color="grey", linewidth=0.8, linestyle="-.")
    axes.set_xticks(codes, [f"{code:03b}\n{tune.current_eighths(code)}/8" for code in codes])
    axes.set_xlabel("bias code and filter current")
    axes.set_ylabel("fc (MHz)")
    axes.set_title("filter -3 dB frequency against bias code, chosen codes circled")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plt.close(figure)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tune.py TUNE_RUN PNG")
    try:
        main(tune.read_sweep(sys.argv[1]), sys.argv[2])
    except tune.TuneError as error:
        sys.exit(f"plot_tune: {error}")
