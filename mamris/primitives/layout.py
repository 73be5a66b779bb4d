# ============================================================================
# layout.py   KLayout generator of the pair and ring primitives
# ============================================================================

import json
import math
import sys
from pathlib import Path

import pya

# KLayout hands each -rd name=value to the script as a global string.
VARIABLES = {key: globals().get(key) for key in ("root", "out", "spec", "cell")}
sys.path.insert(0, str(Path(VARIABLES["root"] or ".").resolve()))

from mamris.primitives import catalog  # noqa: E402
from mamris.primitives.params import (PCELL, PairParams, ParameterError,  # noqa: E402
                                      PowerSwitchParams, RingMosParams, RingParams)
from mamris.primitives.params import MirrorParams  # noqa: E402

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL1_PIN   = (8, 2)
METAL1_TEXT  = (8, 25)
VIA1         = (19, 0)
METAL2       = (10, 0)
METAL2_PIN   = (10, 2)
METAL2_TEXT  = (10, 25)
PSD          = (14, 0)
NWELL        = (31, 0)
THICKGATEOX  = (44, 0)

# Pins, names and the bulk marker that the PCells add.  Ports are drawn
# again in the top cell, so these would only double them.
PCELL_EXTRAS = [(8, 2), (5, 2), (63, 0), (40, 0)]
HEATTRANS    = (51, 0)

# ----------------------------------------------------------------------------
# Dimensions, um
# ----------------------------------------------------------------------------
CONT_SIZE       = 0.16
CONT_PITCH      = 0.36
CONT_ENCLOSURE  = 0.07      # GatPoly around Cont
FINGER_GAP      = 0.30      # Activ to Activ between fingers
PAD_CONT_LOW    = 0.27      # Activ top to pad Cont
PAD_HEIGHT      = 0.50      # Activ top to pad top
STRAP_LOW       = 0.20      # Activ top to strap bottom
VIA_SIZE        = 0.19
LANDING         = 0.30      # Metal1 and Metal2 around Via1
RAIL_FIRST      = 0.60      # Activ bottom to B shield centre
RAIL_PITCH      = 0.60
RAIL_END        = 0.25      # rail past the outer vias
HOP_LANDING     = 0.35      # strap top to the Via1 centre above it
TGO_OVER_POLY   = 0.34
PSD_OVER_POLY   = 0.18
RING_CLEARANCE  = 0.30      # contents to ring inner edge
PSD_RING        = 0.18      # pSD around the ptap ring
NWELL_RING      = 0.31      # NWell around the ntap ring

# Sources go down to rails below the row and drains up over the gate strap
# to rails above it, so no source wire runs beside or across a drain wire.
# A B shield on Metal2 above the source rails takes the gate's fringe field,
# which would otherwise all land on the nearest source rail.
SOURCE_RAILS = ("S1", "S2")                 # from the shield down
DRAIN_RAILS  = ("D1", "D2")                 # from the strap up
NETS         = {"1": ("S1", "D1"), "2": ("S2", "D2")}
RING_KIND    = {"n": "p", "p": "n"}         # ptap ring around NMOS, ntap ring around PMOS


def dbu(value):
    return int(round(value * 1000))


def grid(value, step=0.005):
    return round(round(value / step) * step, 4)


def floor_grid(value, step=0.01):
    return round(math.floor(value / step + 1e-6) * step, 4)


