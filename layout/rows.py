# Device rows from the IHP PCells

import os
import re

import pya

# layers of the kit
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# rules in nm
VIA_SIZE = 190
STRAP = 200
BAR = 290
DEVICE_GAP = 700
AXIS_GAP = 1500
TWIST_STEP = 300
GATE_COLUMN = 460
TAP_HEIGHT = 500
GUARD_ROOM_N = 500
GUARD_ROOM_P = 1000


def microns(text):
    """SPICE size with a u or n suffix, in nm."""
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    if not match:
        raise ValueError(f"size {text!r}")
    scale = {"u": 1000, "n": 1, "": 1e9}[match[2]]
    return int(round(float(match[1]) * scale))


def snap(value, grid):
    """Round up to the grid, in nm."""
    return -(-value // grid) * grid


def read_subckt(path, name):
    """Devices of one subcircuit: name, kind, nets and sizes."""
    text = open(path).read().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"{name} not found in {path}")
    ports = body[1].split()
    devices = []
    for line in body[2].splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, body_net = nodes
            devices.append({"name": words[0], "kind": model[-4:], "d": drain, "g": gate, "s": source, "b": body_net,
                            "w": microns(params["w"]), "l": microns(params["l"]), "ng": int(params.get("ng", 1))})
        elif model == "rppd":
            devices.append({"name": words[0], "kind": "rppd", "a": nodes[0], "c": nodes[1],
                            "w": microns(params["w"]), "l": microns(params["l"])})
        elif model != "cparasitic":
            devices.append({"name": words[0], "kind": "instance", "nodes": nodes, "model": model, "params": params})
    return ports, devices


class Canvas:
    """Shapes of one cell, drawn through a placement transform."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.trans = pya.Trans()

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        shape = pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(index).insert(shape.transformed(self.trans))

    def via(self, level, x, y):
        half = VIA_SIZE // 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def pad(self, level, x, y, width=390, height=390):
        self.box(METAL[level], x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, level, text, x, y):
        index = self.layout.layer(*LABEL[level])
        self.cell.shapes(index).insert(pya.Text(text, pya.Trans(x, y)).transformed(self.trans))
        self.box(PIN[level], x - 100, y - 100, x + 100, y + 100)


class Library:
    """Kit PCell variants, made once each."""

    def __init__(self, layout):
        self.layout = layout
        self.variants = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not made")
            self.variants[key] = cell
        return self.variants[key]

    def boxes(self, cell, layer):
        index = self.layout.layer(*layer)
        return sorted((shape.box for shape in cell.shapes(index).each() if shape.is_box()), key=lambda box: (box.left, box.bottom))


class Terminal:
    """A net reached from a device by a vertical strap into the channel."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


def mos_extent(device, fingers):
    """Width that draw_mos takes, from the PCell's finger pitch."""
    return fingers * (device["l"] + 380) + 300 + GATE_COLUMN + 195


