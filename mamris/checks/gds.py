# ============================================================================
# gds.py   GDS reading shared by the own layout checks
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# ----------------------------------------------------------------------------
# Layers (sg13g2.map)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal1.pin":  (8, 2),
    "Metal2.pin":  (10, 2),
    "Metal3.pin":  (30, 2),
}

# Text on the pin layer is taken as a label too, because some generators
# put the port name there instead of on the label layer.
LABELS = {
    "Metal1": [(8, 25), (8, 2)],
    "Metal2": [(10, 25), (10, 2)],
    "Metal3": [(30, 25), (30, 2)],
}

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]

GDS_HEADER = b"\x00\x06\x00\x02"

MODELS = {
    ("n", True):  "sg13_hv_nmos",
    ("p", True):  "sg13_hv_pmos",
    ("n", False): "sg13_lv_nmos",
    ("p", False): "sg13_lv_pmos",
}


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------------
def cell_files(netlists, gds, prefix=""):
    """Netlists of a folder whose cells start with prefix, and the layouts of
    such cells that no netlist covers."""
    netlists, gds = Path(netlists), Path(gds)
    for folder in (netlists, gds):
        if not folder.is_dir():
            raise LayoutError(f"{folder}: folder missing")
    paths = sorted(netlists.glob(f"{prefix}*.spice"))
    if not paths:
        raise LayoutError(f"{netlists}: no {prefix + ' ' if prefix else ''}netlists")
    cells = {path.stem for path in paths}
    return paths, [path for path in sorted(gds.glob(f"{prefix}*.gds")) if path.stem not in cells]


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def inner_point(polygon):
    """A point strictly inside the polygon, for net probing."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for piece in polygon.decompose_convex():
        points = list(piece.each_point())
        x = sum(p.x for p in points) // len(points)
        y = sum(p.y for p in points) // len(points)
        point = kdb.Point(x, y)
        if polygon.inside(point):
            return point
    return centre


def holes_of(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def encloses(region, target):
    """True if some polygon of region has a hole that holds all of target."""
    for polygon in region.merged().each():
        for hole in holes_of(polygon):
            if (target - kdb.Region(hole)).is_empty():
                return True
    return False


# ----------------------------------------------------------------------------
# Gates and rings found in the drawing
# ----------------------------------------------------------------------------
@dataclass
class Gate:
    polygon: kdb.Polygon
    model:   str
    island:  kdb.Region     # Activ island of the device
    where:   str


@dataclass
class Ring:
    polygon: kdb.Polygon    # merged Activ with at least one hole
    kind:    str            # ptap, ntap or mixed
    where:   str


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self, layout, top, path):
        self.layout = layout
        self.top = top
        self.path = path
        self.dbu = layout.dbu
        self.regions = {}
        self.l2n = None
        self.names = None

    @classmethod
    def read(cls, path, cell):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: GDS missing")
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0].split(", in file")[0]
            raise LayoutError(f"{path}: unreadable GDS ({reason})") from None
        top = layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path}: no cell named {cell}")
        layout.flatten(top.cell_index(), -1, True)
        return cls(layout, top, path)

    def um(self, value):
        return round(value / self.dbu)

    def point_text(self, point):
        return f"({point.x * self.dbu:.2f}, {point.y * self.dbu:.2f})"

    def layer_index(self, layer, datatype):
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        if name not in self.regions:
            index = self.layer_index(*LAYERS[name])
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def texts(self, metal):
        found = []
        for layer in LABELS[metal]:
            index = self.layer_index(*layer)
            if index is None:
                continue
            iterator = self.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    found.append((text.string, text.trans.disp.to_p()))
                iterator.next()
        return found

    # ------------------------------------------------------------------------
    # Connectivity
    # ------------------------------------------------------------------------
    def connect(self):
        if self.l2n is not None:
            return
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {}
        for name in ["Activ", "GatPoly"] + STACK:
            index = self.layer_index(*LAYERS[name])
            layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        diffusion = layers["Activ"] - layers["GatPoly"]
        l2n.register(diffusion, "diffusion")
        layers["diffusion"] = diffusion

        for name in ["diffusion", "GatPoly"] + STACK:
            l2n.connect(layers[name])
        l2n.connect(layers["diffusion"], layers["Cont"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()

        self.l2n = l2n
        self.l2n_layers = layers
        self.names = {}
        self.floating = []
        for metal in LABELS:
            for text, point in self.texts(metal):
                net = l2n.probe_net(layers[metal], point)
                if net is None:
                    self.floating.append(f"{text} at {self.point_text(point)}")
                    continue
                self.names.setdefault(net.cluster_id, set()).add(text)

    def floating_labels(self):
        """Port labels that sit on no shape of their metal."""
        self.connect()
        return list(self.floating)

    def net_at(self, layer, polygon):
        """Labels of the net under polygon on layer; None if no net is there."""
        self.connect()
        net = self.l2n.probe_net(self.l2n_layers[layer], inner_point(polygon))
        if net is None:
            return None
        return frozenset(self.names.get(net.cluster_id, ()))

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    def gates(self):
        activ = self.region("Activ")
        poly = self.region("GatPoly")
        psd = self.region("pSD")
        thick = self.region("ThickGateOx")
        found = []
        for polygon in (activ & poly).merged().each():
            gate = kdb.Region(polygon)
            polarity = "p" if not (gate & psd).is_empty() else "n"
            high_voltage = (gate - thick).is_empty()
            island = activ.interacting(gate)
            where = self.point_text(polygon.bbox().center())
            found.append(Gate(polygon, MODELS[(polarity, high_voltage)], island, where))
        found.sort(key=lambda gate: (gate.polygon.bbox().left, gate.polygon.bbox().bottom))
        return found

    def terminals(self, gate):
        """Labels of the gate net and of each S/D piece beside the gate."""
        if "diffusion" not in self.regions:
            self.regions["diffusion"] = (self.region("Activ") - self.region("GatPoly")).merged()
        pieces = self.regions["diffusion"].interacting(kdb.Region(gate.polygon))
        gate_net = self.net_at("GatPoly", gate.polygon)
        return gate_net, [self.net_at("diffusion", piece) for piece in pieces.each()]

    # ------------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------------
    def rings(self):
        activ = self.region("Activ")
        psd = self.region("pSD")
        nwell = self.region("NWell")
        gates = activ & self.region("GatPoly")
        found = []
        for polygon in activ.each():
            if polygon.holes() == 0:
                continue
            ring = kdb.Region(polygon)
            if not ring.interacting(gates).is_empty():
                continue
            if (ring - psd).is_empty() and (ring & nwell).is_empty():
                kind = "ptap"
            elif (ring - nwell).is_empty() and (ring & psd).is_empty():
                kind = "ntap"
            else:
                kind = "mixed"
            found.append(Ring(polygon, kind, self.point_text(polygon.bbox().p1)))
        return found
