# HAMSUB trim DAC layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import (DEVICE_GAP, METAL, NWELL, Canvas, build_row, check_covers, guard_ring, microns, read_subckt,  # noqa: E402
                  write_top)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
OUT = globals().get("out") or os.path.join(ROOT, "build/layout/hamsub_trimdac.gds")

# Unit array, top row first, one letter a unit: bits 4 to 0, H and S the half unit's
# upper (tailh) and lower (stackh) device, D a reference diode and d a dummy. The bits
# and the half unit are point-symmetric about bit 0 in the centre. Five diodes and one
# dummy cannot both be, so the odd diode sits one column right of the centre, which
# scales every bit alike and leaves the steps alone.
ARRAY = [
    "43D414H434D23",
    "43424d0D42434",
    "32D434S414D34",
]
GROUPS = {"4": "tail4", "3": "tail3", "2": "tail2", "1": "tail1", "0": "tail0", "H": "tailh", "S": "stackh", "D": "iref"}
NAMES = {"4": "bit 4", "3": "bit 3", "2": "bit 2", "1": "bit 1", "0": "bit 0", "H": "half", "D": "diodes"}

ARRAY_TRACKS = ["vss", "iref", "tail4", "tail3", "tail2", "tail1", "tail0", "tailh", "stackh"]
BUS_LEFT = ["vss", "tail4", "tail3", "tail2", "tail1", "tail0", "tailh", "stackh"]
BUS_RIGHT = ["vss", "iref"]
SWITCHES = ["XMP4", "XMN4", "XMP3", "XMN3", "XMP2", "XMN2", "XMP1", "XMN1", "XMP0", "XMN0", "XMPH", "XMNH"]
SWITCH_PORTS = ("outp", "outn", "trim4", "trimb4", "trim3", "trimb3", "trim2", "trimb2", "trim1", "trimb1",
                "trim0", "trimb0", "trim_half", "trim_halfb")
SWITCH_TAILS = ("tail4", "tail3", "tail2", "tail1", "tail0", "tailh", "vss")

# Reference loop right of the right bus: OTA and current mirror in one row, the
# reference and nulling resistors in a row above it, the Miller capacitor on top.
# The resistor's seven series segments are drawn as one device folded in seven, an odd
# number so that its two ends lie on opposite sides.
REFERENCE_N = ["XMB", "XMT", "XMA1", "XMA2"]
REFERENCE_P = ["XML1", "XML2", "XMV", "XMR"]
SEGMENTS = [f"XRT{index}" for index in range(1, 8)]
RESISTORS = ["XRT", "XRZ"]
COLUMNS = ["miller", "force", "ota_out", "vss", "vdd"]

BUS_PITCH = 800
BUS_HALF = 150
ROW_GAP = 400
TOP_VIA = 420


def unit_of(device):
    """Group letter of a unit sink or diode, from its drain."""
    for letter, net in GROUPS.items():
        if device["kind"] == "nmos" and device["d"] == net and device["g"] == "iref":
            return letter
    return None


def assign(devices):
    """Device name for every unit of the array, in map order."""
    pools = {}
    for name, device in devices.items():
        letter = unit_of(device)
        if letter:
            pools.setdefault(letter, []).append(name)
    wanted = {letter: sum(row.count(letter) for row in ARRAY) for letter in GROUPS}
    for letter, net in GROUPS.items():
        found = len(pools.get(letter, []))
        if found != wanted[letter]:
            raise ValueError(f"{net}: {found} units in the schematic, {wanted[letter]} in the array")
    grid = []
    for row in ARRAY:
        grid.append([pools[letter].pop(0) if letter in GROUPS else None for letter in row])
    return grid


def centroids(grid, placed_rows, pitch_x):
    """Centroid of each group relative to the centre of the array, in nm."""
    points = {}
    for row_index, names in enumerate(grid):
        y, placed = placed_rows[row_index]
        units = [part for part in placed if part["row"] == "n"][1:-1]
        for letter, name, part in zip(ARRAY[row_index], names, units):
            points.setdefault(letter, []).append((part["x"] + pitch_x / 2, y))
    everything = [point for group in points.values() for point in group]
    centre_x = sum(x for x, _ in everything) / len(everything)
    centre_y = sum(y for _, y in everything) / len(everything)
    merged = dict(points)
    merged["H"] = points["H"] + points.pop("S")
    return {letter: (sum(x for x, _ in group) / len(group) - centre_x, sum(y for _, y in group) / len(group) - centre_y)
            for letter, group in merged.items() if letter in NAMES}


