import hashlib
import os
import sys
import tempfile
from dataclasses import dataclass, field

import gdstk

GRID = 0.005

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN_TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# CUT RULES
# Enclosures are the endcap values on every side, so a cut may sit at any corner of its metal.
CUTS = {
    "Via1": {"size": 0.19, "space": 0.22, "array_space": 0.29, "below": 0.05, "above": 0.05},
    "Via2": {"size": 0.19, "space": 0.22, "array_space": 0.29, "below": 0.05, "above": 0.05},
    "Via3": {"size": 0.19, "space": 0.22, "array_space": 0.29, "below": 0.05, "above": 0.05},
    "Via4": {"size": 0.19, "space": 0.22, "array_space": 0.29, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "space": 0.42, "array_space": 0.42, "below": 0.1, "above": 0.42},
}
CUT_BETWEEN = dict(zip(zip(METALS, METALS[1:]), ["Via1", "Via2", "Via3", "Via4", "TopVia1"]))
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
CONTACT = {"size": 0.16, "space": 0.18, "array_space": 0.2, "base": 0.07, "metal": 0.05}

_cache = {}


def snap(value):
    """Round a coordinate in um to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def _kit_path():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("layout: PDK_ROOT is not set")
    root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    for folder in (root, root + "/pycell4klayout-api/source/python"):
        if folder not in sys.path:
            sys.path.insert(0, folder)


def pcell(name, **params):
    """Instantiate one SG13_dev PCell in KLayout and return it as a flat gdstk.Cell."""
    key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
    if key in _cache:
        return _cache[key]

    _kit_path()
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcell.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    source = [c for c in library.cells if c.name == cell.name][0]
    source.flatten()

    digest = hashlib.sha1(repr(key).encode()).hexdigest()[:6]
    result = gdstk.Cell(f"{name}_{digest}")
    result.add(*[polygon.copy() for polygon in source.polygons])
    result.add(*[text.copy() for text in source.labels])
    _cache[key] = result
    return result


def shapes(cell, layer):
    """Bounding boxes ((x0, y0), (x1, y1)) of a cell's polygons on one named layer, sorted by x then y."""
    number, datatype = LAYERS[layer]
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]
    return sorted(boxes, key=lambda box: (box[0][0], box[0][1]))


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle on a named layer, snapped to the grid, and return its box."""
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def _grid_of_cuts(length, size, space):
    count = max(1, int((length + space + 1e-9) // (size + space)))
    used = count * size + (count - 1) * space
    return count, (length - used) / 2


def cut_array(cell, layer, box, size, space, array_space, margin):
    """Fill a box, less a margin (one value, or one for x and one for y), with square cuts; return their count."""
    x0, y0, x1, y1 = box
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    width, height = x1 - x0 - 2 * margin_x, y1 - y0 - 2 * margin_y
    if width < size - 1e-9 or height < size - 1e-9:
        raise ValueError(f"{layer} box {box} too small for one cut")
    columns, _ = _grid_of_cuts(width, size, space)
    rows, offset_y = _grid_of_cuts(height, size, space)
    step_x = array_space if columns > 3 and rows > 3 else space
    columns, offset_x = _grid_of_cuts(width, size, step_x)
    for column in range(columns):
        for row in range(rows):
            left = snap(x0 + margin_x + offset_x + column * (size + step_x))
            bottom = snap(y0 + margin_y + offset_y + row * (size + space))
            rect(cell, layer, left, bottom, left + size, bottom + size)
    return columns * rows


def contacts(cell, box, base="Activ"):
    """Contact array on Activ or GatPoly inside box, with the Metal1 that covers it; return the Metal1 box."""
    x0, y0, x1, y1 = box
    rule = CONTACT
    cut_array(cell, "Cont", box, rule["size"], rule["space"], rule["array_space"], rule["base"])
    inner = rule["base"] - rule["metal"]
    return rect(cell, "Metal1", x0 + inner, y0 + inner, x1 - inner, y1 - inner)


def via_stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by via arrays; return the box."""
    first, last = METALS.index(bottom), METALS.index(top)
    area = (box[2] - box[0]) * (box[3] - box[1])
    for index in range(first, last + 1):
        if area < MIN_AREA.get(METALS[index], 0) - 1e-9:
            raise ValueError(f"{METALS[index]} box {box} below the minimum area")
        rect(cell, METALS[index], *box)
    for index in range(first, last):
        name = CUT_BETWEEN[(METALS[index], METALS[index + 1])]
        rule = CUTS[name]
        margin = max(rule["below"], rule["above"])
        cut_array(cell, name, box, rule["size"], rule["space"], rule["array_space"], margin)
    return box


def via(cell, x, y, bottom, top, width=0.39, height=0.39):
    """A via stack centred on (x, y), sized to pass the minimum metal area; return its box."""
    box = (snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))
    return via_stack(cell, box, bottom, top)


