"""Model figures at each corner"""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from . import ladder
from .channel import SAMPLE_RATE, level_rf
from .errors import ModelError
from .fit import from_folder
from .report import NOISE_NOTE, TARGET_AMPLITUDE, describe, path_figures

LONG_RECORD = 8192
LONG_CYCLES = 967
DRAWS = 200
SEED = 1
SIGNOFF_RUN = Path("build/signoff/hamsub")
SIGNOFF_COMMAND = "signoff run signoff/hamsub.toml"


def flash_sigma(folder):
    """flash.offset_mv at tt from the last signoff run, in volts.

    The row comp_offset holds it: values.csv lists every sample, report.json the mean.
    """
    table = folder / "spec/values.csv"
    report = folder / "report.json"
    values = []
    if table.exists():
        with open(table) as stream:
            values = [float(row["value"]) for row in csv.DictReader(stream)
                      if row.get("row") == "comp_offset" and row.get("where", "").startswith("tt")]
    if not values and report.exists():
        found = json.loads(report.read_text()).get("figures", {}).get("spec.comp_offset")
        values = [float(found)] if isinstance(found, (int, float)) else []
    if not values:
        raise ModelError(f"no flash.offset_mv (row comp_offset) in {table} or {report}; make it with `{SIGNOFF_COMMAND}`")
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise ModelError(f"flash.offset_mv in {folder} is not a positive number")
    return float(np.mean(values)) / 1e3


def corner_figures(channel, sigma=None):
    """Long-record figures of one corner, and the SNDR over comparator offsets drawn with sigma."""
    frequency = LONG_CYCLES / LONG_RECORD * SAMPLE_RATE
    rf = level_rf(channel, TARGET_AMPLITUDE, frequency)

    # noiseless and noisy long records
    quiet, level, dc = channel.figures(rf, LONG_RECORD, LONG_CYCLES)
    noisy, _, _ = channel.figures(rf, LONG_RECORD, LONG_CYCLES, noise=True, seed=SEED)
    figures = {"frequency": frequency, "quiet": quiet, "noisy": noisy, "level": level, "dc": dc,
               "record": path_figures(channel), "spread": None}

    # spread over comparator offsets
    if sigma is not None:
        generator = np.random.default_rng(SEED)
        figures["spread"] = [channel.with_offsets(generator.normal(0, sigma, ladder.COMPARATORS)).figures(
            rf, LONG_RECORD, LONG_CYCLES, noise=True, seed=SEED)[0] for _ in range(DRAWS)]
    return figures


def corner(folder, sigma):
    """Long-record figures of one corner."""
    channel = from_folder(folder)
    name = Path(folder).name
    print(f"{name}: model figures, fitted to the block runs in {folder} (flash array, transconductor units and trim DAC extracted)", flush=True)
    for line in describe(channel):
        print(f"{name}: {line}", flush=True)
    figures = corner_figures(channel, sigma)
    record = figures["record"]
    print(f"{name}: path record (15 of 128, noiseless) SNDR {record['model_sndr_db']:.2f} dB, {record['model_signal_dbfs']:.2f} dBFS")
    print(f"{name}: long record ({LONG_CYCLES} of {LONG_RECORD}, {figures['frequency'] / 1e6:.4f} MHz) SNDR "
          f"{figures['quiet']:.2f} dB noiseless, {figures['noisy']:.2f} dB with noise ({NOISE_NOTE}), "
          f"tone {figures['level']:.2f} dBFS")
    print(f"{name}: DNL {np.max(np.abs(ladder.dnl(channel.thresholds))):.3f} LSB, "
          f"INL {np.max(np.abs(ladder.inl(channel.thresholds))):.3f} LSB, "
          f"offset spur {channel.offset_spur_dbfs():.1f} dBFS, record DC {figures['dc'] * 1e3:.3f} mV")
    spread = figures["spread"]
    if spread is not None:
        print(f"{name}: SNDR over {DRAWS} draws of comparator offsets at {sigma * 1e3:.2f} mV sigma, with noise: "
              f"mean {np.mean(spread):.2f} dB, worst {np.min(spread):.2f} dB", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Fit the model to block runs and print its figures.")
    parser.add_argument("folders", nargs="+", help="run folders of the model bench, one a corner")
    parser.add_argument("--signoff", default=str(SIGNOFF_RUN), help="folder of the last signoff run")
    options = parser.parse_args(arguments)
    problems = []
    try:
        sigma = flash_sigma(Path(options.signoff))
    except ModelError as error:
        sigma = None
        problems.append(f"no SNDR spread over comparator offsets: {error}")

    # every corner, then what could not be done
    for folder in options.folders:
        try:
            corner(folder, sigma)
        except ModelError as error:
            problems.append(f"{folder}: {error}")
    sys.stdout.flush()
    for problem in problems:
        print(f"model: FAIL, {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