def ceil_grid(value, step=0.01):
    return round(math.ceil(value / step - 1e-6) * step, 4)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.ports = []

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        shape = pya.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))
        self.cell.shapes(self.layer(spec)).insert(shape)
        return (left, bottom, right, top)

    def annulus(self, spec, outer, inner):
        hull = pya.Polygon(pya.Box(*[dbu(v) for v in outer]))
        hull.insert_hole(pya.Box(*[dbu(v) for v in inner]))
        self.cell.shapes(self.layer(spec)).insert(hull)

    def square(self, spec, x, y, size):
        half = size / 2
        return self.box(spec, x - half, y - half, x + half, y + half)

    def port(self, name, metal, rect):
        self.ports.append((name, metal, rect))

    # Ports are drawn last, after the PCells' own pins are stripped, because
    # the strip clears the whole Metal1 pin layer.
    def draw_ports(self):
        for name, metal, rect in self.ports:
            pin, text = {METAL1: (METAL1_PIN, METAL1_TEXT),
                         METAL2: (METAL2_PIN, METAL2_TEXT)}[metal]
            self.box(pin, *rect)
            x = grid((rect[0] + rect[2]) / 2)
            y = grid((rect[1] + rect[3]) / 2)
            label = pya.Text(name, pya.Trans(dbu(x), dbu(y)))
            self.cell.shapes(self.layer(text)).insert(label)


