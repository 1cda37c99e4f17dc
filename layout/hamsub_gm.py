# HAMSUB transconductor layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import Canvas, build_row, check_covers, read_subckt, write_top  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
OUT = globals().get("out") or os.path.join(ROOT, "build/layout/hamsub_gm.gds")

# tails ABBAABBA in quarters, input pair and triode devices ABBA in halves, each group between dummies
GM_NMOS = [
    "dummy:XM5", "XM5/1/4", "XM6/1/4", "XM6/2/4", "XM5/2/4", "XM5/3/4", "XM6/3/4", "XM6/4/4", "XM5/4/4", "dummy:XM5",
    "dummy:XM1", "XM1/1", "XM2/1", "XM2/2", "XM1/2", "dummy:XM1",
    "dummy:XM3", "XM3/1", "XM4/1", "XM4/2", "XM3/2", "dummy:XM3",
]

# The main loads' 35 fingers do not split evenly, so no one-row order puts both
# centroids on one axis. Quarters of 9, 9, 9 and 8 fingers go ABAB and BABA on either
# side of the common-mode loads, with each load's short quarter in the left half, so
# the two centroids land 6 nm apart (printed when the script runs) and both loads
# stay symmetric about the row's middle for a linear gradient.
GM_PMOS = [
    "dummy:XM7", "XM7/1/4", "XM8/4/4", "XM7/4/4", "XM8/1/4",
    "dummy:XM9", "XM9/1", "XM10/1", "XM10/2", "XM9/2", "dummy:XM9",
    "XM8/2/4", "XM7/2/4", "XM8/3/4", "XM7/3/4", "dummy:XM7",
]

# Channel tracks from the nmos row up, mirrored about the vss shield so that each side's
# nets see the same neighbours, with the outputs between the quiet bias lines.
GM_TRACKS = ["vbn", "vbp", "outp", "inp", "sp", "vss", "sn", "inn", "outn", "vcmfb", "vdd"]
GM_PAIRS = [("outp", "outn"), ("inp", "inn"), ("sp", "sn")]
GM_SPACED = ("outp", "outn")
LEFT_PORTS = ("inp", "inn", "vbn", "vbp", "vcmfb", "vdd", "vss")
RIGHT_PORTS = ("outp", "outn", "vdd", "vss")
MATCHED = (("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"), ("XM7", "XM8"), ("XM9", "XM10"))


def centroid_gaps(devices, placed):
    """Distance between the finger centroids of each matched pair, in nm."""
    sums = {}
    for part in placed:
        if part["entry"].startswith("dummy:"):
            continue
        pitch = devices[part["name"]]["l"] + 380
        total, count = sums.get(part["name"], (0, 0))
        for finger in range(part["fingers"]):
            total += part["x"] + (finger + 0.5) * pitch
        sums[part["name"]] = (total, count + part["fingers"])
    centre = {name: total / count for name, (total, count) in sums.items()}
    return {pair: abs(centre[pair[0]] - centre[pair[1]]) for pair in MATCHED}


def build_gm(layout, library):
    """One transconductor: nmos row, channel and pmos row inside their guard rings."""
    ports, devices = read_subckt(os.path.join(CELLS, "hamsub_gm.spice"), "hamsub_gm")
    devices = {device["name"]: device for device in devices}
    check_covers(devices, GM_NMOS, ("nmos",))
    check_covers(devices, GM_PMOS, ("pmos",))

    placed = []
    cell, width, height, tracks = build_row(layout, library, "hamsub_gm", devices, GM_NMOS, GM_PMOS,
                                            LEFT_PORTS, RIGHT_PORTS, pairs=GM_PAIRS, order=GM_TRACKS,
                                            spaced=GM_SPACED, guard=True, placed=placed)
    for (first, second), gap in centroid_gaps(devices, placed).items():
        print(f"hamsub_gm: {first} and {second} centroids {gap:.1f} nm apart")

    # port labels at the track ends
    canvas = Canvas(layout, cell)
    for net in LEFT_PORTS:
        canvas.label(4, net, 300, tracks[net])
    for net in RIGHT_PORTS:
        if net not in LEFT_PORTS:
            canvas.label(4, net, width - 300, tracks[net])
    missing = set(ports) - set(LEFT_PORTS) - set(RIGHT_PORTS)
    if missing:
        raise ValueError(f"ports not labelled: {sorted(missing)}")
    return cell


write_top(build_gm, "hamsub_gm", OUT)
