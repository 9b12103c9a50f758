"""Wiring helpers shared by the drawn gyrstrip cells (IHP SG13G2 PCells)."""

import os
import sys

_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# drop and track widths (um)
DROP = 0.3
TRACK = 0.4


class Drawing:
    """One top cell, its PCells and its net tracks on Metal4."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.tracks = {}
        self.track_x = {}
        self.drops = []

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def pcell(self, name, params):
        """The kit's PCell, made once for each set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, name, params, x, y, rotation=0):
        """Place a PCell with its origin at (x, y); returns its box in the top cell."""
        cell = self.pcell(name, params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A horizontal or vertical wire between two centre points."""
        half = width / 2
        if y1 == y2:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif x1 == x2:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError("wires run along x or y")

    def via(self, x, y, bottom, top, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        box = self.place("via_stack", params, x, y)

        # The stack's inner metals are too small for the minimum area rules.
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        if bottom in metals and top in metals:
            half_x = max(box.width(), 0.4) / 2
            half_y = max(box.height(), 0.4) / 2
            for inner in metals[metals.index(bottom) + 1:metals.index(top)]:
                self.rect(inner, x - half_x, y - half_y, x + half_x, y + half_y)
        return box

    def label(self, layer, x, y, text):
        number, _ = LAYERS[layer]
        shapes = self.top.shapes(self.layout.layer(number, 25))
        shapes.insert(db.DText(text, db.DTrans(x, y)))

    # Metal4 tracks

    def track(self, net, y, width=TRACK):
        self.tracks[net] = (y, width)
        self.track_x.setdefault(net, [])

    def drop(self, net, x, y, bottom="Metal3"):
        """Metal3 from a pin at (x, y) to the net's track, with the vias at both ends."""
        track_y, width = self.tracks[net]
        if bottom != "Metal3":
            self.via(x, y, bottom, "Metal3")
        self.wire("Metal3", x, y, x, track_y, DROP)
        self.drops.append((net, x, min(y, track_y), max(y, track_y)))
        self.via(x, track_y, "Metal3", "Metal4", rows=2 if width >= 0.8 else 1)
        self.track_x[net].append(x)

    def draw_tracks(self, left, right, ports_left=(), ports_right=()):
        """Each track from its first to its last drop, and ports out to the edges, labelled."""
        for net, (y, width) in self.tracks.items():
            xs = self.track_x[net]
            start = left if net in ports_left else min(xs) - 0.2
            end = right if net in ports_right else max(xs) + 0.2
            self.rect("Metal4", start, y - width / 2, end, y + width / 2)
            if net in ports_left:
                self.label("Metal4", left + 0.3, y, net)
            if net in ports_right:
                self.label("Metal4", right - 0.3, y, net)

    def crossings(self):
        """Pairs of Metal3 drops of different nets that would touch."""
        found = []
        for index, (net, x, low, high) in enumerate(self.drops):
            for other, x2, low2, high2 in self.drops[index + 1:]:
                if net != other and abs(x - x2) < 0.6 and low < high2 + 0.4 and low2 < high + 0.4:
                    found.append((net, other, round(x, 3), round(x2, 3)))
        return found

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def mos(drawing, kind, x, y, w, l, ng, d, g, s, strap=(0.3, 0.7)):
    """A MOS PCell at (x, y) (diffusion corner) with its fingers strapped.

    Returns the pins: source drop at the left, drain drop at the right, gate
    drop in the middle of the gate bar below the diffusion. Every other
    diffusion stripe is a source, so the stripe count decides the ends.
    """
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": int(ng)}
    cell = drawing.pcell(kind, params)
    drawing.place(kind, params, x, y)
    finger = w / ng
    unit = drawing.layout.dbu

    stripes = sorted({(box.left, box.right) for box in cell.each_shape(drawing.layer("Metal1"))
                      for box in [box.bbox()] if box.height() * unit > finger - 0.01})
    gates = sorted({(box.bbox().left, box.bbox().right) for box in cell.each_shape(drawing.layer("GatPoly"))})
    stripes = [((a + b) / 2 * unit + x) for a, b in stripes]
    gate_left = gates[0][0] * unit + x
    gate_right = gates[-1][1] * unit + x

    # gate bar
    drawing.rect("GatPoly", gate_left - 0.1, y - 0.66, gate_right + 0.1, y - 0.17)
    drawing.rect("Metal1", gate_left - 0.1, y - 0.62, gate_right + 0.1, y - 0.36)
    for left, right in gates:
        middle = (left + right) / 2 * unit + x
        count = max(1, int(((right - left) * unit - 0.14) // 0.36))
        pitch = 0.36
        first = middle - (count - 1) * pitch / 2
        for index in range(count):
            cx = first + index * pitch
            drawing.rect("Cont", cx - 0.08, y - 0.57, cx + 0.08, y - 0.41)

    # source and drain straps on Metal2
    sources = stripes[0::2]
    drains = stripes[1::2]
    if ng == 1:
        strap = (0.5, 0.5)
    y_source = y + finger * strap[0]
    y_drain = y + finger * strap[1]

    # Two straps across fingers under 1.3 um would break M2.b, so the source
    # strap runs above the diffusion there and the source stripes reach it on Metal1.
    short = ng > 1 and finger < 1.3
    if short:
        y_source = y + finger + 0.4
        y_drain = y + finger * 0.5
    left = stripes[0] - 0.9
    right = stripes[-1] + 0.9
    for stripe_y, group in ((y_source, sources), (y_drain, drains)):
        for cx in group:
            if short and stripe_y == y_source:
                drawing.rect("Metal1", cx - 0.15, y + finger - 0.2, cx + 0.15, y_source + 0.2)
            drawing.via(cx, stripe_y, "Metal1", "Metal2")
            if finger < 1.0:
                drawing.rect("Metal1", cx - 0.15, stripe_y - 0.18, cx + 0.15, stripe_y + 0.18)
    drawing.wire("Metal2", left, y_source, sources[-1], y_source, 0.3)
    drawing.wire("Metal2", drains[0], y_drain, right, y_drain, 0.3)
    drawing.via(left, y_source, "Metal2", "Metal3")
    drawing.via(right, y_drain, "Metal2", "Metal3")

    gate_x = round(((gate_left + gate_right) / 2) / 0.005) * 0.005
    drawing.via(gate_x, y - 0.49, "Metal1", "Metal3")
    pins = {"s": (left, y_source), "d": (right, y_drain), "g": (gate_x, y - 0.49)}
    for key, net in (("s", s), ("d", d), ("g", g)):
        if net:
            drawing.drop(net, *pins[key])
    return pins


def tap(drawing, kind, x, y, length, net, drop_x, height=1.0):
    """A horizontal ntap1 or ptap1 strip from (x, y), tied to its net at drop_x."""
    drawing.place(kind, {"w": f"{length:g}u", "l": f"{height:g}u"}, x, y)
    drawing.via(drop_x, y + height / 2, "Metal1", "Metal3")
    drawing.drop(net, drop_x, y + height / 2)


def resistor(drawing, kind, x, y, w, l, left_net, right_net, vias=1):
    """A poly resistor lying along x, body from (x, y); its heads dropped to their nets."""
    drawing.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u"}, x + l, y, rotation=90)
    middle = y + w / 2
    for net, head_x in ((left_net, x - 0.28), (right_net, x + l + 0.28)):
        drawing.via(head_x, middle, "Metal1", "Metal3", rows=vias)
        drawing.drop(net, head_x, middle)