def bbox(*rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def microns(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def layer_box(cell, spec):
    """Bounding box of one layer of a cell and its subcells, or None."""
    index = cell.layout().find_layer(*spec)
    if index is None:
        return None
    box = pya.Region(cell.begin_shapes_rec(index)).bbox()
    return None if box.empty() else microns(box)


def grow(rect, margin):
    return (rect[0] - margin, rect[1] - margin, rect[2] + margin, rect[3] + margin)


def cont_row(start, stop, pitch=CONT_PITCH):
    """Cont centres spread evenly from start to stop, both included."""
    length = stop - start
    if length < 1e-9:
        return [grid(start)]
    steps = max(1, int(length / pitch + 1e-9))
    return [grid(start + length * k / steps) for k in range(steps + 1)]


def cont_fill(start, stop, pitch=CONT_PITCH):
    """Centres of as many Conts as fit between two edges, centred."""
    room = stop - start - CONT_SIZE
    count = int(room / pitch + 1e-9) + 1
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [grid(first + k * pitch) for k in range(count)]


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
def draw_ring(canvas, ring, left, bottom):
    """Closed tap ring around the inner box whose lower-left corner is given."""
    ring.check()
    width = ring.width
    inner = (left, bottom, left + ring.inner_w, bottom + ring.inner_h)
    outer = grow(inner, width)
    canvas.annulus(ACTIV, outer, inner)
    canvas.annulus(METAL1, outer, inner)

    # contacts on the centre line, one at each corner
    middle = grow(inner, width / 2)
    xs = cont_row(middle[0], middle[2])
    ys = cont_row(middle[1], middle[3])
    points = {(x, y) for x in xs for y in (middle[1], middle[3])}
    points |= {(x, y) for x in (middle[0], middle[2]) for y in ys}
    for x, y in sorted(points):
        canvas.square(CONT, x, y, CONT_SIZE)

    # implant or well
    if ring.polarity == "p":
        canvas.annulus(PSD, grow(outer, PSD_RING), grow(inner, -PSD_RING))
    else:
        canvas.box(NWELL, *grow(outer, NWELL_RING))

    canvas.port("B", METAL1, (outer[0], outer[1], outer[2], outer[1] + width))
    return outer


# ----------------------------------------------------------------------------
# Pair row
# ----------------------------------------------------------------------------
class Finger:
    """Geometry of one single-gate PCell placed at x."""

    def __init__(self, side, x, device):
        self.side = side
        self.x = x
        self.device = device

    def shifted(self, rect):
        return (rect[0] + self.x, rect[1], rect[2] + self.x, rect[3])

    @property
    def source(self):
        return self.shifted(self.device["source"])

    @property
    def drain(self):
        return self.shifted(self.device["drain"])

    @property
    def gate(self):
        return self.shifted(self.device["gate"])


def device_cell(layout, params):
    values = {"w": f"{params.width:g}u", "l": f"{params.length:g}u", "ng": "1"}
    cell = layout.create_cell(PCELL[params.polarity], "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"{params.name}: PCell {PCELL[params.polarity]} not found in SG13_dev")

    def boxes(spec):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))
        return [microns(polygon.bbox()) for polygon in region.merged().each()]

    activ = boxes(ACTIV)
    metal = sorted(boxes(METAL1))
    poly = boxes(GATPOLY)
    if len(activ) != 1 or len(metal) != 2 or len(poly) != 1:
        raise RuntimeError(f"{params.name}: unexpected {PCELL[params.polarity]} geometry")
    activ = activ[0]
    gate = (poly[0][0], activ[1], poly[0][2], activ[3])
    return {"cell": cell, "activ": activ, "source": metal[0], "drain": metal[1], "gate": gate}


def draw_row(canvas, params, device):
    """One interdigitated row of fingers in pattern order."""
    sides = params.pattern()
    pitch = device["activ"][2] - device["activ"][0] + FINGER_GAP
    fingers = []
    for index, side in enumerate(sides):
        x = index * pitch
        canvas.cell.insert(pya.CellInstArray(device["cell"].cell_index(),
                                             pya.Trans(dbu(x), 0)))
        fingers.append(Finger(side, x, device))
    return fingers


def merge_covers(canvas):
    """Flatten, then one ThickGateOx and one pSD box over all the poly."""
    cell = canvas.cell
    poly = layer_box(cell, GATPOLY)
    cell.flatten(True)
    covers = []
    for spec, margin in ((THICKGATEOX, TGO_OVER_POLY), (PSD, PSD_OVER_POLY)):
        own = layer_box(cell, spec)
        if own is None:
            continue
        cell.shapes(canvas.layer(spec)).clear()
        covers.append(canvas.box(spec, *bbox(own, grow(poly, margin))))
    return covers


def merge_well(canvas):
    well = layer_box(canvas.cell, NWELL)
    canvas.cell.shapes(canvas.layer(NWELL)).clear()
    canvas.box(NWELL, *well)


def ring_around(name, polarity, contents, width=None):
    """Ring parameters and lower-left inner corner for a ring that clears contents."""
    contents = grow(contents, RING_CLEARANCE)
    left = floor_grid(contents[0])
    bottom = floor_grid(contents[1])
    inner_w = round(ceil_grid(contents[2]) - left, 4)
    inner_h = round(ceil_grid(contents[3]) - bottom, 4)
    sizes = {} if width is None else {"width": width}
    return RingParams(name, polarity, inner_w, inner_h, **sizes), left, bottom


def draw_gate_pad(canvas, finger, top):
    left, _, right, _ = finger.gate
    canvas.box(GATPOLY, left, top, right, top + PAD_HEIGHT)
    low = top + PAD_CONT_LOW
    for x in cont_fill(left + CONT_ENCLOSURE, right - CONT_ENCLOSURE):
        canvas.box(CONT, x - CONT_SIZE / 2, low, x + CONT_SIZE / 2, low + CONT_SIZE)


def draw_rail_drop(canvas, stub, rail_y):
    x = grid((stub[0] + stub[2]) / 2)
    canvas.box(METAL1, stub[0], rail_y - LANDING / 2, stub[2], stub[1])
    canvas.square(METAL1, x, rail_y, LANDING)
    canvas.square(VIA1, x, rail_y, VIA_SIZE)
    return x


def tie_dummies(canvas, fingers, inner, middle, top):
    """End dummies joined at strap height to the ring's Metal1 at each end."""
    first = fingers.index(inner[0])
    last = fingers.index(inner[-1])
    groups = {"left": fingers[:first], "right": fingers[last + 1:]}
    for end, group in groups.items():
        if not group:
            continue
        for finger in group:
            for stub in (finger.source, finger.drain):
                canvas.box(METAL1, stub[0], stub[3], stub[2], top + PAD_HEIGHT)
        if end == "left":
            span = (middle[0], group[-1].drain[2])
        else:
            span = (group[0].source[0], middle[1])
        canvas.box(METAL1, span[0], top + STRAP_LOW, span[1], top + PAD_HEIGHT)


def start_row(canvas, params):
    """Row of single-gate fingers with gate pads and one strap over the active ones."""
    device = device_cell(canvas.layout, params)
    fingers = draw_row(canvas, params, device)
    top = device["activ"][3]
    inner = [f for f in fingers if f.side != "D"]
    for finger in fingers:
        draw_gate_pad(canvas, finger, top)
    strap = (inner[0].gate[0], top + STRAP_LOW, inner[-1].gate[2], top + PAD_HEIGHT)
    canvas.box(METAL1, *strap)
    return fingers, inner, top, strap


def draw_drain_hops(canvas, inner, top, strap, net_of, near, far):
    """Drains up over the strap on Metal2, the far rail through a Metal1
    drop that crosses the near one.  Returns the rail heights and the drop
    x of each net."""
    low = top - LANDING / 2
    hop_y = strap[3] + HOP_LANDING
    rail_y = {near: hop_y + RAIL_PITCH, far: hop_y + 2 * RAIL_PITCH}
    xs = {near: [], far: []}
    for finger in inner:
        net = net_of(finger)
        x = grid((finger.drain[0] + finger.drain[2]) / 2)
        west, east = x - LANDING / 2, x + LANDING / 2
        canvas.square(METAL1, x, low, LANDING)
        canvas.square(VIA1, x, low, VIA_SIZE)
        if net == near:
            canvas.box(METAL2, west, low - LANDING / 2, east, rail_y[near])
        else:
            canvas.box(METAL2, west, low - LANDING / 2, east, hop_y + LANDING / 2)
            canvas.square(VIA1, x, hop_y, VIA_SIZE)
            canvas.box(METAL1, west, hop_y - LANDING / 2, east, rail_y[far] + LANDING / 2)
            canvas.square(VIA1, x, rail_y[far], VIA_SIZE)
        xs[net].append(x)
    return rail_y, xs


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------
def draw_pair(canvas, params):
    params.check()
    fingers, inner, top, strap = start_row(canvas, params)

    # sources down past the shield to the Metal2 rails below the row
    shield_y = -RAIL_FIRST
    rail_y = {net: shield_y - (k + 1) * RAIL_PITCH for k, net in enumerate(SOURCE_RAILS)}
    source_x = [draw_rail_drop(canvas, finger.source, rail_y[NETS[finger.side][0]])
                for finger in inner]

    # drains up over the gate strap
    drain_y, drain_xs = draw_drain_hops(canvas, inner, top, strap,
                                        lambda finger: NETS[finger.side][1], *DRAIN_RAILS)
    rail_y.update(drain_y)
    drain_x = [x for net in DRAIN_RAILS for x in drain_xs[net]]

    rails = {}
    for nets, xs in ((SOURCE_RAILS, source_x), (DRAIN_RAILS, drain_x)):
        for net in nets:
            y = rail_y[net]
            rails[net] = canvas.box(METAL2, min(xs) - RAIL_END, y - LANDING / 2,
                                    max(xs) + RAIL_END, y + LANDING / 2)

    # one ThickGateOx, and for PMOS one pSD, over the whole row
    covers = merge_covers(canvas)

    # ring around row, strap and rails
    contents = bbox(strap, *rails.values(), *covers)
    ring, left, bottom = ring_around(params.name, RING_KIND[params.polarity], contents)
    draw_ring(canvas, ring, left, bottom)
    if params.polarity == "p":
        merge_well(canvas)

    # shield across the ring, on its Metal1 at both ends
    middle = (left - ring.width / 2, left + ring.inner_w + ring.width / 2)
    canvas.box(METAL2, middle[0] - LANDING / 2, shield_y - LANDING / 2,
               middle[1] + LANDING / 2, shield_y + LANDING / 2)
    for x in middle:
        canvas.square(VIA1, x, shield_y, VIA_SIZE)

    # dummies tied to the ring at both ends
    tie_dummies(canvas, fingers, inner, middle, top)

    # ports
    canvas.port("G", METAL1, strap)
    for net, rect in rails.items():
        canvas.port(net, METAL2, rect)


# ----------------------------------------------------------------------------
# One device in its ring
# ----------------------------------------------------------------------------
def draw_ring_mos(canvas, params):
    params.check()
    device = device_cell(canvas.layout, params)
    canvas.cell.insert(pya.CellInstArray(device["cell"].cell_index(), pya.Trans()))
    finger = Finger("1", 0.0, device)
    top = device["activ"][3]

    # gate pad
    draw_gate_pad(canvas, finger, top)
    gate = canvas.box(METAL1, finger.gate[0], top + STRAP_LOW, finger.gate[2], top + PAD_HEIGHT)

    # ThickGateOx, and for PMOS pSD, over device and pad
    covers = merge_covers(canvas)

    # ring, and one n-well over device and ring
    contents = bbox(device["activ"], gate, *covers)
    ring, left, bottom = ring_around(params.name, params.ring_polarity, contents, params.ring_width)
    draw_ring(canvas, ring, left, bottom)
    if params.polarity == "p":
        merge_well(canvas)

    # ports
    canvas.port("G", METAL1, gate)
    canvas.port("S", METAL1, finger.source)
    canvas.port("D", METAL1, finger.drain)


# ----------------------------------------------------------------------------
# Power switch
# ----------------------------------------------------------------------------
# Sources go down to a Metal2 bus below the row and drains up to one above
# it, each strip on its own Metal2 line with a Via1 column, so the gate straps
# at both ends of the fingers stay on Metal1 and close round the row.
BUS_WIDTH    = 1.00
BUS_GAP      = 0.30         # strap to bus, in y
BAR_GAP      = 0.30         # outer strip to gate bar
BAR_WIDTH    = 0.40
VIA_PITCH    = 0.45
VIA_END      = 0.25         # Activ edge to the outer Via1 centre
STRIP_METAL  = 0.26         # Metal1 and Metal2 over a strip

# The PCell's strips are only as wide as their contacts, too narrow to land a
# Via1, so each strip is widened on Metal1 before its Via1 column.


def multi_finger_cell(layout, params):
    """One PCell of all the fingers, with its strips and gates."""
    values = {"w": f"{params.total_width:g}u", "l": f"{params.length:g}u",
              "ng": str(params.fingers)}
    cell = layout.create_cell(PCELL[params.polarity], "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"{params.name}: PCell {PCELL[params.polarity]} not found in SG13_dev")

    def boxes(spec):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))
        return sorted(microns(polygon.bbox()) for polygon in region.merged().each())

    activ = boxes(ACTIV)
    strips = boxes(METAL1)
    gates = boxes(GATPOLY)
    if len(activ) != 1 or len(strips) != params.fingers + 1 or len(gates) != params.fingers:
        raise RuntimeError(f"{params.name}: unexpected {PCELL[params.polarity]} geometry "
                           f"({len(strips)} strips, {len(gates)} gates)")
    activ = activ[0]
    gates = [(gate[0], activ[1], gate[2], activ[3]) for gate in gates]
    return {"cell": cell, "activ": activ, "strips": strips, "gates": gates}


