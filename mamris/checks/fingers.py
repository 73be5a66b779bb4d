# ============================================================================
# fingers.py   Finger count and order of each pair, read from GDS
# ============================================================================

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from mamris.checks.gds import Drawing, LayoutError

SIDES = {"1": ("S1", "D1"), "2": ("S2", "D2")}
DUMMY = "D"
BULK = "B"
PORTS = ("S1", "S2", "G", "D1", "D2", "B")
MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
KEYS = {"polarity", "fingers_1", "fingers_2", "pattern"}
CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
PATTERN = re.compile(r"^[12D]+$")


class CasesError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cases file
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    cell:      str
    polarity:  str
    fingers_1: int
    fingers_2: int
    pattern:   str

    @property
    def ratio(self):
        return f"{self.fingers_1}:{self.fingers_2}"


def read_cases(path):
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
        if not isinstance(entry, dict) or set(entry) != KEYS:
            raise CasesError(f"{path}: {cell} must give exactly {', '.join(sorted(KEYS))}")
        if entry["polarity"] not in MODEL:
            raise CasesError(f"{path}: {cell} polarity must be 'n' or 'p'")
        for key in ("fingers_1", "fingers_2"):
            value = entry[key]
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise CasesError(f"{path}: {cell} {key} must be a whole number of at least 1")
        pattern = entry["pattern"]
        if not isinstance(pattern, str) or not PATTERN.match(pattern):
            raise CasesError(f"{path}: {cell} pattern must be a string of 1, 2 and D")
        if pattern.count("1") != entry["fingers_1"] or pattern.count("2") != entry["fingers_2"]:
            raise CasesError(f"{path}: {cell} pattern {pattern} does not hold "
                             f"{entry['fingers_1']}:{entry['fingers_2']} fingers")
        cases.append(Case(cell, entry["polarity"], entry["fingers_1"], entry["fingers_2"], pattern))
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


def classify(gate_names, piece_names):
    """Side of one gate: 1, 2, D (dummy), or None with the reason."""
    if net_name(gate_names) == BULK:
        return DUMMY, None
    if len(piece_names) != 2:
        return None, f"{len(piece_names)} S/D regions beside the gate"
    terminals = sorted(net_name(names) for names in piece_names)
    for side, nets in SIDES.items():
        if terminals == sorted(nets):
            return side, None
    return None, f"gate on {net_name(gate_names)}, S/D on {' and '.join(terminals)}"


def check_cell(case, folder):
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
            ports = sorted(set(names or ()) & set(PORTS))
            if len(ports) > 1:
                shorts.add(" and ".join(ports))
        if gate.model != MODEL[case.polarity]:
            others.setdefault(gate.model, []).append(gate.where)
        side, reason = classify(gate_names, piece_names)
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
    if row != case.pattern:
        result.problems.insert(0, f"order along the row is {row}, expected {case.pattern}")
    if result.found != case.ratio:
        result.problems.insert(0, f"side 1:2 is {result.found}, expected {case.ratio}")
    result.notes.append(f"order {row}")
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
    parser = argparse.ArgumentParser(description="Count and order the fingers of each pair in GDS")
    parser.add_argument("--cases", required=True, help="TOML file of expected finger counts and orders")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    args = parser.parse_args(argv)

    try:
        cases = read_cases(args.cases)
    except CasesError as error:
        print(f"fingers: FAIL {error}")
        return 1
    folder = Path(args.gds)
    if not folder.is_dir():
        print(f"fingers: FAIL {folder}: GDS folder missing")
        return 1

    results = [check_cell(case, folder) for case in cases]

    # Pair layouts nobody expects anything of
    listed = {case.cell for case in cases}
    for path in sorted(folder.glob("pair*.gds")):
        if path.stem not in listed:
            results.append(Result(path.stem, "-", problems=[f"{path.name} is not in {args.cases}"]))

    report(results)
    failed = sum(not result.passed for result in results)
    print(f"fingers: {len(results)} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
