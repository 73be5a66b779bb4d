# ============================================================================
# conftest.py   Synthetic layouts, netlists and waves for the tests
# ============================================================================

import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]

LAYER = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}

# ----------------------------------------------------------------------------
# Pair geometry, um
# ----------------------------------------------------------------------------
FINGER_PITCH = 4.0
FINGER_WIDTH = 2.0
RAIL = {"S1": 4.0, "D1": 5.0, "S2": 6.0, "D2": 7.0, "B": 8.0, "G": -3.0, "B_gate": -4.0}

# Finger kinds: S/D nets and gate net.  "g" is a dummy by its gate only, "x"
# is a wiring error that belongs to neither side.
FINGER = {
    "1": ("S1", "D1", "G"),
    "2": ("S2", "D2", "G"),
    "D": ("B",  "B",  "B_gate"),
    "g": ("S1", "D1", "B_gate"),
    "x": ("S1", "D2", "G"),
}


class Sketch:
    """A flat test cell drawn in um on the kit layer numbers."""

    def __init__(self, cell):
        self.cell_name = cell
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell)
        self.shapes = {}
        self.labels = []

    def region(self, layer):
        return self.shapes.setdefault(layer, kdb.Region())

    def box(self, layer, x1, y1, x2, y2):
        self.region(layer).insert(kdb.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, layer, x1, y1, x2, y2):
        slot = kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        self.shapes[layer] = self.region(layer) - slot

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def write(self, folder):
        for layer, region in self.shapes.items():
            index = self.layout.layer(*LAYER[layer])
            self.cell.shapes(index).insert(region.merged())
        for layer, text, x, y in self.labels:
            index = self.layout.layer(*LAYER[layer])
            self.cell.shapes(index).insert(kdb.DText(text, x, y))
        path = Path(folder) / f"{self.cell_name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# ----------------------------------------------------------------------------
# Pair row
# ----------------------------------------------------------------------------
def draw_pair(sketch, pattern, polarity="n"):
    """Fingers on one row, routed to Metal2 rails above and below."""
    right = FINGER_PITCH * len(pattern) - 0.8

    for index, kind in enumerate(pattern):
        x = FINGER_PITCH * index
        source, drain, gate = FINGER[kind]
        sketch.box("Activ", x, 0, x + 3.0, FINGER_WIDTH)
        sketch.box("GatPoly", x + 1.0, -1.6, x + 2.0, FINGER_WIDTH + 0.4)
        sketch.square("Cont", x + 1.5, -1.2, 0.16)
        sketch.box("Metal1", x + 1.3, RAIL[gate] - 0.3, x + 1.7, -1.0)
        sketch.square("Via1", x + 1.5, RAIL[gate], 0.19)
        for column, net in ((x + 0.5, source), (x + 2.5, drain)):
            sketch.square("Cont", column, FINGER_WIDTH / 2, 0.16)
            sketch.box("Metal1", column - 0.2, 0.8, column + 0.2, RAIL[net] + 0.3)
            sketch.square("Via1", column, RAIL[net], 0.19)
        if polarity == "p":
            sketch.box("pSD", x - 0.2, -0.2, x + 3.2, FINGER_WIDTH + 0.2)

    for net, y in RAIL.items():
        left = -1.0 if net in ("B", "B_gate") else -0.3
        sketch.box("Metal2", left, y - 0.2, right, y + 0.2)
        if net != "B_gate":
            sketch.label("Metal2.text", net, 0.0, y)
    sketch.box("Metal1", -0.9, RAIL["B_gate"] - 0.3, -0.5, RAIL["B"] + 0.3)
    sketch.square("Via1", -0.7, RAIL["B_gate"], 0.19)
    sketch.square("Via1", -0.7, RAIL["B"], 0.19)
    sketch.box("ThickGateOx", -0.5, -2.0, right + 0.3, FINGER_WIDTH + 1.0)
    if polarity == "p":
        sketch.box("NWell", -1.2, -4.6, right + 0.5, 8.6)

    inner = (-2.0, -5.0, right + 1.0, 9.3)
    return {"inner": inner, "bulk": (-1.0, RAIL["B"]), "right": right}


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
def ring_contacts(inner, width, step):
    """Contact centres on the ring centre line, one at every corner."""
    x1, y1, x2, y2 = inner
    half = width / 2
    corners = [(x1 - half, y1 - half), (x2 + half, y1 - half),
               (x2 + half, y2 + half), (x1 - half, y2 + half)]
    points = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        length = math.hypot(bx - ax, by - ay)
        count = max(1, math.ceil(length / step - 1e-6))
        for k in range(count):
            fraction = k / count
            points.append((round(ax + (bx - ax) * fraction, 3), round(ay + (by - ay) * fraction, 3)))
    return points


