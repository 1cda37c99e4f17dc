# HAMSUB flash array layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import METAL, Canvas, build_row, check_covers, read_subckt, snap, write_top  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
OUT = globals().get("out") or os.path.join(ROOT, "build/layout/hamsub_flash.gds")

# ports of the comparator that leave at each side
LEFT_PORTS = ("inp", "inn", "refp", "refn")
RIGHT_PORTS = ("clk", "q", "ibias", "vdd", "vss")

# load resistors folded in three, so that the preamp outputs stay short
FOLDED = {"XRloadp": 3, "XRloadn": 3}


# comparator rows: input and reference pairs interdigitated ABBA between dummies,
# StrongARM and SR latch mirrored about their own axis
COMPARATOR_NMOS = [
    "dummy:XMinp", "XMinp/1", "XMinn/1", "XMinn/2", "XMinp/2", "dummy:XMinp",
    "XRloadp", "XRloadn",
    "dummy:XMrefp", "XMrefp/1", "XMrefn/1", "XMrefn/2", "XMrefp/2", "dummy:XMrefp",
    "XMsetn2", "XMsetn1", "XMcrossnp", "XMlatchp", "XMclk/1", "XMclk/2", "XMlatchn", "XMcrossnn", "XMclrn1", "XMclrn2",
    "XRdegip", "XRdegin", "XRdegrp", "XRdegrn", "XMtailin", "XMtailref",
    "XMcmrefp", "XMcmtail", "XMcmsense", "XMcmrefn",
]
COMPARATOR_PMOS = [
    "XMpdiode", "XMloadp", "XMloadn",
    "XMsetp", "XMsetq", "XMresetmp", "XMresetdp", "XMcrosspp", "XMcrosspn", "XMresetdn", "XMresetmn", "XMclrq", "XMclrp",
]
COMPARATOR_PAIRS = [("decn", "decp"), ("midn", "midp"), ("outp", "outn"), ("sourceinp", "sourceinn"),
                    ("sourcerefp", "sourcerefn"), ("setmid", "clrmid")]
COMPARATOR_AXIS = ("XMsetp", "XMclrp", ("XMclk/1", "XMclk/2"))
COMPARATOR_MIRRORED = ("XMclk/2", "XMlatchn", "XMcrossnn", "XMclrn1", "XMclrn2",
                       "XMcrosspn", "XMresetdn", "XMresetmn", "XMclrq", "XMclrp")
# Channel tracks from the nmos row up. The latch's nets lie around the vss shield so
# that both halves carry equal wire: mid and set/clear nets stay on their own side of
# the axis and share a track with their mirror image, and the decision nodes swap
# tracks at the axis. Any difference between the halves is a systematic offset, about
# 3 mV a femtofarad on the decision nodes. The preamp outputs sit apart, around the vdd
# shield among the quiet nets, because a latch node coupled to its own side's preamp
# output kicks a memory of the last decision into the next one.
COMPARATOR_TRACKS = [
    "tailin", "tailref", "sourceinp", "sourceinn", "sourcerefp", "sourcerefn", "cmsource", "loadcm", "pbias",
    "inp", "inn", "refp", "refn", "outp", "vdd", "outn", "ibias", "clk", "foot",
    "qb", "setmid|clrmid", "midn|midp", "decp", "vss", "decn", "q",
]
COMPARATOR_TWISTED = (("decn", "decp"),)
COMPARATOR_SPACED = ("outp", "outn", "decp", "decn")
SERVICE_NMOS = ["XMbias", "XMclkn1", "XMclkn2"]
SERVICE_PMOS = ["XMclkp1", "XMclkp2"]

LADDER_GAP = 4000
REF_TRACK_PITCH = 800
RIGHT_TRACK_SPACE = 1000
RIGHT_NETS = ("vss", "vdd", "ibias", "clkbuf")
INPUT_NETS = ("inp", "inn")