def via_stack(canvas, x, y, low, high):
    """Vias and pads from metal low up to metal high at one point."""
    for level in range(low, high):
        canvas.via(level, x, y)
        canvas.pad(level + 1, x, y)


def build_reference(layout, library, top, canvas, devices, left, bottom):
    """Reference loop from its left edge and bottom: rows, capacitor and the columns that join them."""
    segment = devices[SEGMENTS[0]]
    if any(devices[name]["w"] != segment["w"] or devices[name]["l"] != segment["l"] for name in SEGMENTS):
        raise ValueError("reference resistor segments differ")
    chain = ["force"] + [devices[name]["c"] for name in SEGMENTS]
    if [devices[name]["a"] for name in SEGMENTS] != chain[:-1] or chain[-1] != "vss":
        raise ValueError("reference resistor segments are not one chain from force to vss")
    folded = dict(devices, XRT={"name": "XRT", "kind": "rppd", "a": "force", "c": "vss", "w": segment["w"],
                                "l": segment["l"] * len(SEGMENTS)})

    # OTA and mirror row, resistor row above it
    placed = {}
    reference, reference_width, reference_height, reference_tracks = build_row(
        layout, library, "hamsub_trimdac_reference", devices, REFERENCE_N, REFERENCE_P,
        ("iref", "ibias", "vref"), ("force", "ota_out", "vss", "vdd"))
    top.insert(pya.CellInstArray(reference.cell_index(), pya.Trans(left, bottom)))
    placed["reference"] = (reference_width, {net: bottom + y for net, y in reference_tracks.items()})
    resistor_y = bottom + reference_height + 2500
    resistors, resistors_width, resistors_height, resistor_tracks = build_row(
        layout, library, "hamsub_trimdac_resistors", folded, RESISTORS, [], (), ("force", "ota_out", "miller", "vss"),
        folded={"XRT": len(SEGMENTS)})
    top.insert(pya.CellInstArray(resistors.cell_index(), pya.Trans(left, resistor_y)))
    placed["resistors"] = (resistors_width, {net: resistor_y + y for net, y in resistor_tracks.items()})

    # Miller capacitor above the rows
    cap = devices["XCC"]
    cap_w, cap_l = microns(cap["params"]["w"]), microns(cap["params"]["l"])
    cap_x, cap_y = left + 1500, resistor_y + resistors_height + 1500
    cell = library.get("cmim", w=cap["params"]["w"], l=cap["params"]["l"])
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(cap_x, cap_y)))

    # columns right of both rows, each row's tracks out to them on metal 4
    cells_right = left + max(reference_width, resistors_width)
    column_x = {net: cells_right + 1000 + index * BUS_PITCH for index, net in enumerate(COLUMNS)}
    ends = {net: [] for net in COLUMNS}
    for width, tracks in placed.values():
        for net, y in tracks.items():
            if net in column_x:
                canvas.box(METAL[4], left + width - 300, y - 100, column_x[net] + BUS_HALF, y + 100)
                canvas.via(4, column_x[net], y)
                ends[net].append(y)

    # bottom plate to miller on metal 5, top plate to force through a top via
    plate_y = cap_y + cap_l // 2
    canvas.box(METAL[5], cap_x + cap_w, plate_y - 500, column_x["miller"] + BUS_HALF, plate_y + 500)
    ends["miller"].append(plate_y)
    tie_x, tie_y = column_x["force"], plate_y + cap_l // 4
    canvas.box((126, 0), cap_x, tie_y - 1000, tie_x + 1000, tie_y + 1000)
    canvas.box(METAL[5], tie_x - 500, tie_y - 500, tie_x + 500, tie_y + 500)
    canvas.box((125, 0), tie_x - TOP_VIA // 2, tie_y - TOP_VIA // 2, tie_x + TOP_VIA // 2, tie_y + TOP_VIA // 2)
    ends["force"].append(tie_y)
    for net, x in column_x.items():
        if net in ("vss", "vdd"):
            continue
        canvas.box(METAL[5], x - BUS_HALF, min(ends[net]) - 300, x + BUS_HALF, max(ends[net]) + 300)
    return placed["reference"][1], column_x, ends, cap_y + cap_l


def build_dac(layout, library):
    """Unit array with dummies, steering switches and bias capacitor below it, reference loop beside it, inside two rings."""
    ports, devices = read_subckt(os.path.join(CELLS, "hamsub_trimdac.spice"), "hamsub_trimdac")
    devices = {device["name"]: device for device in devices}
    grid = assign(devices)
    dummy = f"dummy:{grid[0][0]}"
    check_covers(devices, [name for row in grid for name in row if name] + SWITCHES + REFERENCE_N + REFERENCE_P,
                 ("nmos", "pmos"))
    check_covers(devices, SEGMENTS + ["XRZ"], ("rppd",))
    top = layout.create_cell("hamsub_trimdac")
    canvas = Canvas(layout, top)

    # bus columns left of the array, switch row below it with every track out at its left edge
    bus_x = {net: 1000 + index * BUS_PITCH for index, net in enumerate(BUS_LEFT)}
    array_x = bus_x[BUS_LEFT[-1]] + 1500
    switch, _, switch_height, switch_tracks = build_row(
        layout, library, "hamsub_trimdac_switches", devices, SWITCHES, [], SWITCH_PORTS + SWITCH_TAILS,
        pairs=[("outp", "outn")])
    top.insert(pya.CellInstArray(switch.cell_index(), pya.Trans(array_x, 0)))

    # unit rows with a row of dummies below and above
    rows = [[dummy] * (len(ARRAY[0]) + 2)]
    rows += [[dummy] + [name or dummy for name in names] + [dummy] for names in reversed(grid)]
    rows += [[dummy] * (len(ARRAY[0]) + 2)]
    y = switch_height + 2000
    placed_rows, row_tracks, array_width = [], [], 0
    for index, order in enumerate(rows):
        placed = []
        active = 0 < index < len(rows) - 1
        cell, width, height, tracks = build_row(
            layout, library, f"hamsub_trimdac_row{index}", devices, order, [],
            ARRAY_TRACKS if active else ("vss",), ("iref", "vss") if active else ("vss",),
            order=ARRAY_TRACKS if active else None, placed=placed)
        y += 1100
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(array_x, y)))
        if active:
            placed_rows.append((y, placed))
        row_tracks.append({net: y + track_y for net, track_y in tracks.items()})
        array_width = max(array_width, width)
        y += height + ROW_GAP
    array_top = y
    array_right = array_x + array_width

    # centroids from the drawn places
    pitch_x = placed_rows[0][1][2]["x"] - placed_rows[0][1][1]["x"] - DEVICE_GAP
    found = centroids(grid, placed_rows[::-1], pitch_x)
    for letter in NAMES:
        dx, dy = found[letter]
        print(f"hamsub_trimdac: {NAMES[letter]} centroid {dx:+.1f}, {dy:+.1f} nm from the array centre")

    # left bus: every row's tracks across to their columns
    ring_bottom = -3100
    column_top = {}
    for net, x in bus_x.items():
        ends = [tracks[net] for tracks in row_tracks + [switch_tracks] if net in tracks]
        bottom = ring_bottom if net == "vss" else min(ends) - 300
        column_top[net] = max(ends)
        canvas.box(METAL[5], x - BUS_HALF, bottom, x + BUS_HALF, max(ends) + 300)
        for end in ends:
            canvas.box(METAL[4], x - BUS_HALF, end - 100, array_x + 300, end + 100)
            canvas.via(4, x, end)

    # right bus: bias and ground, down to the capacitor
    right_x = {net: array_right + 1000 + index * (BUS_PITCH + 500) for index, net in enumerate(BUS_RIGHT)}
    cap = devices["XCB"]
    cap_w, cap_l = microns(cap["params"]["w"]), microns(cap["params"]["l"])
    cap_x = right_x["vss"] - 1500 - cap_w - 600
    cap_y = 1000
    for net, x in right_x.items():
        ends = [tracks[net] for tracks in row_tracks if net in tracks]
        bottom = ring_bottom if net == "vss" else cap_y + cap_l // 2 - 500
        column_top[f"right {net}"] = max(ends)
        canvas.box(METAL[5], x - BUS_HALF - 350, bottom, x + BUS_HALF + 350, max(ends) + 300)
        for tracks in row_tracks:
            if net in tracks:
                canvas.box(METAL[4], array_right - 300, tracks[net] - 100, x + BUS_HALF, tracks[net] + 100)
                canvas.via(4, x, tracks[net])

    # bias capacitor: bottom plate to vss on metal 5, top plate to iref through a top via
    cell = library.get("cmim", w=cap["params"]["w"], l=cap["params"]["l"])
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(cap_x, cap_y)))
    canvas.box(METAL[5], cap_x + cap_w, cap_y + cap_l // 2 - 2000, right_x["vss"], cap_y + cap_l // 2 - 1000)
    tie_x, tie_y = right_x["iref"], cap_y + cap_l // 2
    canvas.box((126, 0), cap_x, tie_y - 1000, tie_x + 1000, tie_y + 1000)
    canvas.box(METAL[5], tie_x - 500, tie_y - 500, tie_x + 500, tie_y + 500)
    canvas.box((125, 0), tie_x - TOP_VIA // 2, tie_y - TOP_VIA // 2, tie_x + TOP_VIA // 2, tie_y + TOP_VIA // 2)

    # reference loop right of the right bus, its iref track into the bus
    reference_left = right_x["iref"] + 2500
    reference_tracks, column_x, ends, reference_top = build_reference(layout, library, top, canvas, devices,
                                                                       reference_left, 0)
    iref_y = reference_tracks["iref"]
    if not cap_y + cap_l // 2 - 500 < iref_y < min(column_top["right vss"], column_top["right iref"]):
        raise ValueError("reference iref track misses the bus")
    canvas.box(METAL[4], right_x["iref"] - BUS_HALF, iref_y - 100, reference_left + 300, iref_y + 100)
    canvas.via(4, right_x["iref"], iref_y)

    # substrate ring on vss, well ring on vdd around it
    left, bottom = -1500, ring_bottom
    right, upper = column_x["vdd"] + 2500, max(array_top, reference_top) + 1000
    outer = 2500
    guard_ring(canvas, left, bottom, right, upper, True)
    for x in (bus_x["vss"], right_x["vss"], column_x["vss"]):
        via_stack(canvas, x, bottom + 250, 1, 5)
    canvas.box(METAL[5], column_x["vss"] - BUS_HALF, bottom, column_x["vss"] + BUS_HALF, max(ends["vss"]) + 300)
    vdd_y = bottom - outer + 250
    canvas.box(METAL[5], column_x["vdd"] - BUS_HALF, vdd_y, column_x["vdd"] + BUS_HALF, max(ends["vdd"]) + 300)
    via_stack(canvas, column_x["vdd"], vdd_y, 1, 5)
    guard_ring(canvas, left - outer, bottom - outer, right + outer, upper + outer, False)
    for box in ((left - outer - 400, bottom - outer - 400, right + outer + 400, bottom - outer + 900),
                (left - outer - 400, upper + outer - 900, right + outer + 400, upper + outer + 400),
                (left - outer - 400, bottom - outer - 400, left - outer + 900, upper + outer + 400),
                (right + outer - 900, bottom - outer - 400, right + outer + 400, upper + outer + 400)):
        canvas.box(NWELL, *box)

    # port labels
    for net in SWITCH_PORTS:
        canvas.label(4, net, array_x + 300, switch_tracks[net])
    for net in ("ibias", "vref"):
        canvas.label(4, net, reference_left + 300, reference_tracks[net])
    canvas.label(5, "vss", bus_x["vss"], column_top["vss"])
    canvas.label(1, "vdd", left - outer + 250, (bottom + upper) // 2)
    missing = set(ports) - set(SWITCH_PORTS) - {"ibias", "vref", "vss", "vdd"}
    if missing:
        raise ValueError(f"ports not labelled: {sorted(missing)}")
    return top


write_top(build_dac, "hamsub_trimdac", OUT)
