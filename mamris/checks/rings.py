# ============================================================================
# rings.py   Guard rings required by the netlist, found in GDS
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mamris.checks.gds import Drawing, LayoutError, cell_files, encloses, holes_of
from mamris.checks.spice import NetlistError, read_netlist

RING_FOR = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap"}
CONTACT_GAP_UM = 2.0

# Ring cells carry no devices, so the ring type comes from the cell name
# (ring_p holds a ptap ring, ring_n an ntap ring).
RING_CELL = re.compile(r"^ring_([pn])(_.*)?$", re.IGNORECASE)
RING_CELL_KIND = {"p": "ptap", "n": "ntap"}


@dataclass
class Line:
    cell:    str
    subject: str
    count:   str
    passed:  bool
    detail:  str = ""


# ----------------------------------------------------------------------------
# One ring against one target
# ----------------------------------------------------------------------------
class Judge:
    def __init__(self, drawing, contact_gap_um):
        self.drawing = drawing
        self.rings = drawing.rings()
        self.metal = drawing.region("Metal1")
        self.contacts = drawing.region("Cont")
        self.nwell = drawing.region("NWell")
        self.grow = drawing.um(contact_gap_um / 2)
        self.contact_gap_um = contact_gap_um
        self.cache = {}

    def around(self, target):
        """Rings whose Activ hole holds target, innermost first."""
        found = []
        for ring in self.rings:
            for hole in holes_of(ring.polygon):
                if (target - kdb.Region(hole)).is_empty():
                    found.append((hole.area(), ring))
                    break
        return [ring for _, ring in sorted(found, key=lambda item: item[0])]

    def names(self, strip):
        pieces = list(strip.each())
        if not pieces:
            return frozenset()
        closed = [piece for piece in pieces if piece.holes()]
        piece = max(closed or pieces, key=lambda polygon: polygon.area())
        return frozenset(name.upper() for name in (self.drawing.net_at("Metal1", piece) or ()))

    def layers(self, ring):
        """Metal1 over the ring, and its contacts grown by half the gap."""
        if id(ring) not in self.cache:
            strip = (self.metal & kdb.Region(ring.polygon)).merged()
            chain = ((self.contacts & strip).sized(self.grow) & strip).merged()
            self.cache[id(ring)] = (strip, chain, self.names(strip))
        return self.cache[id(ring)]

    def problems(self, ring, target, kind, net):
        """What keeps ring from being a closed kind ring on net around target."""
        found = []
        if ring.kind != kind:
            article = "an" if kind == "ntap" else "a"
            found.append(f"{ring.kind} ring where {article} {kind} ring is needed")
        strip, chain, names = self.layers(ring)
        if not encloses(strip, target):
            found.append("Metal1 not closed over the ring")
        if not encloses(chain, target):
            found.append(f"a stretch of ring longer than {self.contact_gap_um:g} um without Cont")
        if not names:
            found.append(f"ring net unlabelled, {net} needed")
        elif names != {net.upper()}:
            found.append(f"ring on {'+'.join(sorted(names))}, not {net}")
        return found

    def same_well(self, ring, target):
        well = self.nwell.interacting(target)
        return not well.interacting(kdb.Region(ring.polygon)).is_empty()

    def verdict(self, target, kind, net, well=False):
        """None if a good ring holds target, else the reason of the best miss."""
        best = None
        for ring in self.around(target):
            found = self.problems(ring, target, kind, net)
            if well and ring.kind == "ntap" and not self.same_well(ring, target):
                found.append("ntap ring in another NWell")
            if not found:
                return None, ring
            if best is None or len(found) < len(best[0]):
                best = (found, ring)
        if best is None:
            return "no closed Activ ring around it", None
        return f"{', '.join(best[0])} (ring at {best[1].where})", None


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def check_devices(cell, netlist, judge, gates, collector):
    groups = {}
    for device in netlist.devices:
        key = (device.model, device.nets["b"])
        groups[key] = groups.get(key, 0) + device.count

    # Every gate of a model against every group of that model
    verdicts = {}
    placed = {id(gate): False for gate in gates}
    for (model, bulk) in groups:
        kind = RING_FOR[model]
        for gate in gates:
            if gate.model != model:
                continue
            reason, ring = judge.verdict(gate.island, kind, bulk, well=(kind == "ntap"))
            verdicts[(model, bulk, id(gate))] = (reason, ring)
            if reason is None:
                placed[id(gate)] = True

    lines = []
    for (model, bulk), expected in groups.items():
        kind = RING_FOR[model]
        members = [gate for gate in gates if gate.model == model]
        rings = [verdicts[(model, bulk, id(gate))][1] for gate in members
                 if verdicts[(model, bulk, id(gate))][0] is None]
        stray = [gate for gate in members if not placed[id(gate)]]
        passed = len(rings) == expected and not stray
        if stray:
            detail = f"gate at {stray[0].where}: {verdicts[(model, bulk, id(stray[0]))][0]}"
        elif not passed:
            detail = f"{len(rings)} gates in the ring, netlist has {expected}"
        else:
            detail = ""
        subject = f"{model} on {bulk}, {kind} ring"
        lines.append(Line(cell, subject, f"{len(rings)}/{expected}", passed, detail))
        if collector and model == "sg13_hv_nmos":
            lines.append(check_collector(cell, bulk, collector, judge, rings))

    lines += unlisted(cell, gates, {model for model, _ in groups})
    if collector and not any(model == "sg13_hv_nmos" for model, _ in groups):
        lines.append(Line(cell, f"collector on {collector}", "-", False, "no sg13_hv_nmos group"))
    return lines