def draw_gate_pads(canvas, gates, edge, direction):
    """Poly pads with contacts past one Activ edge, direction +1 up or -1 down."""
    far = edge + direction * PAD_HEIGHT
    low = edge + direction * PAD_CONT_LOW
    for left, _, right, _ in gates:
        canvas.box(GATPOLY, left, min(edge, far), right, max(edge, far))
        for x in cont_fill(left + CONT_ENCLOSURE, right - CONT_ENCLOSURE):
            y = low + direction * CONT_SIZE / 2
            canvas.square(CONT, x, y, CONT_SIZE)


def draw_powersw(canvas, params):
    params.check()
    device = multi_finger_cell(canvas.layout, params)
    canvas.cell.insert(pya.CellInstArray(device["cell"].cell_index(), pya.Trans()))
    activ = device["activ"]
    strips = device["strips"]
    bottom, top = activ[1], activ[3]

    # gate pads and straps at both ends, joined by bars past the outer strips
    draw_gate_pads(canvas, device["gates"], top, +1)
    draw_gate_pads(canvas, device["gates"], bottom, -1)
    bar_left = (strips[0][0] - BAR_GAP - BAR_WIDTH, strips[0][0] - BAR_GAP)
    bar_right = (strips[-1][2] + BAR_GAP, strips[-1][2] + BAR_GAP + BAR_WIDTH)
    upper = canvas.box(METAL1, bar_left[0], top + STRAP_LOW, bar_right[1], top + PAD_HEIGHT)
    lower = canvas.box(METAL1, bar_left[0], bottom - PAD_HEIGHT, bar_right[1], bottom - STRAP_LOW)
    for west, east in (bar_left, bar_right):
        canvas.box(METAL1, west, lower[1], east, upper[3])

    # strips on Metal2, sources down to their bus and drains up to theirs
    source_y = lower[1] - BUS_GAP - BUS_WIDTH
    drain_y = upper[3] + BUS_GAP
    vias = cont_row(bottom + VIA_END, top - VIA_END, VIA_PITCH)
    for index, strip in enumerate(strips):
        x = grid((strip[0] + strip[2]) / 2)
        west, east = x - STRIP_METAL / 2, x + STRIP_METAL / 2
        canvas.box(METAL1, west, strip[1], east, strip[3])
        for y in vias:
            canvas.square(VIA1, x, y, VIA_SIZE)
        if index % 2 == 0:
            canvas.box(METAL2, west, source_y, east, vias[-1] + LANDING / 2)
        else:
            canvas.box(METAL2, west, vias[0] - LANDING / 2, east, drain_y + BUS_WIDTH)
    span = (strips[0][0], strips[-1][2])
    source_bus = canvas.box(METAL2, span[0], source_y, span[1], source_y + BUS_WIDTH)
    drain_bus = canvas.box(METAL2, span[0], drain_y, span[1], drain_y + BUS_WIDTH)

    # ThickGateOx, and for PMOS pSD, over fingers and pads
    covers = merge_covers(canvas)

    # ring, and one n-well over device and ring
    contents = bbox(upper, lower, source_bus, drain_bus, *covers)
    ring, left, ring_bottom = ring_around(params.name, params.ring_polarity, contents, params.ring_width)
    draw_ring(canvas, ring, left, ring_bottom)
    if params.polarity == "p":
        merge_well(canvas)

    # ports
    canvas.port("G", METAL1, upper)
    canvas.port("S", METAL2, source_bus)
    canvas.port("D", METAL2, drain_bus)


