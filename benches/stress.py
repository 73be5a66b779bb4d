# ============================================================================
# stress.py   Largest terminal-pair voltage over a flattened netlist
# ============================================================================

import array
import itertools
import re
from pathlib import Path

from benches.ctrl_post import RecordError
from mamris.checks import spice

GROUND = {"0", "gnd"}

# Terminals of the SPICE primitives that a netlist may hold next to
# subcircuit instances
PRIMITIVE_PINS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, lower case."""
    bare = "\n".join(raw.split(";")[0] for raw in text.splitlines())
    try:
        return [line.lower() for _, line in spice.logical_lines(bare, "netlist")]
    except spice.NetlistError as error:
        raise RecordError(str(error)) from None


def positional(fields):
    """Fields ahead of the first name=value parameter."""
    words = []
    for field in fields:
        if "=" in field:
            break
        words.append(field)
    return words


class Netlist:
    """Subcircuits and top-level instances of a SPICE deck."""

    def __init__(self, text):
        self.subckts = {}
        self.top = []
        current = None
        for line in logical_lines(text):
            fields = re.sub(r"\s*=\s*", "=", line).split()
            keyword = fields[0]
            if keyword == ".subckt":
                words = positional(fields[1:])
                if not words:
                    raise RecordError(f"'{line}' names no subcircuit")
                if current is not None:
                    raise RecordError(f"'{line}' opens inside .subckt {current[0]}")
                current = (words[0], words[1:], [])
            elif keyword == ".ends":
                if current is None:
                    raise RecordError(f"'{line}' closes no subcircuit")
                self.subckts[current[0]] = (current[1], current[2])
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current[2].append(fields)
            else:
                self.top.append(fields)
        if current is not None:
            raise RecordError(f".subckt {current[0]} is never closed")

    def instance(self, cell):
        """The one top-level instance of cell."""
        found = [fields for fields in self.top
                 if fields[0].startswith("x") and positional(fields)[-1] == cell]
        if len(found) != 1:
            raise RecordError(f"the deck holds {len(found)} instances of {cell}, not one")
        return found[0]

    def devices(self, cell):
        """(path, [flat nodes]) of every leaf device under the top instance
        of cell, with nodes named as ngspice names them."""
        fields = self.instance(cell)
        words = positional(fields)
        nodes = ["0" if node in GROUND else node for node in words[1:-1]]
        return list(self.expand(words[0], words[-1], nodes))

    def expand(self, path, cell, nodes):
        if cell not in self.subckts:
            raise RecordError(f"{path} instantiates {cell}, which the netlist does not define")
        ports, body = self.subckts[cell]
        if len(ports) != len(nodes):
            raise RecordError(f"{path} gives {len(nodes)} nodes to {cell}, which has "
                              f"{len(ports)} ports")
        local = dict(zip(ports, nodes))

        def flat(node):
            if node in GROUND:
                return "0"
            if node in local:
                return local[node]
            return f"{path}.{node}"

        for fields in body:
            name = fields[0]
            if name.startswith("x"):
                words = positional(fields)
                child, child_nodes = words[-1], [flat(node) for node in words[1:-1]]
                if child in self.subckts:
                    yield from self.expand(f"{path}.{name}", child, child_nodes)
                else:
                    yield f"{path}.{name}", child_nodes
            elif name[0] in PRIMITIVE_PINS:
                count = PRIMITIVE_PINS[name[0]]
                if len(fields) < count + 1:
                    raise RecordError(f"'{' '.join(fields)}' has under {count} nodes")
                yield f"{path}.{name}", [flat(node) for node in fields[1:count + 1]]


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name.

    Node voltages are named as in the file, so 'xpz.g1' and 'v(xpz.g1)'
    both answer; names are lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path} holds no 'Binary:' section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise RecordError(f"{path} holds complex data")
        if line.startswith("No. Variables:") or line.startswith("No. Points:"):
            text = line.split(":", 1)[1].strip()
            if not text.isdigit():
                raise RecordError(f"{path}: '{line.strip()}' gives no count")
            if line.startswith("No. Variables:"):
                count = int(text)
            else:
                points = int(text)
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise RecordError(f"{path}: variable line '{line.strip()}' is garbled")
            names.append(fields[1].lower())
    if count is None or points is None or len(names) != count:
        raise RecordError(f"{path}: the header gives {count} variables, {points} points and "
                          f"lists {len(names)} names")

    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RecordError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values.frombytes(body)
    vectors = {}
    for index, name in enumerate(names):
        column = values[index::count]
        vectors[name] = column
        if name.startswith("v(") and name.endswith(")"):
            vectors[name[2:-1]] = column
        else:
            vectors[f"v({name})"] = column
    return vectors


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------
def pair_stress(vectors, first, second):
    """Largest |V(first) - V(second)| over the record."""
    waves = []
    for node in (first, second):
        if node == "0":
            waves.append(None)
        elif node in vectors:
            waves.append(vectors[node])
        else:
            raise RecordError(f"node {node} is not in the record")
    if waves[0] is None and waves[1] is None:
        return 0.0
    if waves[1] is None:
        return max(map(abs, waves[0]))
    if waves[0] is None:
        return max(map(abs, waves[1]))
    return max(abs(one - other) for one, other in zip(*waves))


def vmax(devices, vectors):
    """(volts, device, first node, second node) of the largest voltage
    between two terminals of one device."""
    if not devices:
        raise RecordError("the netlist holds no device")
    worst = None
    seen = {}
    for path, nodes in devices:
        for first, second in itertools.combinations(nodes, 2):
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            if key not in seen:
                seen[key] = pair_stress(vectors, first, second)
            volts = seen[key]
            if worst is None or volts > worst[0]:
                worst = (volts, path, first, second)
    if worst is None:
        raise RecordError("no device has two distinct terminal nodes")
    return worst
