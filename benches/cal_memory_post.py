"""HAMSUB comparator 8 at held levels"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.residual import ResidualError, clock_edges_after, code_at  # noqa: E402
from measure.transitions import TransitionError, threshold  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

COLUMNS = ["v(clk)", "v(rst_n)", "vd", "v(comp_mid)"]
TRIM = [f"v(trim{bit})" for bit in (4, 3, 2, 1, 0)]

# Clock edges after reset release. Block b approaches its level at edge 11 + 4b
# and holds it for the three decisions after it. Blocks come in pairs for each
# level, from above first.
FIRST_EDGE = 11
LEVELS = 15
READS = 3
READ_DELAY = 1.5e-9


def held_decisions(time, clock, reset, flash_input, comparator, level):
    """Flash input and decisions of comparator 8 at the held levels.

    Returns the mean input of each level's reads, the decisions shaped (level,
    side, read) with side 0 reached from above and side 1 from below, and the
    decisions at the approach levels, shaped (level, side).
    """
    _, edges = clock_edges_after(time, clock, reset, level)
    last = FIRST_EDGE + 4 * 2 * LEVELS - 1
    if edges.size < last or edges[last - 1] + READ_DELAY > time[-1]:
        raise ResidualError(f"the record ends before edge {last}")
    inputs = np.zeros((LEVELS, 2, READS))
    bits = np.zeros((LEVELS, 2, READS), dtype=bool)
    approach = np.zeros((LEVELS, 2), dtype=bool)
    for block in range(2 * LEVELS):
        first = FIRST_EDGE + 4 * block
        index, side = divmod(block, 2)
        approach[index, side] = np.interp(edges[first - 1] + READ_DELAY, time, comparator) > level
        at = edges[first:first + READS]
        inputs[index, side] = np.interp(at, time, flash_input)
        bits[index, side] = np.interp(at + READ_DELAY, time, comparator) > level
    return inputs.mean(axis=(1, 2)), bits, approach


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ResidualError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    level = float(vdd) / 2
    path = os.path.join(folder, "memory_wave.txt")
    print(f"reading {path}")
    wave = read_wrdata(path, COLUMNS)
    time = wave["time"]
    if all(name in wave for name in TRIM):
        print(f"final code {code_at(time, [wave[name] for name in TRIM], time[-1], level):05b}")

    # decisions at each level
    levels, bits, approach = held_decisions(time, wave["v(clk)"], wave["v(rst_n)"], wave["vd"], wave["v(comp_mid)"],
                                            level)
    for value, (above, below), first in zip(levels, bits, approach):
        marks = ["".join("1" if bit else "0" for bit in side) for side in (above, below)]
        print(f"{value * 1e3:+.3f} mV: from above {int(first[0])} {marks[0]}, from below {int(first[1])} {marks[1]}")

    # threshold from each side on the settled read
    try:
        above = threshold(levels, bits[:, 0, READS - 1])
        below = threshold(levels, bits[:, 1, READS - 1])
    except TransitionError as error:
        raise ResidualError(f"settled read: {error}") from error
    print(f"from_above_mv = {above * 1e3:.4f}")
    print(f"from_below_mv = {below * 1e3:.4f}")
    print(f"band_mv = {(below - above) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ResidualError, WaveformError) as error:
        print(f"cal_memory_post: {error}", file=sys.stderr)
        sys.exit(1)