def unlisted(cell, gates, models):
    """Gates of a model that the netlist does not hold."""
    lines = []
    for model in sorted({gate.model for gate in gates} - models):
        found = [gate for gate in gates if gate.model == model]
        lines.append(Line(cell, f"{model}, not in the netlist", f"{len(found)}", False,
                          f"gate at {found[0].where}"))
    return lines


def check_collector(cell, bulk, net, judge, rings):
    subject = f"collector on {net} around sg13_hv_nmos on {bulk}"
    if not rings:
        return Line(cell, subject, "-", False, "no good ptap ring to enclose")
    for ring in {id(ring): ring for ring in rings}.values():
        reason, _ = judge.verdict(kdb.Region(ring.polygon), "ntap", net)
        if reason is not None:
            return Line(cell, subject, "0/1", False, f"around the ptap ring at {ring.where}: {reason}")
    return Line(cell, subject, "1/1", True)


def check_ring_cell(cell, netlist, judge):
    match = RING_CELL.match(cell)
    if not match:
        return [Line(cell, "cell", "-", False, "no devices and no ring type in the cell name")]
    kind = RING_CELL_KIND[match.group(1).lower()]
    if len(netlist.ports) != 1:
        return [Line(cell, f"{kind} ring", "-", False, "a ring cell must have exactly one port")]
    port = netlist.ports[0]
    subject = f"{kind} ring on {port}"

    reasons = []
    for ring in judge.rings:
        holes = sorted(holes_of(ring.polygon), key=lambda hole: hole.area(), reverse=True)
        problems = judge.problems(ring, kdb.Region(holes[0]), kind, port)
        if not problems:
            return [Line(cell, subject, "1/1", True)]
        reasons.append(f"{', '.join(problems)} (ring at {ring.where})")
    return [Line(cell, subject, "0/1", False, reasons[0] if reasons else "no closed Activ ring")]


def check_cell(netlist_path, gds_folder, contact_gap_um, collector=None):
    cell = Path(netlist_path).stem
    try:
        netlist = read_netlist(netlist_path)
    except NetlistError as error:
        return [Line(cell, "netlist", "-", False, str(error))]
    try:
        drawing = Drawing.read(Path(gds_folder) / f"{cell}.gds", netlist.cell)
        judge = Judge(drawing, contact_gap_um)
        gates = drawing.gates()
    except LayoutError as error:
        return [Line(cell, "layout", "-", False, str(error))]

    floating = [Line(cell, f"label {label}", "-", False, "on no metal")
                for label in drawing.floating_labels()]
    if not netlist.devices:
        lines = check_ring_cell(cell, netlist, judge) + unlisted(cell, gates, set())
        if collector:
            lines.append(Line(cell, f"collector on {collector}", "-", False, "no sg13_hv_nmos group"))
        return lines + floating
    return check_devices(cell, netlist, judge, gates, collector) + floating


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def parse_collectors(values):
    collectors = {}
    for value in values:
        cell, _, net = value.partition(":")
        if not cell or not net or ":" in net:
            raise ValueError(f"--collector {value!r}: expected CELL:NET")
        collectors[cell] = net
    return collectors


def report(lines):
    cell_width = max(len(line.cell) for line in lines)
    subject_width = max(len(line.subject) for line in lines)
    for line in lines:
        verdict = "pass" if line.passed else "FAIL"
        print(f"{line.cell:<{cell_width}}  {line.subject:<{subject_width}}  "
              f"{line.count:>6}  {verdict}  {line.detail}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard rings that the netlists require")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice files")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("--collector", action="append", default=[], metavar="CELL:NET",
                        help="require an n-well collector ring on NET around the NMOS of CELL")
    parser.add_argument("--contact-gap", type=float, default=CONTACT_GAP_UM,
                        help="longest stretch of ring without Cont, um")
    args = parser.parse_args(argv)

    try:
        collectors = parse_collectors(args.collector)
    except ValueError as error:
        print(f"rings: FAIL {error}")
        return 1
    if not args.contact_gap > 0:
        print("rings: FAIL --contact-gap must be positive")
        return 1
    try:
        paths, orphans = cell_files(args.netlists, args.gds)
    except LayoutError as error:
        print(f"rings: FAIL {error}")
        return 1

    lines = []
    for path in paths:
        lines += check_cell(path, args.gds, args.contact_gap, collectors.get(path.stem))

    # Layouts and options that no netlist covers
    cells = {path.stem for path in paths}
    for path in orphans:
        lines.append(Line(path.stem, "netlist", "-", False, f"{path.name} has no netlist"))
    for cell in sorted(set(collectors) - cells):
        lines.append(Line(cell, "collector", "-", False, "no netlist for this cell"))

    report(lines)
    failed = sum(not line.passed for line in lines)
    print(f"rings: {len(cells)} cells, {len(lines)} lines, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
