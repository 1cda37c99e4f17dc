#!/usr/bin/env python3
"""Crossed-corner table"""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, limit_text, margin, read_values  # noqa: E402


class TableError(ValueError):
    pass


def rows_of(config):
    """Rows of a configuration in their written order, with their corners."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from error
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{config}: row {spec.get('name')} has no limit")
        bench, _, figure = spec["figure"].partition(".")
        rows.append(dict(spec, bench=bench, figure=figure, corners=spec.get("corners", corners)))
    if not rows or not corners:
        raise TableError(f"{config}: no rows or no corners")
    return corners, rows


def values_of(path):
    """Figures of a run's values.csv, by row and corner."""
    try:
        found = read_values(path)
    except (OSError, DatasheetError) as error:
        raise TableError(f"{path}: {error}") from error
    if not found:
        raise TableError(f"{path}: no figures")
    return {(name, corner): value for name, entries in found.items() for corner, _, value, _ in entries}


def table(config, values_path):
    """Markdown table of every row at every crossing, each figure with its margin, and each row's least margin."""
    corners, rows = rows_of(config)
    values = values_of(values_path)
    lines = ["| Bench | Figure | Limit | " + " | ".join(corners) + " | Least margin |",
             "|---" * (len(corners) + 4) + "|"]
    missing = []
    for row in rows:
        cells, worst = [], None
        for corner in corners:
            if corner not in row["corners"]:
                cells.append("")
                continue
            value = values.get((row["name"], corner))
            if value is None:
                cells.append("not measured")
                missing.append(f"{row['name']} at {corner}")
                continue
            distance = margin(row, value)
            cells.append(f"{value:.4g} ({distance:.3g})")
            if worst is None or distance < worst[0]:
                worst = (distance, corner)
        least = "none measured" if worst is None else f"{worst[0]:.3g} at {worst[1]}"
        lines.append(f"| {row['bench']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + f" | {least} |")
    return "\n".join(lines), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values")
    args = parser.parse_args(argv)
    print(f"crossed_table: reading {args.config} and {args.values}", file=sys.stderr)
    text, missing = table(args.config, args.values)
    print(text)
    for item in missing:
        print(f"crossed_table: not measured: {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        sys.exit(2)
