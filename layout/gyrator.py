#!/usr/bin/env python3
"""Gyrator core layout: two mirrored gm_cell beside the unit-capacitor matrix, written to build/gds/gyrator.gds."""
import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
LABEL = 25

# Typical sheet resistance in ohm per square, read from the kit's interconnect file
ITF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
SHEET = {name: float(re.search(rf"CONDUCTOR\s+{layer}\s*{{[^}}]*RPSQ=([0-9.]+)", ITF.read_text())[1])
         for name, layer in (("m4", "Metal4"), ("m5", "Metal5"), ("tm1", "TopMetal1"), ("tm2", "TopMetal2"))}
VIA = {name: float(re.search(rf"VIA\s+{layer}\s*{{[^}}]*RPV=([0-9.]+)", ITF.read_text())[1])
       for name, layer in (("v3", "Via3"), ("v4", "Via4"), ("tv1", "TopVia1"), ("tv2", "TopVia2"))}

# gm_cell rows, bottom to top: kind, fingers per unit, and the devices of circuits/gm_cell.sp in the
# row. Sizes and nets come from the netlist. A matched pair (the first two devices, equal in size) is
# interleaved in common-centroid order with the others in the middle; a large single device is split
# around the others. A row longer than ROW_LENGTH is folded into as many rows, each with its share of
# every device in the same order. Every row gets a dummy at each end. Devices missing here get rows
# of their own.
CELL_ROWS = [
    ("nmos", 4, ["XMT1", "XMT0", "XMT2", "XMT3", "XMK"]),
    ("nmos", 2, ["XM1", "XM2"]),
    ("nmos", 3, ["XMX1", "XMX2"]),
    ("nmos", 2, ["XMV1", "XMV2"]),
    ("nmos", 3, ["XM3", "XM4"]),
    ("nmos", 1, ["XML1", "XML2"]),
    ("nmos", 1, ["XMN2", "XMN3"]),
    ("nmos", 1, ["XMN0", "XMN1"]),
    ("nmos", 1, ["XMI0", "XMI1", "XMI4", "XMR0", "XMT4", "XMA0", "XMQ"]),
    ("nmos", 1, ["XMA1", "XMA2"]),
    ("pmos", 10, ["XMP1", "XMP2", "XMP0"]),
    ("pmos", 8, ["XMC1", "XMC2"]),
    ("pmos", 10, ["XMA5", "XMA6"]),
    ("pmos", 2, ["XMA3", "XMA4", "XMI2", "XMI3", "XMCR", "XMQP", "XMKP0", "XMKP1"]),
]
ROW_LENGTH = 150.0

# Channel columns, left to right. Quiet bias and supply columns separate the ports, and each half of
# a pair has neighbours like its twin's.
COLUMN_ORDER = ["vdd", "icm", "outp", "itail", "inp", "vss", "inn", "ineg", "outn", "vcasc", "m1", "m2"]
PAIRS = [("outp", "outn"), ("inp", "inn"), ("up", "un"), ("d1", "d2"), ("m1", "m2"), ("pa", "pc")]

TRACK = 0.42        # M2 track pitch in a row
COLUMN = 0.6        # M3 column pitch over the rows
CHANNEL = 1.2       # and in the channel, wider against coupling between the long port columns
GAP = 1.2           # between units in a row

# Capacitor matrix. "T" rows carry the xp, tp, tn and xn lines, "Y" and "Z" rows yp and yn in either
# order. Every T or X line then lies beside a yp line as often as beside a yn line, so the wiring adds
# no differential coupling between the gyrator's nodes. The right-hand trunks swap yp and yn for the
# same reason.
UNIT = 13.9
PITCH = 21.2       # room for two TopVia2 columns on each bottom-plate strip
COLUMNS = 9
ROWS = "TZTTYTYTTZT"
LINES = {"T": [("xp", 5), ("tp", 8), ("tn", 8), ("xn", 5)], "Y": [("yp", 10), ("yn", 10)],
         "Z": [("yn", 10), ("yp", 10)]}
RIGHT = {"yp": "yn", "yn": "yp"}
TRUNK = 10.0
TRUNK_ORDER = ["tp", "tn", "yp", "yn", "xp", "xn"]     # outermost first
TRUNK_GAP = 5.0
STUB = 28.0        # tall for the Via3 column on the cell's 0.26 um port, under the 30 um slit width
STUB_PORTS = ["inp", "inn", "outp", "outn"]

# Phase-lead capacitors of the cell whose drawn twins get extra coupling. The wiring on the cascode
# sources adds delay that the schematic does not carry, and it raised the extracted Q by a fifth to
# a third, so each input gets a plate stack onto the opposite cascode source beside its own pair's
# row, which adds to the lead. A lead MIM that ends on a transistor's gate couples onto that
# transistor's channel net, so its stack does too. LEAD_AREA is per stack and was set from the
# extraction.
LEAD = ["XCL1", "XCL2"]
LEAD_AREA = 1200.0


# netlists

def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise SystemExit(f"{path}: no .subckt {name}")


