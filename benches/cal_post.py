"""HAMSUB calibration figures from the cal bench record"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.residual import ResidualError, cal_cycles, centred_residual, clock_edges_after, code_at, edge_mean, window_mean  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

COLUMNS = ["v(clk)", "v(rst_n)", "vd", "v(comp_mid)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
           "v(trim_half)", "v(cal_short)", "v(cal_done)"]

# Clock edges after reset release, as the calibration logic counts them. The
# search keeps 10000 until edge 16, bit 0 is judged on the decisions of edges
# 60 to 63, the short opens at edge 64, and the half step lands with cal_done
# at edge 72. Each window is one common period of clock and LO. The input ramp
# starts after edge 80, and the flash input peaks within a cycle of edge 98.
UNTRIMMED_EDGES = (8, 16)
BIT0_EDGES = (60, 64)
UNCENTRED_EDGES = (68, 72)
ZERO_EDGES = (76, 80)
RAMP_EDGE = 84
PEAK_EDGE = 98

# The SR latch holds a decision from about 0.4 ns after its edge to the next one.
READ_DELAY = 1.5e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ResidualError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    level = float(vdd) / 2
    path = os.path.join(folder, "cal_wave.txt")
    print(f"reading {path}")
    wave = read_wrdata(path, COLUMNS)
    time, clock, flash_input = wave["time"], wave["v(clk)"], wave["vd"]
    trim = [wave[f"v(trim{bit})"] for bit in (4, 3, 2, 1, 0)]

    # count the search
    cycles = cal_cycles(time, clock, wave["v(rst_n)"], wave["v(cal_done)"], level)
    _, edges = clock_edges_after(time, clock, wave["v(rst_n)"], level)
    if edges.size < PEAK_EDGE:
        raise ResidualError(f"the record ends {edges.size} edges after reset")
    print(f"cal_done after {cycles} cycles")

    def edge(number):
        return edges[number - 1]

    # check the short around the search
    short = wave["v(cal_short)"]
    if min(np.interp([edge(UNTRIMMED_EDGES[0]), edge(BIT0_EDGES[1]) - 0.1e-9], time, short)) < level:
        raise ResidualError("the input is not shorted through the search")
    if max(np.interp([edge(UNCENTRED_EDGES[0]), time[-1]], time, short)) > level:
        raise ResidualError("the input short is not released after the search")

    # check that the half step lands between the two zero-input windows
    half = wave["v(trim_half)"]
    if max(np.interp([edge(UNTRIMMED_EDGES[0]), edge(UNCENTRED_EDGES[1]) - 0.1e-9], time, half)) > level:
        raise ResidualError("the half step is on before the uncentred window ends")
    if min(np.interp([edge(ZERO_EDGES[0]), time[-1]], time, half)) < level:
        raise ResidualError("the half step is not on after cal_done")

    # offset before the search
    start, stop = edge(UNTRIMMED_EDGES[0]), edge(UNTRIMMED_EDGES[1])
    for at in (start, stop):
        if code_at(time, trim, at, level) != 16:
            raise ResidualError(f"trim is not 10000 at {at * 1e9:.1f} ns")
    untrimmed = window_mean(time, flash_input, start, stop)

    # step from the code held through the bit 0 vote
    start, stop = edge(BIT0_EDGES[0]), edge(BIT0_EDGES[1])
    code = code_at(time, trim, start, level)
    if code_at(time, trim, stop - 0.1e-9, level) != code or code == 16:
        raise ResidualError("trim does not hold one code other than 10000 through the bit 0 vote")
    step = (window_mean(time, flash_input, start, stop) - untrimmed) / (code - 16)
    final = code_at(time, trim, edge(UNCENTRED_EDGES[0]), level)
    if code_at(time, trim, time[-1], level) != final:
        raise ResidualError("trim moves after the search")
    print(f"code {code:05b} in the bit 0 vote, final code {final:05b}")

    # residual at the mid-scale transition, before and after the half step
    uncentred_window = (edge(UNCENTRED_EDGES[0]), edge(UNCENTRED_EDGES[1]))
    zero_window = (edge(ZERO_EDGES[0]), edge(ZERO_EDGES[1]))
    comparator = wave["v(comp_mid)"]
    ramp = (time, clock, flash_input, comparator, level)
    centred = centred_residual(*ramp, zero_window, edge(RAMP_EDGE), edge(PEAK_EDGE), READ_DELAY)
    uncentred = centred_residual(*ramp, uncentred_window, edge(RAMP_EDGE), edge(PEAK_EDGE), READ_DELAY)
    half_step = uncentred.mean - centred.mean
    print(f"zero-input flash level at the clock edges {edge_mean(*ramp[:3], level, *uncentred_window) * 1e3:.3f} mV "
          f"before the half step, {edge_mean(*ramp[:3], level, *zero_window) * 1e3:.3f} mV after it")
    print(f"transitions {centred.rising * 1e3:+.3f} mV rising, {centred.falling * 1e3:+.3f} mV falling, "
          f"from the centred level")
    print(f"residual {uncentred.mean * 1e3:.3f} mV uncentred, {centred.mean * 1e3:.3f} mV centred, "
          f"lag {centred.lag * 1e3:.3f} mV")

    print(f"cal_cycles = {cycles}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"half_step_mv = {half_step * 1e3:.4f}")
    print(f"residual_rising_mv = {centred.rising * 1e3:.4f}")
    print(f"residual_falling_mv = {centred.falling * 1e3:.4f}")
    print(f"residual_lag_mv = {centred.lag * 1e3:.4f}")
    print(f"uncentred_mv = {abs(uncentred.mean) * 1e3:.4f}")
    print(f"residual_mv = {abs(centred.mean) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ResidualError, WaveformError) as error:
        print(f"cal_post: {error}", file=sys.stderr)
        sys.exit(1)
