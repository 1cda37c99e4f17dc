#!/usr/bin/env python3
"""Crossed-corner table"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path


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
        rows.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                     "max": spec.get("max"), "unit": spec.get("unit", ""), "corners": spec.get("corners", corners)})
    if not rows or not corners:
        raise TableError(f"{config}: no rows or no corners")
    return corners, rows


def values_of(path):
    """Figures of a run's values.csv, by row and corner."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            values = {}
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from error
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} at {line['where']} is not finite")
                values[(line["row"], line["where"])] = value
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def margin(row, value):
    """Distance of a figure to the nearer limit, negative where it is missed."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def table(config, values_path):
    """Markdown table of every row at every crossing with the least margin of each."""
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
            cells.append(f"{value:.4g}")
            distance = margin(row, value)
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
