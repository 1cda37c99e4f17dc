#!/usr/bin/env python3
"""Tune bench records cut down to the lines that tools/tune.py and the datasheet read

Writes the fixture tests/cases/tune/spec/tune/*/run.log and cells.spice from the run folder of `make tune`:

    python3 tests/cases/shorten_tune_logs.py build/tune tests/cases/tune
"""

import re
import sys
from pathlib import Path

KEEP = re.compile(r"^(Circuit: |Doing analysis at TEMP = |(f3db_mhz|rej375_db)_code\d+ = )")
LISTING = re.compile(r"^\* (The cells of bench |\w+, extracted )")


def main(source, target):
    logs = sorted(Path(source).glob("spec/tune/*/run.log"))
    if not logs:
        sys.exit(f"shorten_tune_logs: no run.log under {source}/spec/tune")

    # keep the circuit titles, the analysis temperatures and the figures
    for log in logs:
        lines = [line for line in log.read_text(errors="replace").splitlines() if KEEP.match(line)]
        place = Path(target) / log.relative_to(source)
        place.parent.mkdir(parents=True, exist_ok=True)
        place.write_text("\n".join(lines) + "\n")
        print(f"shorten_tune_logs: {log} to {len(lines)} lines in {place}")

        # keep the listing's title and the names of its extracted cells
        listing = log.with_name("cells.spice")
        lines = [line for line in listing.read_text(errors="replace").splitlines() if LISTING.match(line)]
        place.with_name("cells.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shorten_tune_logs.py RUN FIXTURE")
    main(*sys.argv[1:])
