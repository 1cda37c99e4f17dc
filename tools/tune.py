#!/usr/bin/env python3
"""HAMSUB tuning mode"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-20.0, 27.0, 85.0)
CODES = tuple(range(8))
# The code is chosen once per part at room temperature and held over temperature.
CHOICE_TEMPERATURE = 27.0
TARGET_MHZ = 125.0
TARGET_SPAN = 0.12
REJECTION_DB = 22.0
COMMAND = "make tune"
FIGURE = re.compile(r"(?m)^(f3db_mhz|rej375_db)_code(\d+) = (\S+)\s*$")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
FOLDER = re.compile(r"^(\w+?)_temp_(-?\d+(?:\.\d*)?)$")


class TuneError(Exception):
    pass


def current_eighths(code):
    """Filter bias current of a code in eighths of the unit: a fixed 4/8 leg and switched 4/8, 2/8 and 1/8 legs."""
    return 4 + code


def read_run(folder):
    """fc in MHz and rejection at 375 MHz in dB of every code, from one run's log."""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise TuneError(f"{log} is missing; make it with `{COMMAND}`")
    text = log.read_text(errors="replace")
    figures = {}
    for name, code, value in FIGURE.findall(text):
        key = (int(code), name)
        try:
            number = float(value)
        except ValueError:
            raise TuneError(f"{log}: {name}_code{code} reads '{value}', not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise TuneError(f"{log}: {name}_code{code} = {value} is not a positive finite figure")
        if key in figures:
            raise TuneError(f"{log}: {name}_code{code} is printed twice")
        figures[key] = number
    missing = [f"{name}_code{code}" for code in CODES for name in ("f3db_mhz", "rej375_db") if (code, name) not in figures]
    if missing:
        raise TuneError(f"{log}: no figure for {', '.join(missing)}")
    return {code: (figures[code, "f3db_mhz"], figures[code, "rej375_db"]) for code in CODES}


def run_temperature(folder):
    """The temperature that every analysis of a run was done at."""
    log = Path(folder) / "run.log"
    found = {float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))} if log.exists() else set()
    if len(found) != 1:
        raise TuneError(f"{log}: expected one analysis temperature, found {sorted(found) or 'none'}")
    return found.pop()


def read_sweep(root):
    """Every corner and temperature of a tune run: (corner, temperature) to {code: (fc, rejection)}."""
    runs = Path(root) / "spec" / "tune"
    if not runs.is_dir():
        raise TuneError(f"{runs} is missing; make it with `{COMMAND}`")
    sweep = {}
    for folder in sorted(runs.iterdir()):
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        corner, temperature = match[1], float(match[2])
        if corner not in CORNERS or temperature not in TEMPERATURES:
            continue
        sweep[corner, temperature] = read_run(folder)
        if (simulated := run_temperature(folder)) != temperature:
            raise TuneError(f"{folder}: the run was simulated at {simulated:g} C, not {temperature:g} C")
    missing = [f"{corner} at {temperature:g} C" for corner in CORNERS for temperature in TEMPERATURES if (corner, temperature) not in sweep]
    if missing:
        raise TuneError(f"{runs} has no run for {', '.join(missing)}; make it with `{COMMAND}`")
    return sweep


def choose(codes):
    """The code whose fc lies nearest the target; of two as near, the one with less current."""
    return min(codes, key=lambda code: (abs(codes[code][0] - TARGET_MHZ), code))


def chosen_codes(sweep):
    return {corner: choose(sweep[corner, CHOICE_TEMPERATURE]) for corner in CORNERS}


def window(sweep, chosen):
    """Lowest and highest fc and lowest rejection over every corner and temperature on the chosen codes, each with its place."""
    points = [(sweep[corner, temperature][code], corner, temperature) for corner, code in chosen.items() for temperature in TEMPERATURES]
    low = min(points, key=lambda point: point[0][0])
    high = max(points, key=lambda point: point[0][0])
    rejection = min(points, key=lambda point: point[0][1])
    return {"fc_low": (low[0][0], low[1], low[2]), "fc_high": (high[0][0], high[1], high[2]),
            "rejection": (rejection[0][1], rejection[1], rejection[2])}


def target_misses(reach):
    """What the reached window misses of 125 MHz +-12 percent with 22 dB of rejection."""
    misses = []
    if reach["fc_low"][0] < TARGET_MHZ * (1 - TARGET_SPAN):
        misses.append(f"fc {reach['fc_low'][0]:.1f} MHz under {TARGET_MHZ * (1 - TARGET_SPAN):.0f} MHz")
    if reach["fc_high"][0] > TARGET_MHZ * (1 + TARGET_SPAN):
        misses.append(f"fc {reach['fc_high'][0]:.1f} MHz over {TARGET_MHZ * (1 + TARGET_SPAN):.0f} MHz")
    if reach["rejection"][0] < REJECTION_DB:
        misses.append(f"rejection {reach['rejection'][0]:.2f} dB under {REJECTION_DB:g} dB")
    return misses


def table(sweep, chosen):
    """fc and rejection of every code, corner and temperature, chosen codes marked."""
    head = "| Code | Current | " + " | ".join(f"{corner} {temperature:g} C" for corner in CORNERS for temperature in TEMPERATURES) + " |"
    lines = [head, "|---" * (head.count("|") - 1) + "|"]
    for code in CODES:
        cells = []
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                fc, rejection = sweep[corner, temperature][code]
                mark = "**" if chosen[corner] == code else ""
                cells.append(f"{mark}{fc:.1f} / {rejection:.1f}{mark}")
        lines.append(f"| {code:03b} | {current_eighths(code)}/8 | " + " | ".join(cells) + " |")
    return lines


def place(point, unit):
    value, corner, temperature = point
    return f"{value:.2f} {unit} at {corner}, {temperature:g} C"


def report(sweep):
    chosen = chosen_codes(sweep)
    reach = window(sweep, chosen)
    lines = ["fc in MHz / rejection at 375 MHz in dB; the chosen code of each corner in bold", ""]
    lines += table(sweep, chosen)
    lines += ["", "chosen codes at 27 C, nearest 125 MHz: " + ", ".join(
        f"{corner} {code:03b} ({sweep[corner, CHOICE_TEMPERATURE][code][0]:.1f} MHz)" for corner, code in chosen.items())]
    lines += [f"fc lowest {place(reach['fc_low'], 'MHz')}", f"fc highest {place(reach['fc_high'], 'MHz')}",
              f"rejection lowest {place(reach['rejection'], 'dB')}"]
    misses = target_misses(reach)
    goal = f"{TARGET_MHZ * (1 - TARGET_SPAN):.0f} to {TARGET_MHZ * (1 + TARGET_SPAN):.0f} MHz with {REJECTION_DB:g} dB"
    lines.append(f"target {goal}: " + ("reached" if not misses else "missed, " + "; ".join(misses)))
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/tune.py", description="Tabulate the tune bench and choose a code per corner.")
    parser.add_argument("--run", default="build/tune", help="folder of the tune run (default build/tune)")
    options = parser.parse_args(arguments)
    print(f"tune: reading {options.run}", flush=True)
    try:
        lines = report(read_sweep(options.run))
    except TuneError as error:
        print(f"tune: FAIL, {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
