# ============================================================================
# gates.py   Contacted gate pads at both ends of switch fingers
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from mamris.checks.gds import LABELS, LAYERS, STACK, Drawing, LayoutError, cell_files

PREFIX = "powersw"
GATE_PORT = "G"
ENDS = {"y": ("top", "bottom"), "x": ("left", "right")}


@dataclass
class Result:
    cell:     str
    fingers:  int = 0
    pads:     int = 0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# ----------------------------------------------------------------------------
# Geometry of one finger
# ----------------------------------------------------------------------------
def side_of(box, gate):
    """Where box lies from gate: top, bottom, left, right, or None if over it."""
    centre = box.center()
    if centre.y > gate.top:
        return "top"
    if centre.y < gate.bottom:
        return "bottom"
    if centre.x < gate.left:
        return "left"
    if centre.x > gate.right:
        return "right"
    return None


def finger_axis(gate, diffusion):
    """Direction of the finger, read from the S/D pieces on either side."""
    sides = {side_of(piece.bbox(), gate) for piece in diffusion.each()}
    if sides and sides <= {"left", "right"}:
        return "y"
    if sides and sides <= {"top", "bottom"}:
        return "x"
    return None


def column(gate, axis, reach):
    """The finger's own strip across its ends, out to reach."""
    if axis == "y":
        return kdb.Region(kdb.Box(gate.left, reach.bottom, gate.right, reach.top))
    return kdb.Region(kdb.Box(reach.left, gate.bottom, reach.right, gate.top))


# ----------------------------------------------------------------------------
# Gate net in metal
# ----------------------------------------------------------------------------
# The poly of a finger joins its two pads, so with poly in the connectivity a
# pad Cont on a stray Metal1 island would still read as G through the other
# end.  The strap is therefore traced in metal and vias only.
class MetalNets:
    def __init__(self, drawing):
        self.drawing = drawing
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(drawing.layout, drawing.top, []))
        self.layers = {}
        metals = STACK[1:]
        for name in metals:
            index = drawing.layer_index(*LAYERS[name])
            self.layers[name] = (self.l2n.make_layer(index, name) if index is not None
                                 else self.l2n.make_layer(name))
        for name in metals:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(metals, metals[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        self.names = {}
        for metal in LABELS:
            for text, point in drawing.texts(metal):
                net = self.l2n.probe_net(self.layers[metal], point)
                if net is not None:
                    self.names.setdefault(net.cluster_id, set()).add(text)

    def over(self, contact):
        """Labels of the Metal1 net over a Cont; None if no Metal1 is there."""
        net = self.l2n.probe_net(self.layers["Metal1"], contact.bbox().center())
        if net is None:
            return None
        return frozenset(self.names.get(net.cluster_id, ()))


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def check_cell(cell, folder):
    result = Result(cell)
    try:
        drawing = Drawing.read(Path(folder) / f"{cell}.gds", cell)
        gates = drawing.gates()
    except LayoutError as error:
        result.problems.append(str(error))
        return result
    if not gates:
        result.problems.append("no gates drawn")
        return result

    activ = drawing.region("Activ")
    poly = drawing.region("GatPoly")
    contacts = drawing.region("Cont")
    diffusion = (activ - poly).merged()
    outside = (poly - activ).merged()
    reach = drawing.top.bbox()
    metal = MetalNets(drawing)
    result.fingers = len(gates)

    for number, gate in enumerate(gates, start=1):
        name = f"finger {number} at {gate.where}"
        box = gate.polygon.bbox()
        shape = kdb.Region(gate.polygon)
        axis = finger_axis(box, diffusion.interacting(shape))
        if axis is None:
            result.problems.append(f"{name}: no S/D on two opposite sides, so no finger direction")
            continue

        strip = column(box, axis, reach)
        pieces = outside.interacting(shape)
        for end in ENDS[axis]:
            pad = kdb.Region([piece for piece in pieces.each() if side_of(piece.bbox(), box) == end])
            if pad.is_empty():
                result.problems.append(f"{name}: no poly past its {end} end")
                continue
            found = contacts.inside(pad).interacting(strip)
            nets = [metal.over(contact) for contact in found.each()]
            if not nets:
                result.problems.append(f"{name}: no Cont on its {end} pad")
            elif not any(GATE_PORT in (names or ()) for names in nets):
                seen = sorted({"no Metal1" if names is None else "+".join(sorted(names)) or "unlabelled"
                               for names in nets})
                result.problems.append(f"{name}: {end} pad Cont on {', '.join(seen)}, not on {GATE_PORT}")
            else:
                result.pads += 1

    for label in drawing.floating_labels():
        result.problems.append(f"label {label} on no metal")
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def report(results):
    width = max(len(result.cell) for result in results)
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        detail = "; ".join(result.problems)
        print(f"{result.cell:<{width}}  {result.fingers:>3} fingers  "
              f"{result.pads:>3}/{2 * result.fingers:<3} pads contacted  {verdict}  {detail}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every switch finger has a contacted "
                                                 "gate pad at both ends")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice files")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    args = parser.parse_args(argv)

    try:
        paths, orphans = cell_files(args.netlists, args.gds, PREFIX)
    except LayoutError as error:
        print(f"gates: FAIL {error}")
        return 1

    results = [check_cell(path.stem, args.gds) for path in paths]
    results += [Result(path.stem, problems=[f"{path.name} has no netlist"]) for path in orphans]

    report(results)
    failed = sum(not result.passed for result in results)
    print(f"gates: {len(results)} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
