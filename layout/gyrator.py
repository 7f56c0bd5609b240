#!/usr/bin/env python3
"""Gyrator core layout: two mirrored gm_cell and the unit-capacitor matrix, written to build/gds/gyrator.gds."""
import argparse
import math
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
    "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}

# Sheet resistance in ohm/sq, typical, from the kit's sg13g2_typ.itf (libs.tech/parasitics/itf)
SHEET = {"m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}

# gm_cell rows, bottom to top. Each row: kind, pattern, and for each letter the device, its nets
# (drain, gate, source) and its unit (w, l, ng). "d" is a dummy of the row's first unit, tied off.
# Matched devices are split into equal units and placed in common-centroid order.
CELL_ROWS = [
    ("nmos", "dKBCCBBTCCBCBRd", {
        "B": ("MT1", "s1", "itail", "vss", (20, 0.5, 4)),
        "C": ("MT2", "s2", "itail", "vss", (20, 0.5, 4)),
        "T": ("MT0", "itail", "itail", "vss", (20, 0.5, 4)),
        "R": ("MT3", "pref", "itail", "vss", (10, 0.5, 2)),
        "K": ("MA0", "ctail", "itail", "vss", (4, 0.5, 1)),
    }),
    ("nmos", "dABBAABBAd", {
        "A": ("M1", "d1", "inp", "s1", (20, 0.13, 4)),
        "B": ("M2", "d2", "inn", "s2", (20, 0.13, 4)),
    }),
    ("nmos", "dABBAABBAd", {
        "A": ("M3", "outn", "vcasc", "d1", (20, 0.13, 4)),
        "B": ("M4", "outp", "vcasc", "d2", (20, 0.13, 4)),
    }),
    ("nmos", "dABBAd", {
        "A": ("MN0", "ineg", "ineg", "vss", (5, 2, 1)),
        "B": ("MN1", "sneg", "ineg", "vss", (5, 2, 1)),
    }),
    ("nmos", "dABd", {
        "A": ("MN2", "outn", "outp", "sneg", (2, 2, 1)),
        "B": ("MN3", "outp", "outn", "sneg", (2, 2, 1)),
    }),
    ("nmos", "dABCd", {
        "A": ("MI0", "icm", "icm", "vss", (2, 1, 1)),
        "B": ("MI1", "lad", "icm", "vss", (2, 1, 1)),
        "C": ("MR0", "rbot", "rbot", "vss", (2, 0.13, 1)),
    }),
    ("nmos", "dABd", {
        "A": ("MA1", "pa", "vcm", "ctail", (2, 0.5, 1)),
        "B": ("MA2", "pc", "vref", "ctail", (2, 0.5, 1)),
    }),
    ("pmos", "dBCCBBTCCBCBd", {
        "B": ("MP1", "outn", "pref", "vdd", (40, 1, 8)),
        "C": ("MP2", "outp", "pref", "vdd", (40, 1, 8)),
        "T": ("MP0", "pref", "pref", "vdd", (40, 1, 8)),
    }),
    ("pmos", "dABBAABBAd", {
        "A": ("MA5", "outn", "pc", "vdd", (20, 0.5, 4)),
        "B": ("MA6", "outp", "pc", "vdd", (20, 0.5, 4)),
    }),
    ("pmos", "dEFGHd", {
        "E": ("MA3", "pa", "pa", "vdd", (4, 0.5, 1)),
        "F": ("MA4", "pc", "pc", "vdd", (4, 0.5, 1)),
        "G": ("MI2", "lad", "lad", "vdd", (4, 1, 1)),
        "H": ("MI3", "vcasc", "lad", "vdd", (4, 1, 1)),
    }),
]

# resistors: device, model, bottom net, top net, w, l
CELL_RESISTORS = [
    ("XRD", "rppd", "s1", "s2", 8, 1.8),
    ("XR1", "rppd", "rbot", "vref", 0.5, 68),
    ("XR2", "rppd", "vref", "vcasc", 0.5, 38),
    ("XRC1", "rhigh", "outp", "vcm", 0.5, 73),
    ("XRC2", "rhigh", "outn", "vcm", 0.5, 73),
]

# MIM capacitors: device, top net, bottom net, side
CELL_CAPS = [
    ("XCB1", "vcasc", "vss", 36),
    ("XCB2", "vref", "vss", 25.8),
    ("XCF1", "outp", "vcm", 8.2),
    ("XCF2", "outn", "vcm", 8.2),
]

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "itail", "ineg", "icm"]
CHANNEL = ["vdd", "itail", "outp", "inp", "vss", "inn", "outn", "icm", "ineg", "s1", "s2", "d1", "d2", "vcasc",
           "pref", "ctail", "sneg", "lad", "rbot", "vref", "pa", "pc", "vcm"]