def draw_ring(sketch, inner, kind="ptap", label="B", width=0.6, step=1.0,
              join=None, well=True):
    """Closed ring of Activ, Metal1 and contacts around the inner box."""
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    for layer in ("Activ", "Metal1"):
        sketch.box(layer, ox1, oy1, ox2, y1)
        sketch.box(layer, ox1, y2, ox2, oy2)
        sketch.box(layer, ox1, y1, x1, y2)
        sketch.box(layer, x2, y1, ox2, y2)
    for x, y in ring_contacts(inner, width, step):
        sketch.square("Cont", x, y, 0.16)

    if kind == "ptap":
        annulus = kdb.Region(kdb.DBox(ox1 - 0.2, oy1 - 0.2, ox2 + 0.2, oy2 + 0.2).to_itype(0.001))
        annulus -= kdb.Region(kdb.DBox(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2).to_itype(0.001))
        sketch.shapes["pSD"] = sketch.region("pSD") + annulus
    elif well:
        sketch.box("NWell", ox1 - 0.4, oy1 - 0.4, ox2 + 0.4, oy2 + 0.4)

    middle = (y1 + y2) / 2
    if label:
        sketch.label("Metal1.text", label, x1 - width / 2, middle + 1.0)
    if join:
        bx, by = join
        sketch.box("Metal2", x1 - width / 2 - 0.2, by - 0.2, bx + 0.2, by + 0.2)
        sketch.square("Via1", x1 - width / 2, by, 0.19)
    return (ox1, oy1, ox2, oy2)


def draw_collector(sketch, ptap_outer, label="VSS", space=1.0, width=0.6):
    """N-well collector ring: an ntap ring in its own annular NWell."""
    x1, y1, x2, y2 = ptap_outer
    inner = (x1 - space, y1 - space, x2 + space, y2 + space)
    outer = draw_ring(sketch, inner, kind="ntap", label=label, width=width, well=False)
    well = kdb.Region(kdb.DBox(outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4).to_itype(0.001))
    well -= kdb.Region(kdb.DBox(inner[0] + 0.4, inner[1] + 0.4, inner[2] - 0.4, inner[3] - 0.4).to_itype(0.001))
    sketch.shapes["NWell"] = sketch.region("NWell") + well
    return outer


def draw_pair_cell(folder, cell, pattern, polarity="n", ring="match", label="B",
                   join=True, shift=(0.0, 0.0), step=1.0):
    """A pair in its ring; ring is match, ptap, ntap or None."""
    sketch = Sketch(cell)
    row = draw_pair(sketch, pattern, polarity)
    if ring is not None:
        kind = {"n": "ptap", "p": "ntap"}[polarity] if ring == "match" else ring
        x1, y1, x2, y2 = row["inner"]
        dx, dy = shift
        draw_ring(sketch, (x1 + dx, y1 + dy, x2 + dx, y2 + dy), kind=kind, label=label,
                  join=row["bulk"] if join and shift == (0.0, 0.0) else None, step=step)
    return sketch


# ----------------------------------------------------------------------------
# Netlists in the Hdl21 SPICE form
# ----------------------------------------------------------------------------
def pair_spice(cell, pattern, polarity="n"):
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[polarity]
    nets = {"1": "D1 G S1 B", "2": "D2 G S2 B", "D": "B B B B"}
    lines = [
        f"* {cell}: generated by mamris/primitives/schematic.py, do not edit",
        "* Anonymous `circuit.Package`",
        "* Generated by `vlsirtools.SpiceNetlister`",
        "* ",
        "",
        f".SUBCKT {cell}",
        "+ S1 S2 G D1 D2 B ",
        "* No parameters",
        "",
    ]
    for index, kind in enumerate(pattern):
        lines += [
            f"xm{kind.lower()}_{index}",
            f"+ {nets[kind]} ",
            f"+ {model}",
            "+ w='2u' l='1u' ng='1' m='1' ",
            "",
        ]
    lines += [".ENDS", ""]
    return "\n".join(lines)


def ring_spice(cell):
    return "\n".join([
        f"* {cell}: generated by mamris/primitives/schematic.py, do not edit",
        "",
        f".SUBCKT {cell}",
        "+ B ",
        "* No parameters",
        "",
        ".ENDS",
        "",
    ])


@pytest.fixture
def folders(tmp_path):
    gds = tmp_path / "gds"
    netlists = tmp_path / "netlists"
    gds.mkdir()
    netlists.mkdir()
    return gds, netlists


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------
def level(corners, time):
    """Value of a piecewise linear wave at time."""
    if time <= corners[0][0]:
        return corners[0][1]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


# ----------------------------------------------------------------------------
# Block netlists
# ----------------------------------------------------------------------------
def subckt(text, name):
    """Body of one subcircuit of an Hdl21 netlist."""
    match = re.search(rf"^\.SUBCKT {name}\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1)


def m_on_own_subcircuits(text):
    """(cell, parent) of every instance of an own subcircuit that carries m=."""
    own = set(re.findall(r"^\.SUBCKT (\S+)", text, re.MULTILINE))
    found = []
    for name in own:
        for cell, rest in re.findall(r"^\+ (\S+)\n((?:\+ [^\n]*\n)*)", subckt(text, name),
                                     re.MULTILINE):
            if cell in own and "m=" in rest:
                found.append((cell, name))
    return found
