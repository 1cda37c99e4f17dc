"""HAMSUB settling figures from the settle bench record"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.settling import SettleError, final_level, settle_time, settled_error  # noqa: E402
from measure.waveform import WaveformError, falling_edges, read_wrdata, rising_edges  # noqa: E402

COLUMNS = ["v(clk)", "vd", "v(trim4)", "v(trim3)", "v(trim0)", "v(trim_half)", "v(cal_short)"]

# The LO residue and the latches' kickback repeat every 8 ns (4 clock and 3 LO
# periods). Each point is compared with the point a whole number of periods
# later in the last period before the next event, which takes the residue out
# without the 8 ns smear of a moving average. The comparator sees the same
# waveform at its edges, so the decisions are listed as well.
PERIOD = 8e-9
LIMIT = 0.3e-3
HOLD = 4e-9

# events as the deck orders them, each found on its control
EVENTS = [
    ("reset", "v(cal_short)", "rise"),
    ("step16", "v(trim4)", "fall"),
    ("step8", "v(trim3)", "rise"),
    ("step1", "v(trim0)", "rise"),
    ("release", "v(cal_short)", "fall"),
    ("half", "v(trim_half)", "rise"),
]


def event_times(wave, level):
    times = []
    for name, control, direction in EVENTS:
        find = rising_edges if direction == "rise" else falling_edges
        crossings = find(wave["time"], wave[control], level)
        used = [t for t in crossings if not times or t > times[-1]]
        if not used:
            raise SettleError(f"no {direction} of {control} for the {name} event")
        times.append(used[0])
    return times


def late_decisions(edges, time, flash_input, start, end):
    """Clock edges after start whose sample is more than LIMIT off the settled waveform."""
    inside = edges[(edges > start) & (edges < end - PERIOD)]
    error = settled_error(time, flash_input, inside, end, PERIOD)
    late = np.nonzero(np.abs(error) > LIMIT)[0]
    return (late[-1] + 1 if late.size else 0), error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SettleError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    level = float(vdd) / 2
    path = os.path.join(folder, "settle_wave.txt")
    print(f"reading {path}")
    wave = read_wrdata(path, COLUMNS)
    time, flash_input = wave["time"], wave["vd"]

    # find the events and the decision edges
    starts = event_times(wave, level)
    ends = starts[1:] + [time[-1]]
    edges = rising_edges(time, wave["v(clk)"], level)
    if edges.size == 0:
        raise SettleError("the clock never rises")

    # settle time and settled level after each event
    figures = {}
    levels = []
    for (name, _, _), start, end in zip(EVENTS, starts, ends):
        settle, largest = settle_time(time, flash_input, start, end, PERIOD, LIMIT, HOLD)
        levels.append(final_level(time, flash_input, end, PERIOD))
        late, error = late_decisions(edges, time, flash_input, start, end)
        print(f"{name} at {start * 1e9:.2f} ns: level {levels[-1] * 1e3:.3f} mV, largest error {largest * 1e3:.2f} mV, "
              f"settled after {settle * 1e9:.2f} ns, {late} late decisions")
        print("   error at each decision (mV): " + " ".join(f"{value * 1e3:.2f}" for value in error[:12]))
        figures[f"{name}_ns"] = settle * 1e9

    # step sizes from the settled levels
    reset, step16, step8, step1, release, half = levels
    code_step = (step8 - step16) / 8
    print(f"code step from the 16-code step {(reset - step16) / 16 * 1e3:.4f} mV, from the 8-code step "
          f"{code_step * 1e3:.4f} mV, from the 1-code step {(step1 - step8) * 1e3:.4f} mV")
    figures["code_step_mv"] = code_step * 1e3
    figures["half_step_mv"] = (half - release) * 1e3
    figures["short_release_mv"] = (release - step1) * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SettleError, WaveformError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