PAIRS = [("outp", "outn"), ("inp", "inn"), ("d1", "d2"), ("s1", "s2"), ("pa", "pc")]

# Unit-capacitor arrays of circuits/gyrator.sp: plus net, minus net, units, plates alternate
ARRAYS = {
    "CG": ("yp", "yn", 32, True), "C1": ("tp", "tn", 30, True),
    "C3P": ("xp", "tp", 15, False), "C3N": ("xn", "tn", 15, False),
    "CTP": ("tp", "vss", 4, False), "CTN": ("tn", "vss", 4, False),
    "CYP": ("yp", "vss", 4, False), "CYN": ("yn", "vss", 4, False),
}
UNIT = 13.9
PITCH = 20.0
COLUMNS = 11
# Row kinds from bottom to top: "T" rows carry xp, tp, tn and xn, "Y" and "Z" rows yp and yn in either
# order. Every T or X line then lies beside a yp line as often as beside a yn line, so the wiring adds
# no differential coupling between the gyrator's nodes. The right-hand trunks swap yp and yn likewise.
ROWS = "TZTTYTYTTZT"
LINES = {"T": [("xp", 5), ("tp", 8), ("tn", 8), ("xn", 5)], "Y": [("yp", 10), ("yn", 10)], "Z": [("yn", 10), ("yp", 10)]}
GROUP = {"T": ["C3P", "C3N", "C1", "CTP", "CTN"], "Y": ["CG", "CYP", "CYN"], "Z": ["CG", "CYP", "CYN"]}
RIGHT = {"yp": "yn", "yn": "yp"}
TRUNK = 10.0
TRUNKS = [("tp", TRUNK), ("tn", TRUNK), ("yp", TRUNK), ("yn", TRUNK), ("xp", TRUNK), ("xn", TRUNK)]
STUB_Y = {"inp": 115.0, "inn": 133.0, "outp": 151.0, "outn": 169.0}
STUB = 16.0
TRUNK_GAP = 5.0


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def place(self, child, x, y, mirror=False):
        trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def label(self, layer, text, x, y):
        number = LAYERS[layer]
        index = self.layout.layer(number[0], 25)
        self.cell.shapes(index).insert(pya.DText(text, x, y))

    def via_array(self, via, x0, y0, x1, y1, size, space):
        """Fill a box with vias, centred."""
        pitch = size + space
        count_x = max(1, int((x1 - x0 - size) / pitch) + 1)
        count_y = max(1, int((y1 - y0 - size) / pitch) + 1)
        start_x = (x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2
        start_y = (y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(via, x, y, x + size, y + size)


def snap(value):
    return round(value * 200) / 200


class Kit:
    """IHP's PCells, one variant at a time, and the shapes we read back from them."""

    def __init__(self, layout):
        self.layout, self.cache = layout, {}

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            self.cache[key] = cell
        return self.cache[key]

    def shapes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        boxes = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.shapes(index).each()}
        return sorted(boxes)


def track_order(nets, room):
    """Tracks for a row: each pair straddles the supply, so both halves see the same neighbours,
    and the other nets follow after an empty track where there is room."""
    pairs = [pair for pair in PAIRS if set(pair) <= nets]
    supply = [net for net in ("vss", "vdd") if net in nets]
    others = sorted(nets - {n for pair in pairs for n in pair} - set(supply), key=CHANNEL.index)
    fits = int((room - 0.2 - 0.145) / TRACK) + 1
    spread = len(pairs) * 2 + len(supply) + len(others) + 2 * max(0, len(pairs) - 1) + bool(others) <= fits
    order = []
    for p, _ in pairs:
        order += [p] + [None] * (spread and p != pairs[-1][0])
    order += supply
    for _, n in reversed(pairs):
        order += [None] * (spread and n != pairs[-1][1]) + [n]
    if others and order and len(order) + len(others) < fits:
        order.append(None)
    order += others
    assert len(order) <= fits, (nets, room)
    return order


def mos_unit(kit, kind, w, l, ng):
    cell = kit.device(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    strips = [b for b in kit.shapes(cell, "m1") if abs(b[3] - b[1] - finger) < 1e-6]
    gates = [b for b in kit.shapes(cell, "poly")]
    active = max(kit.shapes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return cell, finger, strips, gates, active


# gm_cell

TRACK = 0.42        # M2 track pitch over the active and in the gate band
COLUMN = 0.6        # M3 column pitch in the channel
GAP = 1.2           # between units in a row


def draw_cell(layout, kit):
    """One gm_cell, its channel of M3 columns on the right. Returns the cell and the columns' x."""
    cell = layout.create_cell("gm_cell")
    canvas = Canvas(layout, cell)
    tracks = []         # (net, y, x0) M2 tracks to run into the channel
    nwell = []
    y = 2.5

    for kind, pattern, legend in CELL_ROWS:
        units = []
        first = next(iter(legend.values()))
        for letter in pattern:
            if letter == "d":
                tie = "vss" if kind == "nmos" else "vdd"
                units.append((tie, tie, tie, first[4]))
            else:
                _, drain, gate, source, size = legend[letter]
                units.append((drain, gate, source, size))
        fingers = [size[0] / size[2] for *_, size in units]
        band = min(fingers)
        sd_nets = track_order({n for d, g, s, _ in units for n in (d, s)}, band)
        gate_nets = track_order({g for d, g, s, _ in units}, 3.0)
        sd_y = {net: y + 0.2 + i * TRACK for i, net in enumerate(sd_nets) if net}
        top = max(fingers)
        gate_base = y + top + 1.3
        gate_y = {net: gate_base + 0.3 + i * TRACK for i, net in enumerate(gate_nets) if net}
        band_top = gate_base + 0.3 + len(gate_nets) * TRACK + 0.1

        x = 0.0
        for drain, gate, source, (w, l, ng) in units:
            device, finger, strips, polys, active = mos_unit(kit, kind, w, l, ng)
            canvas.place(device, x, y)
            for k, (x0, _, x1, _) in enumerate(sorted(strips)):
                net = source if k % 2 == 0 else drain
                cx, cy = x + (x0 + x1) / 2, sd_y[net]
                canvas.box("m1", cx - 0.13, cy - 0.145, cx + 0.13, cy + 0.145)
                canvas.box("v1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            # gate contact bar above the fingers
            left = x + min(p[0] for p in polys)
            right = x + max(p[2] for p in polys)
            for p in polys:
                canvas.box("poly", x + p[0], y + finger + 0.1, x + p[2], y + finger + 0.86)
            bar0, bar1 = min(left, (left + right) / 2 - 0.2), max(right, (left + right) / 2 + 0.2)
            canvas.box("poly", bar0, y + finger + 0.5, bar1, y + finger + 0.86)
            count = max(1, int((bar1 - bar0 - 0.3) / 0.4) + 1)
            start = (bar0 + bar1) / 2 - (count - 1) * 0.2
            for c in range(count):
                cx = start + c * 0.4
                canvas.box("cont", cx - 0.08, y + finger + 0.6, cx + 0.08, y + finger + 0.76)
            canvas.box("m1", bar0, y + finger + 0.55, bar1, band_top)
            gy = gate_y[gate]
            cx = (bar0 + bar1) / 2
            canvas.box("v1", cx - 0.095, gy - 0.095, cx + 0.095, gy + 0.095)
            x += active[2] - active[0] + GAP
        width = x - GAP

        # substrate or well tie below the row
        tie = "vss" if kind == "nmos" else "vdd"
        canvas.box("activ", -0.5, y - 2.0, width + 0.5, y - 1.0)
        if kind == "nmos":
            canvas.box("psd", -0.53, y - 2.03, width + 0.53, y - 0.97)
        canvas.box("m1", -0.5, y - 1.9, width + 0.5, y - 1.1)
        for c in range(int((width + 0.6) / 0.5)):
            cx = -0.3 + c * 0.5
            canvas.box("cont", cx - 0.08, y - 1.58, cx + 0.08, y - 1.42)
        for c in range(int((width + 0.6) / 2.0)):
            cx = -0.3 + c * 2.0
            canvas.box("v1", cx - 0.095, y - 1.595, cx + 0.095, y - 1.405)
        tracks.append((tie, y - 1.5, -0.5))
        tracks += [(net, ty, 0.0) for net, ty in sd_y.items()]
        tracks += [(net, gy, 0.0) for net, gy in gate_y.items()]
        if kind == "pmos":
            nwell.append((y - 2.5, band_top + 0.5, width))
        y = band_top + (3.0 if kind == "nmos" else 2.6)
        if kind == "nmos" and CELL_ROWS[CELL_ROWS.index((kind, pattern, legend)) + 1][0] == "pmos":
            y += 2.0

    if nwell:
        canvas.box("nwell", -1.0, min(n[0] for n in nwell), max(n[2] for n in nwell) + 1.0, max(n[1] for n in nwell))
    y += 1.0

    # resistors, upright, pads run to tracks below and above
    x = 0.0
    bottom_nets = track_order({r[2] for r in CELL_RESISTORS}, 3.0)
    top_nets = track_order({r[3] for r in CELL_RESISTORS}, 3.0)
    bottom_y = {net: y + 0.2 + i * TRACK for i, net in enumerate(bottom_nets) if net}
    base = y + 0.4 + len(bottom_nets) * TRACK + 1.0
    longest = max(r[5] for r in CELL_RESISTORS)
    top_y = {net: base + longest + 1.5 + i * TRACK for i, net in enumerate(top_nets) if net}
    for name, model, low, high, w, l in CELL_RESISTORS:
        device = kit.device(model, w=f"{w}u", l=f"{l}u", b=0)
        canvas.place(device, x + 0.2, base)
        canvas.box("m1", x + 0.22, bottom_y[low] - 0.145, x + 0.2 + w - 0.02, base - 0.13)
        cx = x + 0.2 + w / 2
        canvas.box("v1", cx - 0.095, bottom_y[low] - 0.095, cx + 0.095, bottom_y[low] + 0.095)
        canvas.box("m1", x + 0.22, base + l + 0.13, x + 0.2 + w - 0.02, top_y[high] + 0.145)
        canvas.box("v1", cx - 0.095, top_y[high] - 0.095, cx + 0.095, top_y[high] + 0.095)
        x += w + 2.0
    tracks += [(net, ty, 0.0) for net, ty in bottom_y.items()]
    tracks += [(net, ty, 0.0) for net, ty in top_y.items()]
    height = max(top_y.values()) + 1.0

    # channel: one M3 column per net, full height
    channel = snap(cell.dbbox().right + 1.5)
    columns = {net: channel + i * COLUMN for i, net in enumerate(CHANNEL)}
    # each column spans only what it joins, so inner nodes carry little wire
    reach = {net: [ty for n, ty, _ in tracks if n == net] for net in CHANNEL}
    for net in PORTS:
        reach[net] += [STUB_Y.get(net, height - 1.0), height - 0.5]
    for net in ("vdd", "vss"):
        reach[net].append(0.0)
    y = 6.0
    for name, top, bottom, side in CELL_CAPS:
        reach[bottom].append(y + side / 2)
        reach[top].append(y - 2.5)
        y += side + 6.0
    for net, cx in columns.items():
        canvas.box("m3", cx - 0.13, min(reach[net]) - 0.5, cx + 0.13, max(reach[net]) + 0.5)
    for net, ty, x0 in tracks:
        cx = columns[net]
        canvas.box("m2", x0, ty - 0.1, cx + 0.15, ty + 0.1)
        canvas.box("v2", cx - 0.095, ty - 0.095, cx + 0.095, ty + 0.095)

    # capacitors stacked over the channel; each plate reaches its column through a via stack
    y = 6.0
    for name, top, bottom, side in CELL_CAPS:
        device = kit.device("cmim", w=f"{side}u", l=f"{side}u")
        x0 = snap(columns[CHANNEL[-1]] + 2.0 - side)
        canvas.place(device, x0, y)
        via_stack(canvas, columns[bottom], y + side / 2)
        tab = columns[top]
        middle = x0 + side / 2
        canvas.box("tm1", min(tab, middle) - 1.0, y - 3.5, max(tab, middle) + 1.0, y - 1.5)
        canvas.box("tm1", middle - 1.0, y - 3.5, middle + 1.0, y + 1.0)
        canvas.box("m5", tab - 0.5, y - 3.1, tab + 0.5, y - 1.9)
        canvas.box("tv1", tab - 0.21, y - 2.71, tab + 0.21, y - 2.29)
        via_stack(canvas, tab, y - 2.5)
        y += side + 6.0
    assert y < height, "the capacitors do not fit beside the rows"
    return cell, columns, height


def via_stack(canvas, x, y):
    """M3 column up to Metal5."""
    canvas.box("v3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    canvas.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box("v4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# capacitor matrix

def assign_units():
    """Spread each array over its rows in point-symmetric pairs, so every centroid is the matrix centre."""
    half_x, half_y = COLUMNS // 2, len(ROWS) // 2
    slots = {kind: [] for kind in "TY"}
    group = {"T": "T", "Y": "Y", "Z": "Y"}
    for r, kind in enumerate(ROWS):
        for c in range(COLUMNS):
            slots[group[kind]].append((c - half_x, r - half_y))
    assert [group[k] for k in ROWS] == [group[k] for k in ROWS[::-1]], "rows must be symmetric"
    placed = {}
    # C3P takes the centre, and C3N a triple whose mirrors become dummies; the rest go in pairs
    placed[(0, 0)] = "C3P"
    triple = [(2, 0), (-1, 2), (-1, -2)]
    for p in triple:
        placed[p] = "C3N"
    for p in triple:
        placed[(-p[0], -p[1])] = "dummy"
    need = {name: units for name, (_, _, units, _) in ARRAYS.items()}
    need["C3P"] -= 1
    need["C3N"] -= 3
    for kind in "TY":
        pairs = [p for p in slots[kind] if p not in placed and (p[1] > 0 or (p[1] == 0 and p[0] > 0))]
        pairs.sort(key=lambda p: (abs(p[0]) + abs(p[1]), p[1], p[0]))
        names = GROUP[kind]
        total = {n: need[n] for n in names}
        for p in pairs:
            left = [n for n in names if need[n] > 0]
            if not left:
                placed[p] = placed[(-p[0], -p[1])] = "dummy"
                continue
            name = max(left, key=lambda n: (need[n] / total[n], -names.index(n)))
            placed[p] = placed[(-p[0], -p[1])] = name
            need[name] -= 2
    assert all(v == 0 for v in need.values()), need
    return placed


def draw_matrix(canvas, kit, y0):
    """The matrix with its ring of dummies, centred on x = 0. Returns the lines and the matrix outline."""
    placed = assign_units()
    unit = kit.device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    half_x, half_y = COLUMNS // 2, len(ROWS) // 2
    kinds = "R" + ROWS + "R"
    heights = []
    for kind in kinds:
        lines = LINES.get(kind, [])
        band = sum(w for _, w in lines) + sum(spacing(a, b) for (_, a), (_, b) in zip(lines, lines[1:]))
        heights.append(max(band, 17.5))
    bases = []
    y = y0
    for h in heights:
        bases.append(y)
        y += h + 5.0
    top = y - 5.0
    left = -(half_x + 1) * PITCH - UNIT / 2 - 0.6
    right = (half_x + 1) * PITCH - UNIT / 2 + 18.4
    alternate = {name: 0 for name in ARRAYS}
    lines_drawn = []
    terminals = []
    grounded = []
    for r, kind in enumerate(kinds):
        base = bases[r]
        band_top = base + heights[r]
        lines = LINES.get(kind, [])
        line_y = {}
        ly = base
        for i, (net, w) in enumerate(lines):
            line_y[net] = (ly, ly + w)
            ly += w + (spacing(w, lines[i + 1][1]) if i + 1 < len(lines) else 0)
        mim = base + (heights[r] - UNIT) / 2
        for c in range(-half_x - 1, half_x + 2):
            x = c * PITCH - UNIT / 2
            canvas.place(unit, x, mim)
            ring = kind == "R" or abs(c) > half_x
            name = "dummy" if ring else placed[(c, r - 1 - half_y)]
            if name == "dummy":
                top_net = bottom_net = "vss"
            else:
                plus, minus, _, alternating = ARRAYS[name]
                top_net, bottom_net = plus, minus
                if alternating and alternate[name] % 2:
                    top_net, bottom_net = minus, plus
                alternate[name] += 1

            # Plates: the top plate's TM1 and the bottom plate's strip beside it reach only as far as
            # their own line, so the other lines cross as little of them as possible. The MIM sits in
            # the middle of its band, so a plus line and its minus twin cross it alike.
            canvas.box("m5", x + UNIT, mim - 0.6, x + UNIT + 4.5, mim + UNIT + 0.6)
            if top_net in line_y:
                ya, yb = line_y[top_net]
                canvas.box("tm1", x + 0.02, min(ya, mim + 0.02), x + UNIT - 0.02, max(yb, mim + UNIT - 0.02))
                canvas.via_array("tv2", x + 1.0, ya + 0.6, x + UNIT - 1.0, yb - 0.6, 0.9, 1.06)
            if bottom_net in line_y:
                ya, yb = line_y[bottom_net]
                canvas.box("tm1", x + UNIT + 2.0, min(ya, mim), x + UNIT + 4.2, max(yb, mim + UNIT))
                canvas.via_array("tv1", x + UNIT + 2.42, mim + 0.5, x + UNIT + 3.78, mim + UNIT - 0.5, 0.42, 0.42)
                canvas.via_array("tv2", x + UNIT + 2.5, ya + 0.6, x + UNIT + 3.7, yb - 0.6, 0.9, 1.06)
            if name == "dummy":
                canvas.box("tm1", x + UNIT + 2.0, mim, x + UNIT + 4.2, mim + UNIT)
                canvas.box("tm1", x + 1.0, mim + 5.0, x + UNIT + 3.0, mim + 8.0)
                canvas.via_array("tv1", x + UNIT + 2.42, mim + 0.5, x + UNIT + 3.78, mim + UNIT - 0.5, 0.42, 0.42)
            if bottom_net == "vss":
                canvas.via_array("v4", x + UNIT + 0.6, mim + 0.5, x + UNIT + 1.8, mim + UNIT - 0.5, 0.19, 0.29)
                grounded.append((x, mim + UNIT))
            for net, at in ((top_net, x + UNIT / 2), (bottom_net, x + UNIT + 3.1)):
                if name != "dummy" and net in line_y:
                    terminals.append((name, net, at, sum(line_y[net]) / 2, line_y[net][1] - line_y[net][0]))
        for net, (ya, yb) in line_y.items():
            lines_drawn.append((net, ya, yb))
    # vss on Metal4: a strip in every gap between bands, joined under the two ring columns
    gaps = [y0 - 7.5] + [(bases[r] + heights[r] + bases[r + 1]) / 2 for r in range(len(kinds) - 1)]
    for gap in gaps[1:]:
        canvas.box("m4", left, gap - 1.0, right, gap + 1.0)
    for c in (-half_x - 1, half_x + 1):
        x = c * PITCH - UNIT / 2 + UNIT
        canvas.box("m4", x + 0.4, y0 - 9.0, x + 2.0, gaps[-1] + 1.0)
    for x, gap in grounded:
        canvas.box("m4", x + UNIT + 0.4, max(g for g in gaps if g < gap) - 1.0, x + UNIT + 2.0, gap)
    canvas.box("m4", left - 200, y0 - 9.0, right + 200, y0 - 6.0)
    return placed, lines_drawn, terminals, (left, y0, right, top)


def spacing(a, b):
    return 5.0 if max(a, b) > 5.0 else 2.0


def draw_top(canvas, kit, layout):
    placed, lines, terminals, (left, bottom, right, top) = draw_matrix(canvas, kit, 0.0)
    cell, columns, height = draw_cell(layout, kit)
    edge = max(-left, right)

    # trunks on TopMetal1 beside the matrix
    slots = {}
    x = edge + TRUNK_GAP
    for net, width in reversed(TRUNKS):
        slots[net] = (x, x + width)
        x += width + TRUNK_GAP

    def trunk(net, sign):
        if sign > 0:
            return -slots[net][1], -slots[net][0]
        return slots[RIGHT.get(net, net)]

    outer = x - TRUNK_GAP
    cell_x = -(outer + 5.0 + cell.dbbox().right)
    cell_y = snap((bottom + top) / 2 - sum(STUB_Y.values()) / len(STUB_Y))
    canvas.place(cell, cell_x, cell_y)
    canvas.place(cell, -cell_x, cell_y, mirror=True)

    # cell ports onto the trunks, on Metal4 stubs
    sides = [(1, {"inp": "tp", "inn": "tn", "outp": "yp", "outn": "yn"}),
             (-1, {"inp": "yp", "inn": "yn", "outp": "tn", "outn": "tp"})]
    stub_y = STUB_Y
    low = min(bottom, cell_y + min(stub_y.values()) - 8.0)
    stubs = []
    for sign, nets in sides:
        for port, net in nets.items():
            column = cell_x + columns[port]
            y = cell_y + stub_y[port]
            col = sign * column
            tx0, tx1 = trunk(net, sign)
            # Metal4 and Metal5 in parallel, wide, under the other trunks
            half = STUB / 2
            a, b = min(col - 0.4, tx0), max(col + 0.4, tx1)
            canvas.box("m4", a, y - half, b, y + half)
            canvas.box("m5", a, y - half, b, y + half)
            canvas.via_array("v3", col - 0.13, y - half, col + 0.13, y + half, 0.19, 0.29)
            canvas.via_array("v4", a + 0.3, y - half + 0.3, b - 0.3, y + half - 0.3, 0.19, 1.0)
            canvas.via_array("tv1", tx0 + 0.6, y - half + 0.6, tx1 - 0.6, y + half - 0.6, 0.42, 0.42)
            stubs.append((net, abs(col - (tx0 + tx1) / 2), (tx0 + tx1) / 2, y))
    for net in slots:
        for sign in (1, -1):
            x0, x1 = trunk(net, sign)
            canvas.box("tm1", x0, low, x1, top)
    for net, ya, yb in lines:
        reach = max(abs(x) for x in trunk(net, 1) + trunk(net, -1))
        canvas.box("tm2", -reach, ya, reach, yb)
        for sign in (1, -1):
            x0, x1 = trunk(net, sign)
            canvas.via_array("tv2", x0 + 0.6, ya + 0.6, x1 - 0.6, yb - 0.6, 0.9, 1.06)

    # supplies: both cells' columns run down to bars under the matrix
    for sign in (1, -1):
        for net, y in (("vss", -7.5), ("vdd", -13.0)):
            col = sign * (cell_x + columns[net])
            canvas.box("m3", col - 0.13, y - 1.5, col + 0.13, cell_y + 1.0)
            canvas.via_array("v3", col - 0.13, y - 1.5, col + 0.13, y + 1.5, 0.19, 0.29)
    vss_col = cell_x + columns["vss"]
    vdd_col = cell_x + columns["vdd"]
    canvas.box("m4", vss_col - 0.3, -9.0, -vss_col + 0.3, -6.0)
    canvas.box("m4", vdd_col - 0.3, -14.5, -vdd_col + 0.3, -11.5)

    # port labels
    label_y = cell_y + height - 1.0
    for sign, suffix in ((1, "1"), (-1, "2")):
        for port in ("itail", "ineg", "icm"):
            canvas.label("m3", port + suffix, sign * (cell_x + columns[port]), label_y)
    for net in ("vdd", "vss"):
        canvas.label("m3", net, cell_x + columns[net], label_y)
    for net in ("tp", "tn", "xp", "xn"):
        x0, x1 = trunk(net, 1)
        canvas.label("tm1", net, (x0 + x1) / 2, low + 2.0)
        if net.startswith("x"):
            stubs.append((net, 0.0, (x0 + x1) / 2, low + 2.0))
    return placed, terminals, stubs


def report(placed, terminals, stubs, top):
    """Print each array's centroid and its worst feed resistance, per plate net."""
    print(f"core {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
    for name, (plus, minus, units, _) in ARRAYS.items():
        spots = [p for p, n in placed.items() if n == name]
        cx = sum(p[0] for p in spots) / len(spots) * PITCH
        cy = sum(p[1] for p in spots) / len(spots)
        worst = {}
        for array, net, x, y, width in terminals:
            if array != name:
                continue
            paths = []
            for stub_net, length, trunk_x, stub_y in stubs:
                if stub_net == net:
                    paths.append(length / STUB * SHEET["m4"] / 2 + abs(y - stub_y) / TRUNK * SHEET["tm1"]
                                 + abs(x - trunk_x) / width * SHEET["tm2"])
            worst[net] = max(worst.get(net, 0.0), min(paths))
        feeds = ", ".join(f"{net} {ohm:.3f} ohm" for net, ohm in worst.items())
        print(f"{name:4s} {len(spots):2d} units, centroid offset ({cx:.2f}, {cy:.2f}) pitches, farthest unit {feeds}")


def write_schematic():
    """The LVS schematic: circuits/gyrator.sp and gm_cell.sp without their estimated wire loads,
    which the drawn wiring replaces and which no layout can match."""
    folder = ROOT / "build/schematic"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("gyrator.sp", "gm_cell.sp"):
        text = (ROOT / "circuits" / name).read_text().splitlines()
        kept = [line for line in text if not (line[:1] in "Cc" and len(line.split()) == 4)]
        (folder / name).write_text("\n".join(kept) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/gyrator.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    layout = pya.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("gyrator")
    canvas = Canvas(layout, top)

    drawn = draw_top(canvas, kit, layout)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    write_schematic()
    if args.png:
        picture(args.gds, args.png)
    report(*drawn, top)


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(KLAYOUT.parent / "tech/sg13g2.lyp"))
    for layer in view.each_layer():
        if layer.source_layer == 63 or layer.source_datatype == 25:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 960, 520)


if __name__ == "__main__":
    main()
