# ============================================================================
# fingers.py   Finger and unit order of pairs and mirrors, from GDS
# ============================================================================

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mamris.checks.gds import Drawing, LayoutError

DUMMY = "D"
BULK = "B"
MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
PATTERN = re.compile(r"^[12D]+$")


class CasesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kinds of row
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Kind:
    name:        str
    counts:      tuple      # keys of the cases file for side 1 and side 2
    sides:       dict       # side: S/D nets of its fingers
    gate:        str        # gate net of every active finger
    ports:       tuple
    ratio_name:  str
    item:        str
    either_way:  bool       # mirror image of the row accepted

    @property
    def keys(self):
        return {"polarity", *self.counts, "pattern"}


PAIR = Kind("pair", ("fingers_1", "fingers_2"),
            {"1": ("S1", "D1"), "2": ("S2", "D2")}, "G",
            ("S1", "S2", "G", "D1", "D2", "B"), "side 1:2", "fingers", False)

# A mirror row read backwards keeps IN and OUT on one centroid, so its mirror
# image is no fault.  A 1:1 mirror is the only catalog row that differs from
# its reverse.
MIRROR = Kind("mirror", ("units_in", "units_out"),
              {"1": ("S", "IN"), "2": ("S", "OUT")}, "IN",
              ("IN", "OUT", "S", "B"), "IN:OUT", "units", True)

# ----------------------------------------------------------------------------
# Cases file
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    cell:     str
    polarity: str
    counts:   tuple
    pattern:  str
    kind:     Kind = PAIR

    @property
    def ratio(self):
        return ":".join(str(count) for count in self.counts)

    def accepted(self):
        reverse = self.pattern[::-1]
        if self.kind.either_way and reverse != self.pattern:
            return [self.pattern, reverse]
        return [self.pattern]


