"""Filter pole check on a block-run folder"""

import argparse
import sys
from pathlib import Path

from .errors import ModelError
from .fit import fit_filter

# Real pole and pair (MHz) fitted to the model bench with the extracted array,
# `signoff sim signoff/hamsub.toml model --corner CORNER`.
NOMINAL = {"tt": (144.7, 124.1), "ss_cold": (122.2, 95.3), "ff_hot": (168.6, 147.0)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pole",
                                     description="Fit the filter's poles to a model .ac record and check them against their nominal.")
    parser.add_argument("folder", help="run folder of the model bench, holding model_ac.txt")
    parser.add_argument("--expect", type=float, nargs=2, metavar=("REAL", "PAIR"),
                        help="nominal real pole and pair frequency, MHz (default: the nominal of the corner that names the folder)")
    parser.add_argument("--tolerance", type=float, default=5.0, help="allowed deviation of each, percent (default 5)")
    options = parser.parse_args(arguments)

    # nominal of this corner
    expected = options.expect or NOMINAL.get(Path(options.folder).name)
    if expected is None:
        print(f"pole: no nominal for {Path(options.folder).name}; give --expect REAL PAIR", file=sys.stderr)
        return 2

    # fit and compare
    try:
        response = fit_filter(options.folder)
    except ModelError as error:
        print(f"pole: {error}", file=sys.stderr)
        return 2
    print(f"pole: real pole {response.real_pole_hz / 1e6:.2f} MHz, pair {response.pair_hz / 1e6:.2f} MHz, "
          f"Q {response.q:.3f}, delay {response.delay * 1e9:.3f} ns")
    moved = False
    for name, fitted, nominal in zip(("real pole", "pair"), (response.real_pole_hz / 1e6, response.pair_hz / 1e6), expected):
        deviation = 100 * (fitted / nominal - 1)
        print(f"pole: {name} {deviation:+.2f} % from {nominal:.2f} MHz, tolerance {options.tolerance:.1f} %")
        moved |= abs(deviation) > options.tolerance
    if moved:
        print("pole: FAIL, the filter's poles have moved", file=sys.stderr)
        return 1
    print("pole: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
