# ============================================================================
# pins.py   Port labels on pin shapes, read from GDS
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mamris.checks.gds import LABELS, Drawing, LayoutError, cell_files
from mamris.checks.spice import NetlistError, read_netlist


@dataclass
class Result:
    cell:     str
    labels:   int = 0
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def touches(shapes, point):
    """True if point lies inside or on the edge of a shape."""
    return any(polygon.inside(point) for polygon in shapes.each())


def check_cell(netlist_path, gds_folder):
    cell = Path(netlist_path).stem
    result = Result(cell)
    try:
        netlist = read_netlist(netlist_path)
        drawing = Drawing.read(Path(gds_folder) / f"{cell}.gds", netlist.cell)
    except (NetlistError, LayoutError) as error:
        result.problems.append(str(error))
        return result

    named = set()
    for metal in LABELS:
        pins = drawing.region(f"{metal}.pin")
        bare = pins - drawing.region(metal)
        if not bare.is_empty():
            box = bare.bbox()
            result.problems.append(f"{metal} pin shape off {metal} at "
                                   f"{drawing.point_text(box.center())}")
        for name, point in drawing.texts(metal):
            result.labels += 1
            named.add(name)
            if not touches(pins, point):
                result.problems.append(f"label {name} at {drawing.point_text(point)} "
                                       f"on no {metal} pin shape")

    for port in netlist.ports:
        if port not in named:
            result.problems.append(f"port {port} has no label")
    for name in sorted(named - set(netlist.ports)):
        result.problems.append(f"label {name} is no port of the netlist")
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every port label sits on a pin shape")
    parser.add_argument("--netlists", required=True, help="folder of CELL.spice files")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    args = parser.parse_args(argv)

    try:
        paths, orphans = cell_files(args.netlists, args.gds)
    except LayoutError as error:
        print(f"pins: FAIL {error}")
        return 1

    results = [check_cell(path, args.gds) for path in paths]
    results += [Result(path.stem, problems=[f"{path.name} has no netlist"]) for path in orphans]

    width = max(len(result.cell) for result in results)
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        detail = "; ".join(result.problems)
        print(f"{result.cell:<{width}}  {result.labels:>3} labels  {verdict}  {detail}".rstrip())
    failed = sum(not result.passed for result in results)
    print(f"pins: {len(results)} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