def read_cases(path, kind=PAIR):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CasesError(f"{path}: cases file missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CasesError(f"{path}: unreadable ({error})") from None

    if not table:
        raise CasesError(f"{path}: no cells listed")
    cases = []
    for cell, entry in table.items():
        if not CELL_NAME.match(cell):
            raise CasesError(f"{path}: bad cell name {cell!r}")
        if not isinstance(entry, dict) or set(entry) != kind.keys:
            raise CasesError(f"{path}: {cell} must give exactly {', '.join(sorted(kind.keys))}")
        if entry["polarity"] not in MODEL:
            raise CasesError(f"{path}: {cell} polarity must be 'n' or 'p'")
        for key in kind.counts:
            value = entry[key]
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise CasesError(f"{path}: {cell} {key} must be a whole number of at least 1")
        counts = tuple(entry[key] for key in kind.counts)
        pattern = entry["pattern"]
        if not isinstance(pattern, str) or not PATTERN.match(pattern):
            raise CasesError(f"{path}: {cell} pattern must be a string of 1, 2 and D")
        if (pattern.count("1"), pattern.count("2")) != counts:
            raise CasesError(f"{path}: {cell} pattern {pattern} does not hold "
                             f"{counts[0]}:{counts[1]} {kind.item}")
        cases.append(Case(cell, entry["polarity"], counts, pattern, kind))
    return cases


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
@dataclass
class Result:
    cell:     str
    expected: str
    found:    str = "-"
    problems: list = field(default_factory=list)
    notes:    list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def net_name(names):
    if names is None or not names:
        return "unlabelled"
    return "+".join(sorted(names))


def classify(gate_names, piece_names, kind=PAIR):
    """Side of one gate: 1, 2, D (dummy), or None with the reason."""
    gate = net_name(gate_names)
    if gate == BULK:
        return DUMMY, None
    if len(piece_names) != 2:
        return None, f"{len(piece_names)} S/D regions beside the gate"
    terminals = sorted(net_name(names) for names in piece_names)
    for side, nets in kind.sides.items():
        if terminals == sorted(nets):
            if gate != kind.gate:
                return None, f"gate on {gate}, expected {kind.gate}"
            return side, None
    return None, f"gate on {gate}, S/D on {' and '.join(terminals)}"


def check_cell(case, folder):
    kind = case.kind
    result = Result(case.cell, case.ratio)
    try:
        drawing = Drawing.read(Path(folder) / f"{case.cell}.gds", case.cell)
        gates = drawing.gates()
        terminals = [drawing.terminals(gate) for gate in gates]
    except LayoutError as error:
        result.problems.append(str(error))
        return result

    counts = {"1": 0, "2": 0, DUMMY: 0}
    order = []
    shorts = set()
    others = {}
    for gate, (gate_names, piece_names) in zip(gates, terminals):
        for names in [gate_names, *piece_names]:
            ports = sorted(set(names or ()) & set(kind.ports))
            if len(ports) > 1:
                shorts.add(" and ".join(ports))
        if gate.model != MODEL[case.polarity]:
            others.setdefault(gate.model, []).append(gate.where)
        side, reason = classify(gate_names, piece_names, kind)
        if side is None:
            result.problems.append(f"gate at {gate.where} on neither side ({reason})")
            order.append("?")
            continue
        counts[side] += 1
        order.append(side)

    for model, places in sorted(others.items()):
        result.problems.append(f"{len(places)} {model} gates (first at {places[0]}), "
                               f"expected {MODEL[case.polarity]}")
    for short in sorted(shorts):
        result.problems.append(f"{short} on one net")
    if not gates:
        result.problems.append("no gates drawn")
    for label in drawing.floating_labels():
        result.problems.append(f"label {label} on no metal")
    result.found = f"{counts['1']}:{counts['2']}"

    row = "".join(order)
    accepted = case.accepted()
    if row not in accepted:
        expected = " or its mirror image ".join(accepted)
        result.problems.insert(0, f"order along the row is {row}, expected {expected}")
    if result.found != case.ratio:
        result.problems.insert(0, f"{kind.ratio_name} is {result.found}, expected {case.ratio}")
    mirrored = ", mirror image" if row != case.pattern and row in accepted else ""
    result.notes.append(f"order {row}{mirrored}")
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def report(results):
    width = max(len(result.cell) for result in results)
    for result in results:
        verdict = "pass" if result.passed else "FAIL"
        detail = "; ".join(result.problems or result.notes)
        print(f"{result.cell:<{width}}  expected {result.expected:>5}  "
              f"found {result.found:>5}  {verdict}  {detail}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count and order the fingers of each pair and the units of each mirror in GDS")
    parser.add_argument("--cases", required=True, help="TOML file of expected pair fingers and orders")
    parser.add_argument("--mirrors", help="TOML file of expected mirror units and orders")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    args = parser.parse_args(argv)

    sources = [(PAIR, args.cases), (MIRROR, args.mirrors)]
    cases = []
    try:
        for kind, path in sources:
            if path is not None:
                cases += read_cases(path, kind)
    except CasesError as error:
        print(f"fingers: FAIL {error}")
        return 1
    folder = Path(args.gds)
    if not folder.is_dir():
        print(f"fingers: FAIL {folder}: GDS folder missing")
        return 1

    cells = [case.cell for case in cases]
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        print(f"fingers: FAIL listed in both cases files: {', '.join(twice)}")
        return 1

    results = [check_cell(case, folder) for case in cases]

    # Pair and mirror layouts nobody expects anything of
    listed = set(cells)
    for kind, path in sources:
        where = path if path is not None else f"a {kind.name} cases file"
        for gds in sorted(folder.glob(f"{kind.name}*.gds")):
            if gds.stem not in listed:
                results.append(Result(gds.stem, "-", problems=[f"{gds.name} is not in {where}"]))

    report(results)
    failed = sum(not result.passed for result in results)
    print(f"fingers: {len(results)} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