def draw_mos(canvas, library, device, fingers=None, width=None):
    """One transistor with its source and drain bars and gate bar; returns its straps and extent."""
    fingers = fingers or device["ng"]
    width = width or device["w"]
    kind = device["kind"]
    cell = library.get(kind, w=f"{width / 1000:.3f}u", l=f"{device['l'] / 1000:.3f}u", ng=str(fingers))
    canvas.cell.insert(pya.CellInstArray(cell.cell_index(), canvas.trans))
    active = max(library.boxes(cell, ACTIV), key=lambda box: box.width() * box.height())
    finger = active.height()
    if finger < 890:
        raise ValueError(f"{device['name']}: finger of {finger} nm is too narrow for two bars")
    stripes = sorted({box.center().x for box in library.boxes(cell, METAL[1])})
    if len(stripes) != fingers + 1:
        raise ValueError(f"{device['name']}: {len(stripes)} contact stripes for {fingers} fingers")

    # source and drain bars on metal 2
    terminals = []
    for parity, net, level in ((0, device["s"], 195), (1, device["d"], finger - 195)):
        columns = stripes[parity::2]
        for x in columns:
            canvas.box(METAL[1], x - 125, level - 145, x + 125, level + 145)
            canvas.via(1, x, level)
        left, right = columns[0] - 145, columns[-1] + 145
        if right - left < 500:
            left, right = (left + right) // 2 - 250, (left + right) // 2 + 250
        canvas.box(METAL[2], left, level - BAR // 2, right, level + BAR // 2)
        canvas.via(2, columns[0], level)
        terminals.append(Terminal(net, columns[0], level))

    # gate bar on poly, contacted beside the active
    gate_x = active.right + GATE_COLUMN
    gate_y = finger + 280
    poly = library.boxes(cell, GATPOLY)
    canvas.box(GATPOLY, poly[0].left, finger + 100, gate_x + 180, finger + 460)
    canvas.box(CONT, gate_x - 80, gate_y - 80, gate_x + 80, gate_y + 80)
    canvas.pad(1, gate_x, gate_y, 310, 310)
    canvas.via(1, gate_x, gate_y)
    canvas.pad(2, gate_x, gate_y)
    canvas.via(2, gate_x, gate_y)
    terminals.append(Terminal(device["g"], gate_x, gate_y))
    return terminals, gate_x + 195, finger + 475


def draw_rppd(canvas, library, device, segments=1):
    """A poly resistor laid along the row, folded into equal segments stacked in series and joined at alternate ends."""
    width, length = device["w"], device["l"] // segments
    if length * segments != device["l"]:
        raise ValueError(f"{device['name']}: {device['l']} nm does not fold in {segments}")
    cell = library.get("rppd", w=f"{width / 1000:.3f}u", l=f"{length / 1000:.3f}u", b="0")
    pitch = width + 840
    ends = (610 - 280, 610 + length + 280)
    for index in range(segments):
        place = pya.Trans(pya.Trans.R270, 610, width + index * pitch)
        canvas.cell.insert(pya.CellInstArray(cell.cell_index(), canvas.trans * place))
        if index:
            x = ends[index % 2]
            canvas.box(METAL[1], x - 150, 20 + (index - 1) * pitch, x + 150, width - 20 + index * pitch)
    terminals = []
    for net, x, y in ((device["a"], ends[0], width // 2), (device["c"], ends[segments % 2], width // 2 + (segments - 1) * pitch)):
        canvas.via(1, x, y)
        canvas.pad(2, x, y)
        canvas.via(2, x, y)
        terminals.append(Terminal(net, x, y))
    return terminals, length + 1220, width + 180 + (segments - 1) * pitch


def dummy_of(device, supply):
    """One finger of a device's size with every terminal on the supply."""
    return {"name": f"dummy {device['name']}", "kind": device["kind"], "d": supply, "g": supply, "s": supply, "b": supply,
            "w": device["w"] // device["ng"], "l": device["l"], "ng": 1}


def row_entry(devices, entry, supply):
    """Device, fingers and width for one entry of a row order.

    NAME is the whole device, NAME/1 and NAME/2 its halves, NAME/k/n its k-th of n parts
    and dummy:NAME one finger of its size. Parts take the fingers in turn, so they differ
    by at most one finger.
    """
    if entry.startswith("dummy:"):
        device = dummy_of(devices[entry[6:]], supply)
        return device, 1, device["w"]
    name, *split = entry.split("/")
    device = devices[name]
    if not split:
        return device, device.get("ng", 1), device["w"]
    if len(split) == 1:
        if device["ng"] % 2:
            raise ValueError(f"{name}: {device['ng']} fingers do not split in halves")
        split.append("2")
    part, parts = int(split[0]), int(split[1])
    if not 1 <= part <= parts <= device["ng"]:
        raise ValueError(f"{entry}: no such part of {device['ng']} fingers")
    if device["w"] % device["ng"]:
        raise ValueError(f"{name}: {device['w']} nm does not divide into {device['ng']} fingers")
    fingers = device["ng"] // parts + (1 if part <= device["ng"] % parts else 0)
    return device, fingers, device["w"] // device["ng"] * fingers


def tap_strip(canvas, left, right, bottom, implant):
    """Substrate or well tap along a row, contacted every 0.36 um."""
    canvas.box(ACTIV, left, bottom, right, bottom + TAP_HEIGHT)
    if implant:
        canvas.box(PSD, left - 30, bottom - 30, right + 30, bottom + TAP_HEIGHT + 30)
    for x in range(left + 100, right - 260, 360):
        canvas.box(CONT, x, bottom + 170, x + 160, bottom + 330)
    canvas.box(METAL[1], left + 30, bottom + 90, right - 30, bottom + 410)


def tap_column(canvas, left, bottom, top, implant):
    """Upright substrate or well tap, contacted every 0.36 um."""
    canvas.box(ACTIV, left, bottom, left + TAP_HEIGHT, top)
    if implant:
        canvas.box(PSD, left - 30, bottom - 30, left + TAP_HEIGHT + 30, top + 30)
    for y in range(bottom + 100, top - 260, 360):
        canvas.box(CONT, left + 170, y, left + 330, y + 160)
    canvas.box(METAL[1], left + 30, bottom - 200, left + TAP_HEIGHT - 30, top + 200)


def guard_ring(canvas, left, bottom, right, top, implant):
    """Closed tap ring: strips along the bottom and top, columns up the sides between them."""
    tap_strip(canvas, left, right, bottom, implant)
    tap_strip(canvas, left, right, top - TAP_HEIGHT, implant)
    for x in (left, right - TAP_HEIGHT):
        tap_column(canvas, x, bottom + TAP_HEIGHT, top - TAP_HEIGHT, implant)


def build_row(layout, library, name, devices, order_n, order_p, left_ports=(), right_ports=(), wide=("vdd", "vss"),
              pairs=(), shield="vss", axis=None, order=None, mirrored=(), spaced=(), twisted=(), folded=None,
              guard=False, placed=None):
    """A cell of NMOS below, a routing channel, and PMOS above in one well.

    Each pair of nets gets tracks of equal span, so that both carry the same wire. Without
    order, the nets are sorted around the pairs and the first pair takes the middle of the
    channel with the shield between its tracks and wider spaces, because coupling between
    the two counts twice in their pole. With order, the tracks run in that order from the
    nmos row up, and the nets in spaced get the wider spaces. An entry "a|b" puts two nets
    that each stay on their own side of the axis on one track, mirrored, and a twisted
    pair swaps tracks at the axis.

    With axis (first, last, centres), the pmos entries first to last are centred on the
    axis between the nmos entries in centres, and the entries in mirrored are drawn
    flipped left to right, so that the two halves of a latch see the same wiring.

    With guard, a closed substrate ring surrounds the nmos row and a closed well ring the
    pmos row, in place of the two tap strips. An empty order_p leaves out the pmos row,
    its well and the vdd track. A list in placed receives each entry's row,
    left edge and finger count.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    start = 1500

    # nmos row and its resistors
    straps_n, x, top_n, axis_x = [], start, 0, None
    for entry in order_n:
        device, fingers, width = row_entry(devices, entry, "vss")
        if axis and entry == axis[2][-1]:
            x += AXIS_GAP
            axis_x = x - (AXIS_GAP + DEVICE_GAP) // 2
        canvas.trans = pya.Trans(x, 0)
        if device["kind"] == "rppd":
            terminals, extent, height = draw_rppd(canvas, library, device, (folded or {}).get(device["name"], 1))
            straps_n += [Terminal(t.net, t.x + x, t.y) for t in terminals]
        elif entry in mirrored:
            extent = mos_extent(device, fingers)
            canvas.trans = pya.Trans(pya.Trans.M90, x + extent, 0)
            terminals, drawn, height = draw_mos(canvas, library, device, fingers, width)
            if drawn != extent:
                raise ValueError(f"{entry}: drawn {drawn} nm wide against {extent} nm")
            straps_n += [Terminal(t.net, x + extent - t.x, t.y) for t in terminals]
        else:
            terminals, extent, height = draw_mos(canvas, library, device, fingers, width)
            straps_n += [Terminal(t.net, t.x + x, t.y) for t in terminals]
        if placed is not None:
            placed.append({"row": "n", "entry": entry, "name": device["name"], "x": x, "fingers": fingers})
        x += extent + DEVICE_GAP
        top_n = max(top_n, height)
    end_n = x

    # channel tracks, one a net
    nets = {t.net for t in straps_n} | set(left_ports) | set(right_ports)
    for entry in order_p:
        device, _, _ = row_entry(devices, entry, "vdd")
        nets |= {device["d"], device["g"], device["s"]}
    nets |= {"vdd", "vss"} if order_p else {"vss"}
    if order is None:
        paired = [net for pair in pairs for net in pair]
        others = sorted(nets - set(paired) - ({shield} if pairs else set()))
        middle = len(others) // 2
        order = others[:middle]
        for index, pair in enumerate(pairs):
            order += [pair[0], shield, pair[1]] if index == 0 else list(pair)
        order += others[middle:]
    listed = [net for entry in order for net in entry.split("|")]
    if sorted(listed) != sorted(nets):
        raise ValueError(f"{name}: track order misses {sorted(nets - set(listed))} or names {sorted(set(listed) - nets)}")
    tracks, y = {}, top_n + 800 + (GUARD_ROOM_N if guard else 0)
    for entry in order:
        net = entry.split("|")[0]
        height = 1000 if net in wide else STRAP
        space = 1600 if net in spaced or (pairs and not spaced and net in pairs[0]) else 400
        y += space - 400
        for member in entry.split("|"):
            tracks[member] = (y + height // 2, height)
        y += height + space
    channel_top = y + 400

    # pmos row, mirrored so that its gates face the channel
    height_p = 0
    for entry in order_p:
        device, fingers, width = row_entry(devices, entry, "vdd")
        height_p = max(height_p, width // fingers + 475)
    top_p = channel_top + height_p + (GUARD_ROOM_P if guard else 0)
    straps_p, x, group = [], start, []
    for position, entry in enumerate(order_p):
        device, fingers, width = row_entry(devices, entry, "vdd")
        if group and entry == group[len(group) // 2]:
            x += AXIS_GAP
        if axis and entry == axis[0]:
            group = order_p[position:order_p.index(axis[1]) + 1]
            span = sum(mos_extent(*row_entry(devices, member, "vdd")[:2]) + DEVICE_GAP for member in group) - DEVICE_GAP
            span += AXIS_GAP
            if axis_x - span // 2 < x:
                raise ValueError(f"{name}: no room to centre {axis[0]} to {axis[1]} on the axis")
            x = axis_x - span // 2
        if entry in mirrored:
            extent = mos_extent(device, fingers)
            canvas.trans = pya.Trans(pya.Trans.R180, x + extent, top_p)
            terminals, _, _ = draw_mos(canvas, library, device, fingers, width)
            straps_p += [Terminal(t.net, x + extent - t.x, top_p - t.y) for t in terminals]
        else:
            canvas.trans = pya.Trans(pya.Trans.M0, x, top_p)
            terminals, extent, _ = draw_mos(canvas, library, device, fingers, width)
            straps_p += [Terminal(t.net, t.x + x, top_p - t.y) for t in terminals]
        if placed is not None:
            placed.append({"row": "p", "entry": entry, "name": device["name"], "x": x, "fingers": fingers})
        x += extent + DEVICE_GAP
    end_p = x
    canvas.trans = pya.Trans()

    # taps along each row or rings around them, tied into the channel at the row's end
    if guard:
        guard_ring(canvas, start - 1100, -1100, end_n + 500, top_n + 800, True)
    else:
        tap_strip(canvas, start - 600, end_n, -1100, True)
    ties = [(straps_n, "vss", end_n - 400, -850)]
    if order_p and guard:
        guard_ring(canvas, start - 1100, channel_top + 200, end_p + 500, top_p + 1100, False)
        canvas.box(NWELL, start - 1500, channel_top - 200, end_p + 900, top_p + 1100 + 400)
    elif order_p:
        tap_strip(canvas, start - 600, end_p, top_p + 600, False)
        canvas.box(NWELL, start - 1000, channel_top - 200, end_p + 400, top_p + 1100 + 400)
    if order_p:
        ties.append((straps_p, "vdd", end_p - 400, top_p + 850))
    for straps, net, x, y in ties:
        straps.append(Terminal(net, x, y))
        canvas.via(1, x, y)
        canvas.pad(2, x, y)
        canvas.via(2, x, y)

    # straps from below on metal 3, from above on metal 5
    partner = {first: second for first, second in twisted} | {second: first for first, second in twisted}

    def track_at(net, x):
        return tracks[partner[net] if net in partner and x > axis_x else net][0]

    reach = {}
    for terminal in straps_n:
        track_y = track_at(terminal.net, terminal.x)
        canvas.box(METAL[3], terminal.x - 100, terminal.y - 145, terminal.x + 100, track_y + 145)
        canvas.via(3, terminal.x, track_y)
        reach.setdefault(terminal.net, []).append(terminal.x)
    for terminal in straps_p:
        track_y = track_at(terminal.net, terminal.x)
        canvas.pad(3, terminal.x, terminal.y)
        canvas.via(3, terminal.x, terminal.y)
        canvas.pad(4, terminal.x, terminal.y)
        canvas.via(4, terminal.x, terminal.y)
        canvas.box(METAL[5], terminal.x - 100, terminal.y + 145, terminal.x + 100, track_y - 145)
        canvas.via(4, terminal.x, track_y)
        reach.setdefault(terminal.net, []).append(terminal.x)

    # tracks on metal 4, out to the cell edge for ports, pairs over equal spans
    width = max(end_n, end_p) + (1300 if guard else 500)
    spans = {}
    for net in tracks:
        xs = reach.get(net, [])
        left = 0 if net in left_ports else min(xs, default=width) - 150
        right = width if net in right_ports else max(xs, default=0) + 150
        spans[net] = (left, max(right, left + 800))
    for first, second in pairs:
        both = spans[first] + spans[second]
        if tracks[first] == tracks[second]:
            # one track, one net each side of the axis, mirrored
            if max(reach[first]) > axis_x or min(reach[second]) < axis_x:
                raise ValueError(f"{name}: {first} and {second} share a track but cross the axis")
            left = min(spans[first][0], 2 * axis_x - spans[second][1])
            right = max(spans[first][1], 2 * axis_x - spans[second][0])
            if right >= axis_x - 200:
                raise ValueError(f"{name}: {first} and {second} meet at the axis")
            spans[first], spans[second] = (left, right), (2 * axis_x - right, 2 * axis_x - left)
        else:
            left = min(min(both), 2 * axis_x - max(both)) if first in partner else min(both)
            right = 2 * axis_x - left if first in partner else max(both)
            spans[first] = spans[second] = (left, right)
    for net, (track_y, height) in tracks.items():
        if net in partner:
            continue
        canvas.box(METAL[4], spans[net][0], track_y - height // 2, spans[net][1], track_y + height // 2)

    # twisted pairs: each half on its own track, crossing on metal 3 and metal 5 at the axis
    for upper, lower in twisted:
        upper_y, lower_y = tracks[upper][0], tracks[lower][0]
        left, right = spans[upper]
        near, far = axis_x - TWIST_STEP, axis_x + TWIST_STEP
        for track_y in (upper_y, lower_y):
            canvas.box(METAL[4], left, track_y - STRAP // 2, near + 150, track_y + STRAP // 2)
            canvas.box(METAL[4], far - 150, track_y - STRAP // 2, right, track_y + STRAP // 2)
        low, high = sorted((upper_y, lower_y))

        # upper net steps across on metal 3
        canvas.via(3, near, upper_y)
        canvas.box(METAL[3], near - 100, low - 150, near + 100, high + 150)
        canvas.box(METAL[3], near - 150, lower_y - 100, far + 150, lower_y + 100)
        canvas.via(3, far, lower_y)

        # lower net steps across on metal 5
        canvas.via(4, near, lower_y)
        canvas.box(METAL[5], near - 150, lower_y - 100, far + 150, lower_y + 100)
        canvas.box(METAL[5], far - 100, low - 150, far + 100, high + 150)
        canvas.via(4, far, upper_y)
    return cell, width, top_p + 1500, {net: track_y for net, (track_y, _) in tracks.items()}


def check_covers(devices, order, kinds):
    """Every device of those kinds placed, whole or in all its parts."""
    placed = {entry.split("/")[0] for entry in order if not entry.startswith("dummy:")}
    wanted = {name for name, device in devices.items() if device["kind"] in kinds}
    if placed != wanted:
        raise ValueError(f"row order misses {sorted(wanted - placed)} or names {sorted(placed - wanted)}")


def write_top(build, name, out):
    """Draw one top cell from the kit's PCells and write it alone."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = build(layout, Library(layout))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out, pya.SaveLayoutOptions())
    print(f"{name}: wrote {out}, {top.bbox().width() / 1000:.1f} um by {top.bbox().height() / 1000:.1f} um")
