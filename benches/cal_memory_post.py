"""HAMSUB comparator 8 at held levels after calibration"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.residual import ResidualError, clock_edges_after, code_at, window_mean  # noqa: E402
from measure.transitions import TransitionError, threshold  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

COLUMNS = ["v(clk)", "v(rst_n)", "vd", "vpath", "v(comp_mid)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)",
           "v(trim0)", "v(trim_half)", "v(cal_short)", "v(cal_done)"]

# Clock edges after reset release. The calibrated level is read over edges 76
# to 80. Block b approaches its level at edge 81 + 4b and holds it for the
# three decisions after it. Blocks come in pairs for each level, from above first.
ZERO_EDGES = (76, 80)
FIRST_EDGE = 81
LEVELS = 12
READS = 3
READ_DELAY = 1.5e-9


def held_decisions(time, clock, reset, flash_input, comparator, level):
    """Flash input and decisions of comparator 8 at the held levels, relative to the calibrated level.

    Returns the mean input of each level's reads and the decisions, shaped
    (level, side, read) with side 0 reached from above and side 1 from below.
    """
    _, edges = clock_edges_after(time, clock, reset, level)
    last = FIRST_EDGE + 4 * 2 * LEVELS - 1
    if edges.size < last or edges[last - 1] + READ_DELAY > time[-1]:
        raise ResidualError(f"the record ends before edge {last}")
    zero = window_mean(time, flash_input, edges[ZERO_EDGES[0] - 1], edges[ZERO_EDGES[1] - 1])
    inputs = np.zeros((LEVELS, 2, READS))
    bits = np.zeros((LEVELS, 2, READS), dtype=bool)
    approach = np.zeros((LEVELS, 2), dtype=bool)
    for block in range(2 * LEVELS):
        first = FIRST_EDGE + 4 * block
        index, side = divmod(block, 2)
        approach[index, side] = np.interp(edges[first - 1] + READ_DELAY, time, comparator) > level
        at = edges[first:first + READS]
        inputs[index, side] = np.interp(at, time, flash_input) - zero
        bits[index, side] = np.interp(at + READ_DELAY, time, comparator) > level
    if not approach[:, 0].all() or approach[:, 1].any():
        raise ResidualError("an approach level does not decide on its own side")
    return inputs.mean(axis=(1, 2)), bits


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
    trim = [wave[f"v(trim{bit})"] for bit in (4, 3, 2, 1, 0)]
    print(f"final code {code_at(time, trim, time[-1], level):05b}")

    # decisions at each level
    levels, bits = held_decisions(time, wave["v(clk)"], wave["v(rst_n)"], wave["vd"], wave["v(comp_mid)"], level)
    for value, (above, below) in zip(levels, bits):
        marks = ["".join("1" if bit else "0" for bit in side) for side in (above, below)]
        print(f"{value * 1e3:+.3f} mV: from above {marks[0]}, from below {marks[1]}")

    # threshold from each side, first and last read
    figures = {}
    for read, name in ((0, "first"), (READS - 1, "settled")):
        try:
            above = threshold(levels, bits[:, 0, read])
            below = threshold(levels, bits[:, 1, read])
        except TransitionError as error:
            raise ResidualError(f"{name} read: {error}") from error
        figures[f"{name}_from_above_mv"] = above * 1e3
        figures[f"{name}_from_below_mv"] = below * 1e3
        figures[f"{name}_band_mv"] = (below - above) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ResidualError, WaveformError) as error:
        print(f"cal_memory_post: {error}", file=sys.stderr)
        sys.exit(1)
