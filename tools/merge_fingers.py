#!/usr/bin/env python3
"""Finger merge of an extracted netlist"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
COUNT = "m"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def written(value):
    return "0" if value == 0 else f"{value:.7g}"


def logical_lines(path):
    """Physical lines joined at their '+' continuations, each with its first line number."""
    lines = []
    for index, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith("+"):
            if not lines or lines[-1]["kind"] != "card":
                raise MergeError(f"{path}:{index}: continuation line with no card to join")
            lines[-1]["text"] += " " + text[1:].strip()
            lines[-1]["raw"].append(text)
            continue
        stripped = text.strip()
        kind = "card" if stripped and not stripped.startswith("*") else "other"
        lines.append({"line": index, "text": stripped, "raw": [text], "kind": kind})
    return lines


class Device:
    def __init__(self, where, tokens):
        self.where = where
        self.name = tokens[0]
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional, pairs = tokens[:split], tokens[split:]
        if len(positional) < 3:
            raise MergeError(f"{where}: subcircuit instance without nodes and model")
        self.model = positional[-1]
        self.nodes = positional[1:-1]
        self.params = []
        for pair in pairs:
            key, _, text = pair.partition("=")
            if not key or not text or "=" in text:
                raise MergeError(f"{where}: cannot read the parameter {pair!r}")
            if key.lower() in (name for name, _ in self.params):
                raise MergeError(f"{where}: parameter {key} given twice")
            self.params.append((key.lower(), text))

    @property
    def is_mos(self):
        return MOS_MODEL.match(self.model) is not None


class Transistor:
    def __init__(self, device):
        where = device.where
        if len(device.nodes) != 4:
            raise MergeError(f"{where}: {device.model} needs 4 nodes, found {len(device.nodes)}")
        self.device = device
        self.drain, self.gate, self.source, self.bulk = device.nodes
        self.values = {key: number(text, f"{where}: {key}") for key, text in device.params}
        for key in ("w", "l"):
            if key not in self.values:
                raise MergeError(f"{where}: {device.name} has no {key}")

        # Refuse a netlist that is merged already, which signoff extract hands back when the
        # configuration's extracted key is set.
        for key in ("ng", COUNT):
            if self.values.get(key, 1) != 1:
                raise MergeError(f"{where}: {device.name} has {key}={self.values[key]:g}, "
                                 "expected one finger an instance as Magic writes them")
        self.areas = {key: self.values.get(key, 0.0) for key in AREAS}

    @property
    def is_tied(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        sizes = tuple(sorted((key, float(f"{value:.9g}")) for key, value in self.values.items() if key not in AREAS + (COUNT,)))
        return (self.device.model.lower(), self.gate, self.bulk, tuple(sorted((self.drain, self.source))), sizes)

    def on(self, net):
        """Area and perimeter of this finger's terminal on net, as (area, perimeter)."""
        if self.drain == net:
            return self.areas["ad"], self.areas["pd"]
        return self.areas["as"], self.areas["ps"]


def merged_card(fingers):
    first = fingers[0]
    drain, source = first.drain, first.source
    total = len(fingers)

    # average each net's area and perimeter over the fingers
    if drain == source:
        areas = {key: sum(finger.areas[key] for finger in fingers) / total for key in AREAS}
    else:
        drain_area = sum(finger.on(drain)[0] for finger in fingers)
        drain_perimeter = sum(finger.on(drain)[1] for finger in fingers)
        source_area = sum(finger.on(source)[0] for finger in fingers)
        source_perimeter = sum(finger.on(source)[1] for finger in fingers)
        areas = {"ad": drain_area / total, "pd": drain_perimeter / total, "as": source_area / total, "ps": source_perimeter / total}

    # keep every other parameter as written, pre_layout among them
    params = [(key, written(areas[key]) if key in AREAS else text) for key, text in first.device.params if key != COUNT]
    params += [(key, written(areas[key])) for key in AREAS if key not in dict(first.device.params)]
    params.append((COUNT, str(total)))
    return " ".join([first.device.name, drain, first.gate, source, first.bulk, first.device.model] + [f"{key}={value}" for key, value in params])


