"""HAMSUB flash thresholds from the ramp record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.transitions import TransitionError, decisions, read_columns, rms, sample, static_threshold, worst  # noqa: E402

COMPARATORS = 15
LSB = (0.89375 - 0.70625) / 8
FIRST_EDGE = 1.025e-9
PERIOD = 2e-9

# The latch starts deciding one clock-buffer delay after the edge, and its SR latch
# holds the result until the next edge, so read the bits late in the cycle.
INPUT_DELAY = 0.05e-9
DECISION_DELAY = 1.8e-9

# Skip the first cycles, because the latches' first decisions kick the input back by about
# 2 mV before the ramp has moved that far, so the record would not rise monotonically.
SETTLE_CYCLES = 2


def thresholds(path):
    """Static thresholds and lags of the fifteen comparators in a rising and falling ramp record."""
    table = read_columns(path, 2 + COMPARATORS + 1)
    time, ramp, levels, supply = table[:, 0], table[:, 1], table[:, 2:-1], table[:, -1]

    # sample every clock cycle
    cycles = int((time[-1] - FIRST_EDGE - DECISION_DELAY) // PERIOD) + 1
    edges = FIRST_EDGE + PERIOD * np.arange(SETTLE_CYCLES, cycles)
    ramp_at_edge = sample(time, ramp, edges + INPUT_DELAY)
    vdd = float(np.median(supply))
    print(f"{path}: {edges.size} cycles, ramp {ramp_at_edge[0] * 1e3:.1f} to {ramp_at_edge.max() * 1e3:.1f} "
          f"to {ramp_at_edge[-1] * 1e3:.1f} mV, vdd {vdd:.3f} V")

    # mean and half difference of the rising and falling thresholds
    found = np.zeros((COMPARATORS, 2))
    for column in range(COMPARATORS):
        bits = decisions(sample(time, levels[:, column], edges + DECISION_DELAY), vdd)
        try:
            found[column] = static_threshold(ramp_at_edge, bits)
        except TransitionError as error:
            raise TransitionError(f"t{column + 1}: {error}") from error
    return found[:, 0], found[:, 1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TransitionError("SIGNOFF_DIR is not set")
    measured, lags = thresholds(os.path.join(folder, "flash_ramp.txt"))

    # error of each comparator against (i - 8) LSB
    ideal = (np.arange(1, COMPARATORS + 1) - 8) * LSB
    errors = measured - ideal
    for index in range(COMPARATORS):
        print(f"t{index + 1:<2d} threshold {measured[index] * 1e3:8.2f} mV  ideal {ideal[index] * 1e3:8.2f} mV  "
              f"error {errors[index] * 1e3:6.2f} mV  lag {lags[index] * 1e3:5.2f} mV")

    index, value = worst(errors)
    print(f"mean error {np.mean(errors) * 1e3:.2f} mV, mean lag {np.mean(lags) * 1e3:.2f} mV")
    print(f"worst t{index + 1} at {value * 1e3:.2f} mV")
    print(f"offset_mv = {rms(errors) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except TransitionError as error:
        print(f"flash_post: {error}", file=sys.stderr)
        sys.exit(1)
