# ============================================================================
# coupling.py   Port-to-port capacitance of the extracted pair cells
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mamris.checks.spice import NetlistError, logical_lines

LIMIT = 0.10

# Each side comparison holds two net pairs that a symmetric layout loads equally.
SIDES = [
    ("D1-S2 / D2-S1", ("D1", "S2"), ("D2", "S1")),
    ("G-S1 / G-S2",   ("G", "S1"),  ("G", "S2")),
]
LISTED = [("G", "D1"), ("G", "D2"), ("S1", "S2"), ("D1", "D2"),
          ("S1", "B"), ("S2", "B"), ("G", "B"), ("D1", "B"), ("D2", "B")]

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
NET = re.compile(r"^[\w\[\]<>.:!#/-]+$")
ELEMENTS = "CRXMDQ"


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------
@dataclass
class Extracted:
    cell:     str
    ports:    list
    nets:     set = field(default_factory=set)
    coupling: dict = field(default_factory=dict)    # frozenset of two nets: F

    def check_net(self, net):
        if net not in self.nets:
            raise CouplingError(f"{self.cell}: unknown net {net}, neither a port nor on a capacitor")

    def between(self, first, second):
        """Sum of every capacitor between two nets, in F."""
        self.check_net(first)
        self.check_net(second)
        if first == second:
            raise CouplingError(f"{self.cell}: {first} to itself is no net pair")
        key = frozenset((first, second))
        if key not in self.coupling:
            raise CouplingError(f"{self.cell}: no capacitor between {first} and {second}")
        return self.coupling[key]


def spice_number(text):
    """Value of a SPICE number with its scale suffix, or None."""
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_extracted(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CouplingError(f"{path}: extracted netlist missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{path}: unreadable ({error})") from None

    try:
        lines = logical_lines(text, path)
    except NetlistError as error:
        raise CouplingError(str(error)) from None

    extracted = None
    ended = False
    for number, line in lines:
        fields = line.split()
        head = fields[0].lower()
        where = f"{path}:{number}"

        if head == ".subckt":
            if extracted is not None:
                raise CouplingError(f"{where}: second .subckt, expected one flat cell")
            if len(fields) < 3:
                raise CouplingError(f"{where}: .subckt without ports")
            extracted = Extracted(fields[1], fields[2:], set(fields[2:]))
            continue
        if head in (".ends", ".end"):
            ended = True
            continue
        if head.startswith("."):
            raise CouplingError(f"{where}: unreadable line: {line}")
        if extracted is None or ended:
            raise CouplingError(f"{where}: element outside the .subckt: {line}")
        if head[0] not in ELEMENTS.lower():
            raise CouplingError(f"{where}: unreadable line: {line}")
        if head[0] == "r" and (len(fields) < 4 or spice_number(fields[3]) is None):
            raise CouplingError(f"{where}: garbled resistor line: {line}")
        if len(fields) < 3:
            raise CouplingError(f"{where}: unreadable line: {line}")
        if head[0] != "c":
            continue

        # capacitor: name, two nets, value
        if len(fields) != 4:
            raise CouplingError(f"{where}: garbled capacitor line: {line}")
        _, first, second, text_value = fields
        value = spice_number(text_value)
        if value is None or value < 0 or not NET.match(first) or not NET.match(second):
            raise CouplingError(f"{where}: garbled capacitor line: {line}")
        if first == second:
            raise CouplingError(f"{where}: capacitor from {first} to itself: {line}")
        extracted.nets.update((first, second))
        key = frozenset((first, second))
        extracted.coupling[key] = extracted.coupling.get(key, 0.0) + value

    if extracted is None:
        raise CouplingError(f"{path}: no .subckt")
    if not ended:
        raise CouplingError(f"{path}: no .ends, netlist cut short")
    if not extracted.coupling:
        raise CouplingError(f"{path}: no capacitors extracted")
    return extracted


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
@dataclass
class Comparison:
    name:   str
    first:  float    # F
    second: float

    @property
    def difference(self):
        largest = max(self.first, self.second)
        if largest <= 0:
            raise CouplingError(f"{self.name}: both sides zero")
        return abs(self.first - self.second) / largest

    @property
    def passed(self):
        return self.difference <= LIMIT + 1e-12


def compare(extracted):
    return [Comparison(name, extracted.between(*first), extracted.between(*second))
            for name, first, second in SIDES]


def table(extracted):
    lines = [f"{extracted.cell}"]
    for comparison in compare(extracted):
        verdict = "pass" if comparison.passed else "FAIL"
        lines.append(f"  {comparison.name:<14} {comparison.first * 1e15:8.3f} {comparison.second * 1e15:8.3f} fF"
                     f"  {comparison.difference * 100:5.1f} %  {verdict}")
    for first, second in LISTED:
        lines.append(f"  {first + '-' + second:<14} {extracted.between(first, second) * 1e15:8.3f} fF")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Port-to-port capacitance of extracted pair cells")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            extracted = read_extracted(Path(args.extracted) / f"{cell}.spice")
            if extracted.cell != cell:
                raise CouplingError(f"{cell}.spice holds .subckt {extracted.cell}")
            lines = table(extracted)
            failed += sum(not comparison.passed for comparison in compare(extracted))
        except CouplingError as error:
            print(f"coupling: FAIL {error}")
            return 1
        print("\n".join(lines))
    print(f"coupling: {len(args.cells)} cells, {failed} side comparisons over {LIMIT:.0%}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
