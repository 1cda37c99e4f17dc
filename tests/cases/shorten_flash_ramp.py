#!/usr/bin/env python3
"""Flash ramp record cut down to the instants that the flash bench's post script reads

Writes the fixture tests/cases/datasheet/signoff/hamsub/spec/flash/tt_sample_1/flash_ramp.txt from a whole
flash_ramp.txt of the flash bench:

    python3 tests/cases/shorten_flash_ramp.py RUN/spec/flash/tt_sample_1/flash_ramp.txt FIXTURE
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import flash_post  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402


def main(source, target):
    table = read_wrdata(source)
    names = list(table)
    time = table[names[0]]

    # keep the first and last points and each cycle's input and decision instants
    cycles = int((time[-1] - flash_post.FIRST_EDGE - flash_post.DECISION_DELAY) // flash_post.PERIOD) + 1
    edges = flash_post.FIRST_EDGE + flash_post.PERIOD * np.arange(cycles)
    instants = np.unique(np.concatenate(([time[0], time[-1]], edges + flash_post.INPUT_DELAY, edges + flash_post.DECISION_DELAY)))
    rows = [instants] + [np.interp(instants, time, table[name]) for name in names[1:]]

    # write it as wrdata does
    with open(target, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        for row in zip(*rows):
            stream.write(" " + " ".join(f"{value:.6g}" for value in row) + "\n")
    print(f"shorten_flash_ramp: {time.size} rows to {instants.size}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shorten_flash_ramp.py FLASH_RAMP FIXTURE")
    main(sys.argv[1], sys.argv[2])