# ----------------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------------
# Sources go down to the S rail below the row and drains up over the gate
# strap, IN to the near rail and OUT to the far one, as D1 and D2 in the pair.
MIRROR_NETS = {"1": "IN", "2": "OUT"}


def draw_mirror(canvas, params):
    params.check()
    fingers, inner, top, strap = start_row(canvas, params)

    # sources down to the S rail
    rail_y = {"S": -RAIL_FIRST}
    xs = {"S": [draw_rail_drop(canvas, finger.source, rail_y["S"]) for finger in inner],
          "IN": [], "OUT": []}

    # drains up over the strap, IN on the near rail and OUT on the far one
    drain_y, drain_xs = draw_drain_hops(canvas, inner, top, strap,
                                        lambda finger: MIRROR_NETS[finger.side], "IN", "OUT")
    rail_y.update(drain_y)
    xs.update(drain_xs)

    # strap up to the IN rail over the gates at both ends of the strap
    for finger in {id(f): f for f in (inner[0], inner[-1])}.values():
        x = grid((finger.gate[0] + finger.gate[2]) / 2)
        canvas.box(METAL1, x - LANDING / 2, strap[1], x + LANDING / 2, rail_y["IN"] + LANDING / 2)
        canvas.square(VIA1, x, rail_y["IN"], VIA_SIZE)
        xs["IN"].append(x)

    rails = {}
    for net in ("S", "IN", "OUT"):
        y = rail_y[net]
        rails[net] = canvas.box(METAL2, min(xs[net]) - RAIL_END, y - LANDING / 2,
                                max(xs[net]) + RAIL_END, y + LANDING / 2)

    # one ThickGateOx, and for PMOS one pSD, over the whole row
    covers = merge_covers(canvas)

    # ring around row, strap and rails
    contents = bbox(strap, *rails.values(), *covers)
    ring, left, bottom = ring_around(params.name, RING_KIND[params.polarity], contents)
    draw_ring(canvas, ring, left, bottom)
    if params.polarity == "p":
        merge_well(canvas)

    # dummies tied to the ring
    middle = (left - ring.width / 2, left + ring.inner_w + ring.width / 2)
    tie_dummies(canvas, fingers, inner, middle, top)

    # ports
    for net, rect in rails.items():
        canvas.port(net, METAL2, rect)