def merge(source_path):
    """Merged netlist text and a summary, or MergeError."""
    path = Path(source_path)
    if not path.is_file():
        raise MergeError(f"{path}: no such file")
    lines = logical_lines(path)

    # read every card
    inside = None
    subcircuits = 0
    transistors = {}
    groups = {}
    dropped = set()
    kept = {"C": 0, "R": 0, "X": 0}
    for entry in lines:
        where = f"{path}:{entry['line']}"
        text = entry["text"]
        if entry["kind"] != "card":
            continue
        tokens = text.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if inside is not None:
                raise MergeError(f"{where}: .subckt inside {inside}")
            if len(tokens) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            inside = tokens[1]
            subcircuits += 1
            continue
        if card == ".ends":
            if inside is None:
                raise MergeError(f"{where}: .ends without .subckt")
            inside = None
            continue
        if card == ".end":
            continue
        if inside is None:
            raise MergeError(f"{where}: card outside a subcircuit: {text}")
        letter = card[0]
        if letter in "cr":
            if len(tokens) != 4:
                raise MergeError(f"{where}: expected 'name node node value': {text}")
            number(tokens[3], where)
            kept[letter.upper()] += 1
            continue
        if letter != "x":
            raise MergeError(f"{where}: card not understood: {text}")
        device = Device(where, tokens)
        if not device.is_mos:
            kept["X"] += 1
            continue
        transistor = Transistor(device)

        # Drop dummies with all four terminals on one net, as LVS does. Magic hands the rest
        # of that net's diffusion to one of them (as = 1170 um2 on vss in the array), which
        # simulates as a junction shorted on itself.
        if transistor.is_tied:
            dropped.add(id(entry))
            continue

        # The kit replaces both junctions with its own estimate from w when as is zero, which
        # a merged instance can't reproduce for one finger among many.
        if transistor.areas["as"] <= 1e-50:
            raise MergeError(f"{where}: {device.name} has no source area, so the kit would estimate its junctions")

        # Fingers of one drawn device merge, and so do separate devices that share every net
        # and size (the halves of a split pair or of the clock transistor). That is exact for
        # the nominal circuit. The kit draws one mismatch value an instance, scaled by
        # 1/sqrt(m w l), so a merged instance draws the spread of its fingers together; its w and
        # l terms are drawn once for all of them. Devices on different nets stay apart.
        transistors[id(entry)] = transistor
        groups.setdefault((inside, transistor.key()), []).append(transistor)
    if inside is not None:
        raise MergeError(f"{path}: subcircuit {inside} has no .ends")
    if subcircuits == 0:
        raise MergeError(f"{path}: no subcircuit")

    # write the merged cards where their first finger stood
    leaders = {id(fingers[0]): fingers for fingers in groups.values()}
    fingers_in = len(transistors)
    output = []
    for entry in lines:
        transistor = transistors.get(id(entry))
        if transistor is None:
            if id(entry) not in dropped:
                output.extend(entry["raw"])
            continue
        fingers = leaders.get(id(transistor))
        if fingers is None:
            continue
        if len(fingers) == 1:
            output.extend(entry["raw"])
        else:
            output.append(merged_card(fingers))
    summary = {
        "instances": len(transistors) + len(dropped),
        "fingers": fingers_in,
        "merged": len(groups),
        "dummies": len(dropped),
        "capacitors": kept["C"],
        "resistors": kept["R"],
        "other": kept["X"],
    }
    note = (f"* fingers merged: {summary['instances']} MOS instances became {summary['merged']}, "
            f"{summary['dummies']} tied dummies dropped")
    first_card = next(index for index, text in enumerate(output) if text.strip() and not text.startswith("*"))
    output.insert(first_card, note)
    return "\n".join(output) + "\n", summary


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    arguments = parser.parse_args(argv)
    target = Path(arguments.target)
    if target.resolve() == Path(arguments.source).resolve():
        print("merge_fingers: the merged netlist would overwrite its source", file=sys.stderr)
        return 1

    # Remove the old output first, so that a failed merge never leaves a stale netlist behind.
    if target.exists():
        target.unlink()

    print(f"merge_fingers: reading {arguments.source}")
    try:
        text, summary = merge(arguments.source)
    except (MergeError, OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {summary['instances']} MOS instances, {summary['dummies']} tied dummies dropped, "
          f"{summary['fingers']} fingers merged into {summary['merged']} instances")
    print(f"merge_fingers: kept {summary['capacitors']} capacitors, {summary['resistors']} resistors, "
          f"{summary['other']} other subcircuit instances")
    write_atomic(target, text)
    print(f"merge_fingers: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