def gate_contact(cell, x, y):
    """Poly pad of 0.30 um with one contact and a Metal1 pad of 0.32 um, centred on (x, y)."""
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return rect(cell, "Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def label(cell, text, x, y, layer="Metal1"):
    """Port label on the pin-text datatype of a metal, at a point that must lie on that metal."""
    number, texttype = PIN_TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def wire(cell, layer, points, width):
    """Manhattan path of one width through points, drawn as rectangles with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not straight")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# TRANSISTORS
@dataclass
class Mos:
    """A placed nmos or pmos PCell with its gate bar; columns and fingers in top-cell um."""

    kind: str
    w: float
    l: float
    ng: int
    x: float
    y: float
    columns: list = field(default_factory=list)  # (x0, x1) of every source/drain Metal1 strip
    fingers: list = field(default_factory=list)  # (x0, x1) of every gate finger
    gate_bar: tuple = None  # Metal1 box over the gate contacts

    @property
    def finger_width(self):
        return self.w / self.ng

    @property
    def top(self):
        return snap(self.y + self.finger_width)

    def column_x(self, terminal):
        """Centres of the source (even) or drain (odd) columns."""
        start = 0 if terminal == "S" else 1
        return [(x0 + x1) / 2 for x0, x1 in self.columns[start::2]]

    def strap(self, cell, terminal, y0, y1, layer="Metal2", reach=None):
        """Via1 down every column of one terminal between y0 and y1, joined by a horizontal bar on layer."""
        centres = self.column_x(terminal)
        for centre in centres:
            box = (snap(centre - 0.105), snap(y0), snap(centre + 0.105), snap(y1))
            rect(cell, "Metal1", *box)
            rule = CUTS["Via1"]
            cut_array(cell, "Via1", box, rule["size"], rule["space"], rule["array_space"], (0.01, 0.05))
            if layer != "Metal2":
                via_stack(cell, (box[0] - 0.04, box[1], box[2] + 0.04, box[3]), "Metal2", layer)
        left, right = min(centres) - 0.105, max(centres) + 0.105
        if reach is not None:
            left, right = min(left, reach), max(right, reach)
        return rect(cell, layer, left, y0, right, y1)


def mos(cell, kind, w, l, ng, x, y, gate="top"):
    """Place an nmos or pmos PCell with its Activ corner at (x, y), its fingers joined by a contacted poly bar (gate "top", "bottom" or None)."""
    x, y = snap(x), snap(y)
    finger = round(w / ng, 6)
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{kind} finger width {finger} um is no multiple of 10 nm")
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    cell.add(gdstk.Reference(device, (x, y)))
    placed = Mos(kind, w, l, ng, x, y)
    placed.columns = sorted({(snap(x + b[0][0]), snap(x + b[1][0])) for b in shapes(device, "Metal1")})
    placed.fingers = sorted({(snap(x + b[0][0]), snap(x + b[1][0])) for b in shapes(device, "GatPoly")})
    if len(placed.columns) != ng + 1 or len(placed.fingers) != ng:
        raise ValueError(f"{kind} {w}/{ng}: unexpected PCell geometry")
    if gate is None:
        return placed

    # poly bar 0.16 um off the Activ edge, one contact over each finger
    if gate == "top":
        bar = (placed.top + 0.16, placed.top + 0.52)
    else:
        bar = (y - 0.52, y - 0.16)
    left, right = placed.fingers[0][0] - 0.1, placed.fingers[-1][1] + 0.1
    if right - left < 0.30:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    rect(cell, "GatPoly", left, bar[0], right, bar[1])
    for x0, x1 in placed.fingers:
        if gate == "top":
            rect(cell, "GatPoly", x0, placed.top, x1, bar[0])
        else:
            rect(cell, "GatPoly", x0, bar[1], x1, y)
        centre = (x0 + x1) / 2
        rect(cell, "Cont", centre - 0.08, bar[0] + 0.10, centre + 0.08, bar[0] + 0.26)
    centres = [(x0 + x1) / 2 for x0, x1 in placed.fingers]
    metal_left, metal_right = centres[0] - 0.13, centres[-1] + 0.13
    if metal_right - metal_left < 0.40:
        middle = (metal_left + metal_right) / 2
        metal_left, metal_right = middle - 0.2, middle + 0.2
    placed.gate_bar = rect(cell, "Metal1", metal_left, bar[0] + 0.05, metal_right, bar[0] + 0.31)
    return placed


def tap(cell, kind, x, y, length, height=0.78):
    """Place an ntap1 or ptap1 PCell of the given length with its Activ corner at (x, y); return its Metal1 box."""
    device = pcell(kind, w=f"{length}u", l=f"{height}u")
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))
    (mx0, my0), (mx1, my1) = shapes(device, "Metal1")[0]
    return (snap(x + mx0), snap(y + my0), snap(x + mx1), snap(y + my1))


def place(cell, device, x, y):
    """Place any PCell returned by pcell() with its origin at (x, y)."""
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))