def draw_ladder(layout, library, canvas, devices, tap_y, pitch, x0):
    """The straight ladder: 32 halves at half the comparator pitch, taps beside their comparators."""
    halves = [devices[f"XR{side}{index}"] for index in range(1, 17) for side in ("low", "high")]
    width, length = halves[0]["w"], halves[0]["l"]
    if any(half["w"] != width or half["l"] != length for half in halves):
        raise ValueError("ladder halves differ in size")
    cell = library.get("rppd", w=f"{width / 1000:.3f}u", l=f"{length / 1000:.3f}u", b="0")
    centre = [tap_y[1] - 3 * pitch // 4 + k * pitch // 2 for k in range(-1, 33)]
    for y in centre:
        canvas.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, y - length // 2)))

    # links between halves on metal 1, taps out on metal 4
    for k in range(len(centre) - 1):
        canvas.box(METAL[1], x0 + 20, centre[k] + length // 2 + 130, x0 + width - 20, centre[k + 1] - length // 2 - 130)
    for index in range(1, 16):
        y = tap_y[index]
        x = x0 + width - 400
        for level in (1, 2, 3):
            canvas.via(level, x, y)
            canvas.pad(level + 1, x, y)

    # dummy halves shorted to the reference beside them
    for k in (0, len(centre) - 1):
        low, high = centre[k] - length // 2 - 280, centre[k] + length // 2 + 280
        for y in (low, high):
            canvas.via(1, x0 + 400, y)
        canvas.box(METAL[2], x0 + 200, low - 200, x0 + 600, high + 200)
    return x0 + width, centre[1] - length // 2 - 280, centre[-2] + length // 2 + 280


def build_array(layout, library):
    """Fifteen comparators in one column beside the ladder, with bias and clock buffer at mid-height."""
    flash_ports, flash = read_subckt(os.path.join(CELLS, "hamsub_flash.spice"), "hamsub_flash")
    _, comparator = read_subckt(os.path.join(CELLS, "hamsub_comparator.spice"), "hamsub_comparator")
    _, ladder = read_subckt(os.path.join(CELLS, "hamsub_ladder.spice"), "hamsub_ladder")
    comparator = {device["name"]: device for device in comparator}
    ladder = {device["name"]: device for device in ladder}
    service = {device["name"]: device for device in flash if device["kind"] != "instance"}
    check_covers(comparator, COMPARATOR_NMOS, ("nmos", "rppd"))
    check_covers(comparator, COMPARATOR_PMOS, ("pmos",))
    check_covers(service, SERVICE_NMOS, ("nmos",))
    check_covers(service, SERVICE_PMOS, ("pmos",))

    unit, unit_width, unit_height, unit_tracks = build_row(layout, library, "hamsub_comparator", comparator,
                                                           COMPARATOR_NMOS, COMPARATOR_PMOS, LEFT_PORTS, RIGHT_PORTS,
                                                           pairs=COMPARATOR_PAIRS, axis=COMPARATOR_AXIS,
                                                           order=COMPARATOR_TRACKS, mirrored=COMPARATOR_MIRRORED,
                                                           spaced=COMPARATOR_SPACED, twisted=COMPARATOR_TWISTED,
                                                           folded=FOLDED)
    buffer, _, buffer_height, buffer_tracks = build_row(layout, library, "hamsub_flash_service", service,
                                                        SERVICE_NMOS, SERVICE_PMOS, ("clk", "clkbuf", "ibias", "vdd", "vss"))
    top = layout.create_cell("hamsub_flash")
    canvas = Canvas(layout, top)
    pitch = snap(unit_height + 1100 + 2000, 40)

    # column of comparators, comparator i beside tap i
    ladder_x = 0
    ref_x = ladder_x + ladder["XRlow1"]["w"] + LADDER_GAP
    input_x = {net: ref_x + 16 * REF_TRACK_PITCH + 1000 + k * REF_TRACK_PITCH for k, net in enumerate(INPUT_NETS)}
    unit_x = input_x[INPUT_NETS[-1]] + 2000
    unit_y = {index: (index - 1) * pitch for index in range(1, 16)}
    for index in range(1, 16):
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(unit_x, unit_y[index])))
    tap_y = {index: unit_y[index] + unit_tracks["refp"] for index in range(1, 16)}
    _, vrefn_y, vrefp_y = draw_ladder(layout, library, canvas, ladder, tap_y, pitch, ladder_x)

    # references: tap i straight across to comparator i, tap 16 - i up or down to it
    width = ladder["XRlow1"]["w"]
    for index in range(1, 16):
        canvas.box(METAL[4], width - 600, tap_y[index] - 100, unit_x + 100, tap_y[index] + 100)
        x = ref_x + index * REF_TRACK_PITCH
        own_y = unit_y[index] + unit_tracks["refn"]
        other_y = tap_y[16 - index]
        canvas.box(METAL[5], x - 100, min(own_y, other_y) - 145, x + 100, max(own_y, other_y) + 145)
        canvas.via(4, x, own_y)
        canvas.via(4, x, other_y)
        canvas.box(METAL[4], x - 150, own_y - 100, unit_x + 100, own_y + 100)

    # inputs as a pair on metal 5 to the left of the column
    low, high = unit_y[1] - 2000, unit_y[15] + unit_height + 2000
    for net, x in input_x.items():
        canvas.box(METAL[5], x - 100, low, x + 100, high)
        for index in range(1, 16):
            y = unit_y[index] + unit_tracks[net]
            canvas.box(METAL[4], x - 150, y - 100, unit_x + 100, y + 100)
            canvas.via(4, x, y)

    # column nets on metal 5 to the right
    right_x = unit_x + unit_width + 2000
    column_x, column_half = {}, {}
    for net in RIGHT_NETS:
        column_half[net] = {"vdd": 1500, "vss": 1500, "clkbuf": 500}.get(net, 150)
        column_x[net] = right_x + column_half[net]
        right_x += 2 * column_half[net] + RIGHT_TRACK_SPACE
    for net, x in column_x.items():
        canvas.box(METAL[5], x - column_half[net], low, x + column_half[net], high)
    for index in range(1, 16):
        for net in RIGHT_NETS:
            net_in_unit = "clk" if net == "clkbuf" else net
            y = unit_y[index] + unit_tracks[net_in_unit]
            canvas.box(METAL[4], unit_x + unit_width - 100, y - 100, column_x[net] + 300, y + 100)
            canvas.via(4, column_x[net], y)

    # bias diode and clock buffer at mid-height, beyond the column nets
    buffer_x = column_x[RIGHT_NETS[-1]] + 4000
    # Keep the buffer's lines level with comparator 8's pmos row, because its own
    # channel lines pass over every column net there.
    buffer_y = unit_y[8] + snap(max(unit_tracks.values()) + 1400 - min(buffer_tracks.values()), 10)
    top.insert(pya.CellInstArray(buffer.cell_index(), pya.Trans(buffer_x, buffer_y)))
    for net in ("clkbuf", "ibias", "vdd", "vss"):
        y = buffer_y + buffer_tracks[net]
        canvas.box(METAL[4], column_x[net] - 300, y - 100, buffer_x + 100, y + 100)
        canvas.via(4, column_x[net], y)

    # port labels
    for index in range(1, 16):
        canvas.label(4, f"t{index}", unit_x + unit_width - 300, unit_y[index] + unit_tracks["q"])
    for net in ("ibias", "vdd", "vss"):
        canvas.label(5, net, column_x[net], high - 500)
    for net in INPUT_NETS:
        canvas.label(5, net, input_x[net], high - 500)
    canvas.label(4, "clk", buffer_x + 300, buffer_y + buffer_tracks["clk"])
    canvas.label(1, "vrefn", width // 2, vrefn_y)
    canvas.label(1, "vrefp", width // 2, vrefp_y)
    missing = set(flash_ports) - {f"t{index}" for index in range(1, 16)} - {"inp", "inn", "ibias", "vdd", "vss", "clk", "vrefn", "vrefp"}
    if missing:
        raise ValueError(f"ports not labelled: {sorted(missing)}")
    return top


write_top(build_array, "hamsub_flash", OUT)