def micro(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def cell_devices():
    """Transistors, resistors and capacitors of gm_cell, in netlist order."""
    mos, resistors, caps = {}, [], []
    inside = False
    for line in (ROOT / "circuits/gm_cell.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", "gm_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if not inside or not words or words[0][:1] not in "Xx":
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        if "mos" in model:
            kind = "pmos" if "pmos" in model else "nmos"
            mos[words[0]] = (kind, *nets[:3], micro(params["w"]), micro(params["l"]), int(params.get("ng", 1)))
        elif model == "cap_cmim":
            caps.append((words[0], nets[0], nets[1], micro(params["w"])))
        else:
            resistors.append((words[0], model, nets[0], nets[1], micro(params["w"]), micro(params["l"])))
    return mos, resistors, caps


def gyrator_netlist():
    """The gyrator's ports, each cell's port-to-net map, and the unit arrays of circuits/gyrator.sp."""
    path = ROOT / "circuits/gyrator.sp"
    cell_ports = subckt_ports(ROOT / "circuits/gm_cell.sp", "gm_cell")
    cells, arrays = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[-1] == "gm_cell":
            cells[words[0]] = dict(zip(cell_ports, words[1:-1]))
        unit = re.fullmatch(r"X(\w+)_\d+", words[0]) if words and "cap_cmim" in words else None
        if unit:
            plates = tuple(words[1:3])
            name = unit[1]
            if name not in arrays:
                arrays[name] = {"plates": plates, "units": 0, "alternating": False}
            arrays[name]["units"] += 1
            arrays[name]["alternating"] |= plates != arrays[name]["plates"]
    return subckt_ports(path, "gyrator"), cell_ports, cells["XA"], cells["XB"], arrays


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        """A rectangle on the 5 nm grid, its size kept."""
        left, bottom = snap(min(x0, x1)), snap(min(y0, y1))
        box = pya.DBox(left, bottom, left + snap(abs(x1 - x0)), bottom + snap(abs(y1 - y0)))
        self.cell.shapes(self.index[layer]).insert(box)

    def place(self, child, x, y, mirror=False):
        trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL)
        self.cell.shapes(index).insert(pya.DText(text, x, y))

    def vias(self, via, x0, y0, x1, y1, size, space):
        """As many vias as fit in the box, centred. Returns their resistance in parallel."""
        pitch = size + space
        count_x = max(1, int((x1 - x0 - size) / pitch) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(via, x, y, x + size, y + size)
        return VIA[via] / (count_x * count_y)

    def via(self, via, x, y, size=0.19):
        self.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y):
        """A Metal3 column up to Metal5."""
        self.via("v3", x, y)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via("v4", x, y)


def snap(value):
    return round(value * 200) / 200


class Kit:
    """IHP's PCells, one variant at a time, and the shapes read back from them."""

    def __init__(self, layout):
        self.layout, self.cache = layout, {}

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.cache[key]

    def shapes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        return sorted({(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.shapes(index).each()})

    def mos(self, kind, w, l, ng):
        cell = self.device(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng
        strips = [b for b in self.shapes(cell, "m1") if abs(b[3] - b[1] - finger) < 0.01]
        active = max(self.shapes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        return cell, finger, strips, self.shapes(cell, "poly"), active[2] - active[0]


# gm_cell

def track_order(nets, order):
    """Tracks of a row: each pair straddles the supply so both halves see the same neighbours, with an
    empty track between pairs, on each side of the supply and before the other nets. The gaps at the
    supply keep the cascode sources' capacitance down."""
    pairs = [pair for pair in PAIRS if set(pair) <= nets]
    supply = [net for net in ("vss", "vdd") if net in nets]
    others = sorted(nets - {n for pair in pairs for n in pair} - set(supply), key=order.index)
    tracks = []
    for index, (plus, _) in enumerate(pairs):
        tracks += [plus] + [None] * (index < len(pairs) - 1)
    tracks += [None] * bool(pairs and supply) + supply + [None] * bool(pairs and supply)
    for index, (_, minus) in reversed(list(enumerate(pairs))):
        tracks += [None] * (index < len(pairs) - 1) + [minus]
    return tracks + [None] * bool(tracks and others) + others


def cell_nets(ports, rows, resistors, caps):
    nets = list(ports)
    for _, units in rows:
        for *terminals, _ in units:
            nets += terminals
    for _, _, low, high, _, _ in resistors:
        nets += [low, high]
    for _, top, bottom, _ in caps:
        nets += [top, bottom]
    order = [n for n in COLUMN_ORDER if n in nets]
    return order + [n for n in dict.fromkeys(nets) if n not in order]


def split(device, fingers):
    """A device cut into units of so many fingers, the rest in a last, smaller unit."""
    _, drain, gate, source, w, l, ng = device
    finger = w / ng
    units = [(drain, gate, source, (finger * fingers, l, fingers))] * (ng // fingers)
    if ng % fingers:
        units.append((drain, gate, source, (finger * (ng % fingers), l, ng % fingers)))
    return units


def interleave(count, middle):
    """Common-centroid order of two devices with count units each around middle units: the order
    whose centroids lie closest together, then with the shortest runs. Returns True for the first."""
    slots = [i for i in range(2 * count + middle) if not count <= i < count + middle]
    centre = (2 * count + middle - 1) / 2
    if count > 10:
        return [i % 4 in (0, 3) for i in range(2 * count)]
    best = None
    for first in itertools.combinations(range(2 * count), count):
        chosen = set(first)
        moment = abs(sum(slots[i] - centre for i in chosen) - sum(slots[i] - centre for i in range(2 * count) if i not in chosen))
        order = [i in chosen for i in range(2 * count)]
        runs = [len(list(g)) for _, g in itertools.groupby(order)]
        cost = (round(moment, 6), max(runs), -len(runs), not order[0])
        if best is None or cost < best[0]:
            best = (cost, order)
    return best[1]


def order_units(devices, names, pieces):
    """One row's units: a pair interleaved around the rest, or a single device split around them."""
    first = pieces[0]
    if len(names) > 1 and devices[names[0]][4:] == devices[names[1]][4:]:
        a, b = pieces[0], pieces[1]
        middle = [u for piece in pieces[2:] for u in piece]
        order = interleave(len(a), len(middle))
        ia, ib = iter(a), iter(b)
        pair = [next(ia) if first_device else next(ib) for first_device in order]
        return pair[:len(a)] + middle + pair[len(a):]
    whole = [u for u in first if u[3] == first[0][3]]
    rest = [u for u in first if u[3] != first[0][3]] + [u for piece in pieces[1:] for u in piece]
    half = len(whole) // 2 if rest and len(whole) > 1 else len(whole)
    return whole[:half] + rest + whole[half:]


def cell_rows(kit, devices):
    """Each row's kind and units, dummies at both ends, from CELL_ROWS and the netlist."""
    table = [(kind, fingers, [d for d in names if d in devices]) for kind, fingers, names in CELL_ROWS]
    listed = {d for _, _, names in table for d in names}
    for kind in ("nmos", "pmos"):
        rest = [d for d in devices if d not in listed and devices[d][0] == kind]
        last = max((i for i, row in enumerate(table) if row[0] == kind), default=len(table) - 1)
        if rest:
            table.insert(last + 1, (kind, max(devices[d][6] for d in rest), rest))
    rows = []
    for kind, fingers, names in table:
        if not names:
            continue
        assert all(devices[d][0] == kind for d in names), f"a {kind} row holds another kind: {names}"
        pieces = [split(devices[d], min(fingers, devices[d][6])) for d in names]
        folds = math.ceil(row_width(kit, kind, [u for piece in pieces for u in piece]) / ROW_LENGTH)
        tie = "vss" if kind == "nmos" else "vdd"
        dummy = (tie, tie, tie, pieces[0][0][3])
        for fold in range(folds):
            share = [piece[len(piece) * fold // folds:len(piece) * (fold + 1) // folds] for piece in pieces]
            rows.append((kind, [dummy] + order_units(devices, names, share) + [dummy]))
    placed = [u for _, units in rows for u in units[1:-1]]
    assert len(placed) == sum(len(split(d, min(f, d[6]))) for kind, f, names in table for d in map(devices.get, names))
    return rows


def row_width(kit, kind, units):
    return sum(kit.mos(kind, *size)[4] + GAP for *_, size in units) - GAP


def draw_row(canvas, kit, y, kind, units, channel, right):
    """One row of units ending at x = right: source and drain tracks below, gate tracks above, and
    the tie on top. Returns the M2 tracks and the row's top."""
    tie = "vss" if kind == "nmos" else "vdd"
    fingers = [size[0] / size[2] for *_, size in units]
    sd = track_order({n for d, _, s, _ in units for n in (d, s)}, channel)
    gates = track_order({g for _, g, _, _ in units}, channel)
    base = y + 0.6 + len(sd) * TRACK
    sd_y = {net: base - 0.6 - i * TRACK for i, net in enumerate(sd) if net}
    gate_base = base + max(fingers) + 1.6
    gate_y = {net: gate_base + i * TRACK for i, net in enumerate(gates) if net}
    top = gate_base + len(gates) * TRACK

    start = x = right - row_width(kit, kind, units)
    for drain, gate, source, (w, l, ng) in units:
        device, finger, strips, polys, width = kit.mos(kind, w, l, ng)
        canvas.place(device, x, base)
        for k, (x0, _, x1, _) in enumerate(strips):
            ty = sd_y[drain if k % 2 else source]
            cx = x + (x0 + x1) / 2
            canvas.box("m1", x + x0, ty, x + x1, base + 0.1)
            canvas.box("m1", cx - 0.13, ty - 0.145, cx + 0.13, ty + 0.145)
            canvas.via("v1", cx, ty)

        # gate contacts on a poly bar above the fingers, clear of the pSD edge
        left, right = x + polys[0][0], x + polys[-1][2]
        middle = (left + right) / 2
        bar0, bar1 = min(left, middle - 0.2), max(right, middle + 0.2)
        for p in polys:
            canvas.box("poly", x + p[0], base + finger + 0.1, x + p[2], base + finger + 0.86)
        canvas.box("poly", bar0, base + finger + 0.5, bar1, base + finger + 0.86)
        count = max(1, int((bar1 - bar0 - 0.3) / 0.4) + 1)
        for c in range(count):
            cx = middle + (c - (count - 1) / 2) * 0.4
            canvas.box("cont", cx - 0.08, base + finger + 0.6, cx + 0.08, base + finger + 0.76)
        canvas.box("m1", bar0, base + finger + 0.55, bar1, top)
        canvas.via("v1", middle, gate_y[gate])
        x += width + GAP

    # substrate or well tie
    tie_y = top + 1.1
    canvas.box("activ", start - 0.5, tie_y - 0.5, right + 0.5, tie_y + 0.5)
    if kind == "nmos":
        canvas.box("psd", start - 0.53, tie_y - 0.53, right + 0.53, tie_y + 0.53)
    canvas.box("m1", start - 0.5, tie_y - 0.4, right + 0.5, tie_y + 0.4)
    for c in range(int((right - start + 0.6) / 0.5)):
        canvas.box("cont", start + c * 0.5 - 0.38, tie_y - 0.08, start + c * 0.5 - 0.22, tie_y + 0.08)
    for c in range(int((right - start + 0.6) / 2.0)):
        canvas.via("v1", start + c * 2.0 - 0.3, tie_y)
    tracks = [(tie, tie_y, start - 0.5, right)] + [(n, ty, start, right) for n, ty in (*sd_y.items(), *gate_y.items())]
    distance = tie_y - 0.5 - base if kind == "nmos" else 0.0     # farthest N+ edge from the tie
    return tracks, tie_y + 0.6, start, distance


def draw_cell(layout, kit, ports):
    """One gm_cell with its channel of Metal3 columns on the right."""
    cell = layout.create_cell("gm_cell")
    canvas = Canvas(layout, cell)
    devices, resistors, caps = cell_devices()
    rows = cell_rows(kit, devices)
    channel = cell_nets(ports, rows, resistors, caps)
    tracks, wells, tie_reach = [], [], 0.0

    # transistor rows, ending on one edge next to the channel, so the short rows' tracks stay short
    right = max(row_width(kit, *row) for row in rows)
    y = 0.5
    spans = []
    for index, (kind, units) in enumerate(rows):
        row, top, start, distance = draw_row(canvas, kit, y, kind, units, channel, right)
        tracks += row
        spans.append((y, top, start, row))
        tie_reach = max(tie_reach, distance)
        if kind == "pmos":
            wells.append((y - 0.5, top + 0.3, start))
        following = rows[index + 1][0] if index + 1 < len(rows) else kind
        y = top + 0.4 + (2.0 if following != kind else 0.0)
    if wells:
        canvas.box("nwell", min(w[2] for w in wells) - 1.0, min(w[0] for w in wells), right + 1.0, max(w[1] for w in wells))
    draw_leads(canvas, devices, caps, spans)

    # resistors, upright, their pads run down or up to the tracks
    y += 1.0
    low_nets = track_order({r[2] for r in resistors}, channel)
    high_nets = track_order({r[3] for r in resistors}, channel)
    low_y = {net: y + 0.2 + i * TRACK for i, net in enumerate(low_nets) if net}
    base = y + 1.4 + len(low_nets) * TRACK
    high_y = {net: base + max(r[5] for r in resistors) + 1.5 + i * TRACK for i, net in enumerate(high_nets) if net}
    x = right - sum(r[4] + 2.0 for r in resistors) + 2.0
    block = x
    for _, model, low, high, w, l in resistors:
        canvas.place(kit.device(model, w=f"{w}u", l=f"{l}u", b=0), x + 0.2, base)
        middle = x + 0.2 + w / 2
        canvas.box("m1", x + 0.22, low_y[low] - 0.145, x + 0.18 + w, base - 0.13)
        canvas.box("m1", x + 0.22, base + l + 0.13, x + 0.18 + w, high_y[high] + 0.145)
        canvas.via("v1", middle, low_y[low])
        canvas.via("v1", middle, high_y[high])
        x += w + 2.0
    tracks += [(n, ty, block, x) for n, ty in (*low_y.items(), *high_y.items())]
    height = max(high_y.values()) + 1.0

    # the stubs to the trunks leave halfway up, and the capacitors stack over the channel around them
    stubs = snap(height / 2 - len(STUB_PORTS) * (STUB + 2.0) / 2)
    stub_y = {port: stubs + STUB / 2 + i * (STUB + 2.0) for i, port in enumerate(STUB_PORTS)}
    cap_y, y = [], 6.0
    for _, _, _, side in caps:
        if y < stubs + len(STUB_PORTS) * (STUB + 2.0) and y + side + 2.0 > stubs:
            y = stubs + len(STUB_PORTS) * (STUB + 2.0) + 4.0
        cap_y.append(y)
        y += side + 6.0
    height = max(height, y - 5.0)

    # A net that only joins transistors gets its column over its own rows, so its tracks end with the
    # rows. The others run to the channel, a column each, only as long as what they join.
    shared = set(ports) | {n for cap in caps for n in cap[1:3]} | {n for r in resistors for n in r[2:4]}
    columns, spans = {}, []
    for net in [n for n in channel if n not in shared]:
        ends = [end for n, _, _, end in tracks if n == net]
        ys = [ty for n, ty, _, _ in tracks if n == net]
        x = min(ends) - 0.5
        while any(abs(x - other) < COLUMN and low <= max(ys) and min(ys) <= high for other, low, high in spans):
            x -= COLUMN
        columns[net] = snap(x)
        spans.append((x, min(ys), max(ys)))
    start = snap(cell.dbbox().right + 1.5)
    for i, net in enumerate(n for n in channel if n in shared):
        columns[net] = start + i * CHANNEL
    reach = {net: [ty for n, ty, _, _ in tracks if n == net] for net in channel}
    for net in ports:
        reach[net] += [stub_y.get(net, height - 1.0), height - 0.5]
    for net in ("vdd", "vss"):
        reach[net].append(0.0)
    for (_, top, bottom, side), y in zip(caps, cap_y):
        reach[bottom].append(y + side / 2)
        reach[top].append(y - 2.5)
    for net, cx in columns.items():
        canvas.box("m3", cx - 0.13, min(reach[net]) - 0.5, cx + 0.13, max(reach[net]) + 0.5)
    for net, ty, x0, end in tracks:
        canvas.box("m2", min(x0, columns[net] - 0.15), ty - 0.1, max(end, columns[net] + 0.15), ty + 0.1)
        canvas.via("v2", columns[net], ty)

    # capacitors; the top plate leaves on TopMetal1 below its MIM
    for (_, top, bottom, side), y in zip(caps, cap_y):
        x0 = snap(max(columns.values()) + 2.0 - side)
        assert x0 + 1.0 < columns[bottom] < x0 + side - 1.0, f"the {bottom} column misses its capacitor"
        canvas.place(kit.device("cmim", w=f"{side}u", l=f"{side}u"), x0, y)
        canvas.stack(columns[bottom], y + side / 2)
        tab, middle = columns[top], x0 + side / 2
        canvas.box("tm1", min(tab, middle) - 1.0, y - 3.5, max(tab, middle) + 1.0, y - 1.5)
        canvas.box("tm1", middle - 1.0, y - 3.5, middle + 1.0, y + 1.0)
        canvas.box("m5", tab - 0.5, y - 3.1, tab + 0.5, y - 1.9)
        canvas.via("tv1", tab, y - 2.5, 0.42)
        canvas.stack(tab, y - 2.5)
    return cell, columns, height, stub_y, tie_reach


def draw_leads(canvas, devices, caps, spans):
    """For each LEAD capacitor, a stack of Metal3 and Metal5 on its top net around Metal4 on the net
    it leads, left of the first row whose tracks hold both nets. Each fills its row's height, and
    all have the same area."""
    stacks = []
    for name, top, bottom, _ in caps:
        if name not in LEAD:
            continue
        gated = [device[1] for device in devices.values() if device[2] == bottom and device[1] == device[3]]
        bottom = gated[0] if gated else bottom
        for row_y, row_top, start, row in spans:
            ys = {net: ty for net, ty, _, _ in row}
            if top in ys and bottom in ys and all(row_y != used[0] for used in stacks):
                stacks.append((row_y, row_top, start, top, bottom, ys[top], ys[bottom]))
                break
        else:
            raise SystemExit(f"no row holds both nets of {name}")
    for row_y, row_top, start, top, bottom, top_y, bottom_y in stacks:
        y0, y1 = snap(row_y + 0.5), snap(row_top - 0.5)
        x1 = snap(start - 2.0)
        x0 = x1 - snap(LEAD_AREA / (y1 - y0))
        assert x0 > 0.0, "the lead stack runs out of the cell"
        assert y0 < min(top_y, bottom_y) - 0.5 and max(top_y, bottom_y) + 0.5 < y1

        # top net: its track runs in under the Metal3 plate, and an island of Metal4 joins Metal5
        canvas.box("m2", x0 + 0.5, top_y - 0.1, start, top_y + 0.1)
        canvas.via("v2", x0 + 0.8, top_y)
        canvas.box("m3", x0, y0, x1 - 2.5, y1)
        canvas.box("m4", x0, y0, x0 + 1.8, y1)
        canvas.vias("v3", x0 + 0.3, y0 + 0.3, x0 + 1.5, y1 - 0.3, 0.19, 0.29)
        canvas.vias("v4", x0 + 0.3, y0 + 0.3, x0 + 1.5, y1 - 0.3, 0.19, 0.29)
        canvas.box("m5", x0, y0, x1, y1)

        # bottom net: an island of Metal3 at the track's end up to the Metal4 plate
        canvas.box("m2", x1 - 1.2, bottom_y - 0.1, start, bottom_y + 0.1)
        canvas.via("v2", x1 - 0.9, bottom_y)
        canvas.box("m3", x1 - 1.8, bottom_y - 0.6, x1, bottom_y + 0.6)
        canvas.vias("v3", x1 - 1.5, bottom_y - 0.3, x1 - 0.3, bottom_y + 0.3, 0.19, 0.29)
        canvas.box("m4", x0 + 2.5, y0, x1, y1)


# capacitor matrix

def balanced_set(free, size):
    """The nearest free slots, size of them, whose sum is the centre and whose mirrors are free too."""
    nearest = sorted(free, key=lambda p: (abs(p[0]) + abs(p[1]), p[1], p[0]))[:24]
    for spots in itertools.combinations(nearest, size):
        if (sum(p[0] for p in spots), sum(p[1] for p in spots)) == (0, 0) and all((-x, -y) in free for x, y in spots):
            return spots
    return None


def assign_units(arrays):
    """Spread each array over its rows so that every centroid is the matrix centre. An odd array first
    takes the fewest slots that balance on their own (the centre, or three or five around it), whose
    mirrors become dummies; then every array fills point-symmetric pairs."""
    half_x, half_y = COLUMNS // 2, len(ROWS) // 2
    group = {"T": "T", "Y": "Y", "Z": "Y"}
    assert [group[k] for k in ROWS] == [group[k] for k in reversed(ROWS)], "the rows must be symmetric"
    slots = {"T": set(), "Y": set()}
    for r, kind in enumerate(ROWS):
        slots[group[kind]] |= {(c - half_x, r - half_y) for c in range(COLUMNS)}
    kinds = {name: "Y" if {"yp", "yn"} >= set(a["plates"]) - {"vss"} else "T" for name, a in arrays.items()}
    need = {name: array["units"] for name, array in arrays.items()}
    placed = {}
    for name in sorted(n for n in need if need[n] % 2):
        free = slots[kinds[name]] - set(placed)
        spots = next(filter(None, (balanced_set(free, size) for size in (1, 3, 5))), None)
        assert spots, f"no balanced odd set for {name}"
        for x, y in spots:
            placed[(x, y)] = name
        for x, y in spots:
            placed.setdefault((-x, -y), "dummy")
        need[name] -= len(spots)
    for kind in "TY":
        names = [n for n in arrays if kinds[n] == kind]
        total = {n: max(need[n], 1) for n in names}
        pairs = [p for p in slots[kind] if p not in placed and (p[1] > 0 or (p[1] == 0 and p[0] > 0))]
        for p in sorted(pairs, key=lambda p: (abs(p[0]) + abs(p[1]), p[1], p[0])):
            left = [n for n in names if need[n] > 0]
            name = max(left, key=lambda n: (need[n] / total[n], -names.index(n))) if left else "dummy"
            placed[p] = placed[(-p[0], -p[1])] = name
            if left:
                need[name] -= 2
    assert not any(need.values()), f"units left over: {need}"
    placed.setdefault((0, 0), "dummy")
    return placed


def spacing(a, b):
    return 5.0 if max(a, b) > 5.0 else 2.0


def draw_matrix(canvas, kit, arrays, y0):
    """The matrix with its ring of dummies, centred on x = 0."""
    placed = assign_units(arrays)
    unit = kit.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    half_x, half_y = COLUMNS // 2, len(ROWS) // 2
    kinds = "R" + ROWS + "R"
    heights = []
    for kind in kinds:
        lines = LINES.get(kind, [])
        heights.append(max(17.5, sum(w for _, w in lines) + sum(spacing(a[1], b[1]) for a, b in zip(lines, lines[1:]))))
    bases = [y0 + sum(heights[:r]) + 5.0 * r for r in range(len(kinds))]
    top = bases[-1] + heights[-1]
    left = -(half_x + 1) * PITCH - UNIT / 2 - 0.6
    right = (half_x + 1) * PITCH + UNIT / 2 + 4.5
    count = {name: 0 for name in arrays}
    lines_drawn, terminals, grounded = [], [], []

    for r, kind in enumerate(kinds):
        line_y, ly = {}, bases[r]
        lines = LINES.get(kind, [])
        for i, (net, w) in enumerate(lines):
            line_y[net] = (ly, ly + w)
            ly += w + (spacing(w, lines[i + 1][1]) if i + 1 < len(lines) else 0)
        lines_drawn += [(net, ya, yb) for net, (ya, yb) in line_y.items()]
        mim = bases[r] + (heights[r] - UNIT) / 2
        for c in range(-half_x - 1, half_x + 2):
            x = c * PITCH - UNIT / 2
            canvas.place(unit, x, mim)
            name = "dummy" if kind == "R" or abs(c) > half_x else placed[(c, r - 1 - half_y)]
            top_net = bottom_net = "vss"
            if name != "dummy":
                top_net, bottom_net = arrays[name]["plates"]
                if arrays[name]["alternating"] and count[name] % 2:
                    top_net, bottom_net = bottom_net, top_net
                count[name] += 1

            # The top plate's TM1 and the bottom plate's strip beside it reach only as far as their
            # own line, so other lines cross little of them. The MIM sits in the middle of its band,
            # so a plus line and its minus twin cross it alike.
            canvas.box("m5", x + UNIT, mim - 0.6, x + UNIT + 4.5, mim + UNIT + 0.6)
            # Each terminal keeps the resistance from its line to the plate: the vias down from the line,
            # the TopMetal1 between line and plate, and for the bottom plate the TopVia1 column and the
            # Metal5 strip beside the MIM.
            if top_net in line_y:
                ya, yb = line_y[top_net]
                canvas.box("tm1", x + 0.02, min(ya, mim + 0.02), x + UNIT - 0.02, max(yb, mim + UNIT - 0.02))
                ohm = canvas.vias("tv2", x + 1.0, ya + 0.6, x + UNIT - 1.0, yb - 0.6, 0.9, 1.06)
                ohm += max(0.0, ya - mim - UNIT, mim - yb) / UNIT * SHEET["tm1"]
                terminals.append((name, top_net, x + UNIT / 2, (ya + yb) / 2, yb - ya, ohm))
            if bottom_net in line_y:
                ya, yb = line_y[bottom_net]
                canvas.box("tm1", x + UNIT + 1.7, min(ya, mim), x + UNIT + 5.6, max(yb, mim + UNIT))
                ohm = canvas.vias("tv1", x + UNIT + 2.42, mim + 0.5, x + UNIT + 3.78, mim + UNIT - 0.5, 0.42, 0.42)
                ohm += canvas.vias("tv2", x + UNIT + 2.2, ya + 0.6, x + UNIT + 5.1, yb - 0.6, 0.9, 1.06)
                ohm += max(0.0, ya - mim - UNIT + 0.5, mim + 0.5 - yb) / 3.9 * SHEET["tm1"]
                ohm += 2.5 / (UNIT + 1.2) * SHEET["m5"]
                terminals.append((name, bottom_net, x + UNIT + 3.65, (ya + yb) / 2, yb - ya, ohm))
            if name == "dummy":
                canvas.box("tm1", x + UNIT + 2.0, mim, x + UNIT + 4.2, mim + UNIT)
                canvas.box("tm1", x + 1.0, mim + 5.0, x + UNIT + 3.0, mim + 8.0)
                canvas.vias("tv1", x + UNIT + 2.42, mim + 0.5, x + UNIT + 3.78, mim + UNIT - 0.5, 0.42, 0.42)
            if bottom_net == "vss":
                canvas.vias("v4", x + UNIT + 0.6, mim + 0.5, x + UNIT + 1.8, mim + UNIT - 0.5, 0.19, 0.29)
                grounded.append((x, mim + UNIT))

    # vss on Metal4: a strip under the matrix and in every gap between bands, joined under the two
    # ring columns. The supply bar under the cells can sit lower than the matrix, so the bottom strip
    # is drawn here and not left to that bar.
    gaps = [y0 - 7.5] + [(bases[r] + heights[r] + bases[r + 1]) / 2 for r in range(len(kinds) - 1)]
    for gap in gaps:
        canvas.box("m4", left, gap - 1.0, right, gap + 1.0)
    for c in (-half_x - 1, half_x + 1):
        x = c * PITCH + UNIT / 2
        canvas.box("m4", x + 0.4, y0 - 9.0, x + 2.0, gaps[-1] + 1.0)
    for x, plate_top in grounded:
        canvas.box("m4", x + UNIT + 0.4, max(g for g in gaps if g < plate_top) - 1.0, x + UNIT + 2.0, plate_top)
    return placed, lines_drawn, terminals, (left, y0, right, top)


# core

def draw_top(canvas, kit, layout):
    ports, cell_ports, cell_a, cell_b, arrays = gyrator_netlist()
    placed, lines, terminals, (left, bottom, right, top) = draw_matrix(canvas, kit, arrays, 0.0)
    cell, columns, height, stub_y, tie_reach = draw_cell(layout, kit, cell_ports)

    # trunks on TopMetal1 beside the matrix
    slots, x = {}, max(-left, right) + TRUNK_GAP
    for net in reversed(TRUNK_ORDER):
        slots[net] = (x, x + TRUNK)
        x += TRUNK + TRUNK_GAP
    outer = x - TRUNK_GAP

    def trunk(net, side):
        if side > 0:
            return -slots[net][1], -slots[net][0]
        return slots[RIGHT.get(net, net)]

    # the cells, mirrored about x = 0, their ports level with the matrix centre
    cell_x = -(outer + 5.0 + cell.dbbox().right)
    cell_y = snap((bottom + top) / 2 - sum(stub_y.values()) / len(stub_y))
    canvas.place(cell, cell_x, cell_y)
    canvas.place(cell, -cell_x, cell_y, mirror=True)
    low = min(bottom, cell_y + min(stub_y.values()) - STUB / 2)

    # stubs from the cells' ports to the trunks, Metal4 and Metal5 in parallel under the other trunks
    stubs = []
    for side, nets in ((1, cell_a), (-1, cell_b)):
        for port, y in stub_y.items():
            net = nets[port]
            column = side * (cell_x + columns[port])
            x0, x1 = trunk(net, side)
            a, b = min(column - 0.4, x0), max(column + 0.4, x1)
            for layer in ("m4", "m5"):
                canvas.box(layer, a, cell_y + y - STUB / 2, b, cell_y + y + STUB / 2)
            ohm = canvas.vias("v3", column - 0.13, cell_y + y - STUB / 2, column + 0.13, cell_y + y + STUB / 2, 0.19, 0.29)
            ohm += canvas.vias("v4", a + 0.3, cell_y + y - STUB / 2 + 0.3, b - 0.3, cell_y + y + STUB / 2 - 0.3, 0.19, 1.0)
            ohm += canvas.vias("tv1", x0 + 0.6, cell_y + y - STUB / 2 + 0.6, x1 - 0.6, cell_y + y + STUB / 2 - 0.6, 0.42, 0.42)
            ohm += abs(column - (x0 + x1) / 2) / STUB * SHEET["m4"] / 2
            stubs.append((net, ohm, (x0 + x1) / 2, cell_y + y))

    # trunks, and the lines on TopMetal2 out to their own trunk on either side
    for net in slots:
        for side in (1, -1):
            x0, x1 = trunk(net, side)
            canvas.box("tm1", x0, low, x1, top)
    joints = {}
    for net, ya, yb in lines:
        reach = max(abs(x) for x in trunk(net, 1) + trunk(net, -1))
        canvas.box("tm2", -reach, ya, reach, yb)
        for side in (1, -1):
            x0, x1 = trunk(net, side)
            joints[net, (ya + yb) / 2, (x0 + x1) / 2] = canvas.vias("tv2", x0 + 0.6, ya + 0.6, x1 - 0.6, yb - 0.6, 0.9, 1.06)

    # supplies: both cells' columns run down to bars under the matrix and the cells, and the matrix's
    # vss columns follow
    floor = min(bottom, cell_y)
    for c in (-(COLUMNS // 2) - 1, COLUMNS // 2 + 1):
        x = c * PITCH + UNIT / 2
        canvas.box("m4", x + 0.4, floor - 9.0, x + 2.0, bottom - 8.0)
    for net, y in (("vss", floor - 7.5), ("vdd", floor - 13.0)):
        column = cell_x + columns[net]
        for side in (1, -1):
            canvas.box("m3", side * column - 0.13, y - 1.5, side * column + 0.13, cell_y + 1.0)
            canvas.vias("v3", side * column - 0.13, y - 1.5, side * column + 0.13, y + 1.5, 0.19, 0.29)
        canvas.box("m4", column - 0.3, y - 1.5, -column + 0.3, y + 1.5)

    # port labels: the cells' own ports on their columns, the nodes on the left-hand trunks
    for side, nets in ((1, cell_a), (-1, cell_b)):
        for port, net in nets.items():
            if net in ports and net not in slots:
                canvas.label("m3", net, side * (cell_x + columns[port]), cell_y + height - 1.0)
    # gm_input joins X at the middle of its left-hand trunks, the nearest point to every C3 unit
    for net in slots:
        if net in ports:
            x0, x1 = trunk(net, 1)
            canvas.label("tm1", net, (x0 + x1) / 2, (bottom + top) / 2)
            if not any(stub[0] == net for stub in stubs):
                stubs.append((net, 0.0, (x0 + x1) / 2, (bottom + top) / 2))
    return arrays, placed, terminals, stubs, joints, tie_reach


def report(arrays, placed, terminals, stubs, joints, tie_reach, top):
    """Each array's centroid, and the resistance from the nearer feed to its farthest unit, per plate:
    the stub with its vias from the cell's column up to TopMetal1, the trunk, the vias into the line,
    the line, and the vias and short runs from the line to the plate."""
    box = top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, N+ at most {tie_reach:.1f} um from a substrate tie")
    print(f"sheet resistance from {ITF.name}: " + ", ".join(f"{name} {ohm} ohm/sq" for name, ohm in SHEET.items()))
    for name in arrays:
        spots = [p for p, n in placed.items() if n == name]
        cx, cy = (sum(p[i] for p in spots) / len(spots) for i in (0, 1))
        worst = {}
        for array, net, x, y, width, plate in terminals:
            if array == name:
                paths = [(stub, abs(y - feed_y) / TRUNK * SHEET["tm1"], joints[net, y, trunk_x],
                          abs(x - trunk_x) / width * SHEET["tm2"], plate)
                         for feed, stub, trunk_x, feed_y in stubs if feed == net]
                path = min(paths, key=sum)
                worst[net] = max(worst.get(net, path), path, key=sum)
        feeds = ", ".join(f"{net} {sum(parts):.3f} ohm" for net, parts in worst.items())
        print(f"{name:4s} {len(spots):2d} units, centroid offset ({cx:.2f}, {cy:.2f}) units, farthest unit {feeds}")
        for net, (stub, trunk, joint, line, plate) in worst.items():
            print(f"     {net} stub {stub:.3f}, trunk {trunk:.3f}, into the line {joint:.3f}, line {line:.3f}, "
                  f"to the plate {plate:.3f} ohm")


def wire_loads(netlist):
    """The extracted wiring capacitance of the gyrator's nodes, from signoff's netlist."""
    nodes = ("tp", "tn", "yp", "yn", "xp", "xn")
    pairs = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][:1] in "Cc" and (words[1] in nodes or words[2] in nodes):
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + float(words[3])

    def femto(a, b):
        return sum(c for key, c in pairs.items() if a in key and (b is None or b in key)) * 1e15

    for node in nodes[:4]:
        print(f"wiring on {node}: {femto(node, None):.0f} fF in all, {femto(node, 'vss') + femto(node, 'vdd'):.0f} fF to the supplies")
    print(f"wiring across T: {femto('tp', 'tn'):.0f} fF, across Y: {femto('yp', 'yn'):.0f} fF")
    print(f"wiring from T to X: tp-xp {femto('tp', 'xp'):.0f}, tn-xn {femto('tn', 'xn'):.0f}, "
          f"tp-xn {femto('tp', 'xn'):.0f}, tn-xp {femto('tn', 'xp'):.0f} fF")
    print(f"wiring from T to Y: tp-yp {femto('tp', 'yp'):.0f}, tp-yn {femto('tp', 'yn'):.0f}, "
          f"tn-yp {femto('tn', 'yp'):.0f}, tn-yn {femto('tn', 'yn'):.0f} fF")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/gyrator.gds"))
    parser.add_argument("--wires", metavar="NETLIST", help="only print the wiring capacitance of an extracted netlist")
    args = parser.parse_args()
    if args.wires:
        wire_loads(args.wires)
        return

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gyrator")
    drawn = draw_top(Canvas(layout, top), Kit(layout), layout)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    report(*drawn, top)


if __name__ == "__main__":
    main()