# ----------------------------------------------------------------------------
# Cell and file
# ----------------------------------------------------------------------------
def strip_pcell_extras(layout, cell):
    for spec in PCELL_EXTRAS:
        index = layout.find_layer(*spec)
        if index is not None:
            cell.shapes(index).clear()
    index = layout.find_layer(*HEATTRANS)
    if index is not None:
        shapes = cell.shapes(index)
        for text in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(text)


def build(params, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params.name)
    canvas = Canvas(layout, top)

    if isinstance(params, PairParams):
        draw_pair(canvas, params)
    elif isinstance(params, RingMosParams):
        draw_ring_mos(canvas, params)
    elif isinstance(params, PowerSwitchParams):
        draw_powersw(canvas, params)
    elif isinstance(params, MirrorParams):
        draw_mirror(canvas, params)
    else:
        draw_ring(canvas, params, 0.0, 0.0)

    top.flatten(True)
    strip_pcell_extras(layout, top)
    canvas.draw_ports()
    for cell in [c for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
        if cell.is_top():
            layout.delete_cell_rec(cell.cell_index())
    path = Path(folder) / f"{params.name}.gds"
    layout.write(str(path))
    box = top.dbbox()
    print(f"layout: wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# spec holds JSON text, or the name of a file that does
def from_spec(text):
    source = Path(text)
    if not text.lstrip().startswith("{") and source.is_file():
        text = source.read_text()
    try:
        fields = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"spec is not valid JSON ({error})")
    if not isinstance(fields, dict):
        raise ParameterError("spec must be a JSON object")
    kind = fields.pop("kind", None)
    classes = {"pair": PairParams, "ring": RingParams, "ring_mos": RingMosParams,
               "powersw": PowerSwitchParams, "mirror": MirrorParams}
    if kind not in classes:
        raise ParameterError(f"spec: kind must be one of {', '.join(classes)}, got {kind!r}")
    fields.setdefault("name", kind)
    try:
        return classes[kind](**fields)
    except TypeError as error:
        raise ParameterError(f"spec: {error}")


def selected(variables):
    if variables.get("spec"):
        return [from_spec(variables["spec"])]
    if variables.get("cell"):
        try:
            return [catalog.find(variables["cell"])]
        except KeyError:
            raise ParameterError(f"cell {variables['cell']!r} is not in the catalog")
    return catalog.everything()


def main(variables):
    out = variables.get("out") or "build/gds"
    try:
        cells = [params.check() for params in selected(variables)]
    except ParameterError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    # nothing is written unless every cell passed its check
    Path(out).mkdir(parents=True, exist_ok=True)
    for params in cells:
        build(params, out)
    return 0


if __name__ == "__main__":
    status = main(VARIABLES)
    if status:
        sys.exit(status)
