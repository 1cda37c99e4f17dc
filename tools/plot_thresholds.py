#!/usr/bin/env python3
"""Flash thresholds and DNL plot"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import flash_post  # noqa: E402
from measure.transitions import TransitionError  # noqa: E402
from model import ladder  # noqa: E402


def ramp_thresholds(path):
    """All fifteen static thresholds of a flash bench ramp record, in volts, read as the flash bench reads them."""
    try:
        return flash_post.thresholds(path)[0]
    except TransitionError as error:
        raise TransitionError(f"{path}: {error}") from error


def main(curves, target, size=(8, 5)):
    """Plot threshold error and DNL for (label, thresholds) pairs."""
    index = np.arange(1, ladder.COMPARATORS + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=size, dpi=100)
    for label, values in curves:
        upper.plot(index, (np.asarray(values) - ladder.ideal(index)) * 1e3, marker="o", label=label)
        lower.plot(index[:-1] + 0.5, ladder.dnl(values), marker="o", label=label)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_xlabel("comparator")
    upper.set_ylabel("threshold error (mV)")
    upper.set_xticks(index)
    upper.grid(alpha=0.3)
    upper.legend(fontsize="small")
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xticks(index[:-1] + 0.5, [str(code) for code in index[:-1]])
    lower.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_thresholds.py FLASH_RAMP PNG")
    try:
        main([("flash bench record", ramp_thresholds(sys.argv[1]))], sys.argv[2])
    except TransitionError as error:
        sys.exit(f"plot_thresholds: {error}")
