# ============================================================================
# spice.py   Reader of the Hdl21 SPICE netlists of the cells
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_PINS = ("d", "g", "s", "b")
NAME = re.compile(r"^[\w\[\]<>.:!#/-]+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
MAX_DEPTH = 32


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name:       str
    target:     str
    nets:       list
    parameters: dict
    where:      str


@dataclass
class Subckt:
    name:      str
    ports:     list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    name:  str
    model: str
    nets:  dict     # d g s b
    count: int      # gates: ng times m


@dataclass
class Netlist:
    cell:    str
    ports:   list
    devices: list


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------
def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def check_name(token, where):
    if not NAME.match(token):
        raise NetlistError(f"{where}: name not understood: {token!r}")
    return token


def whole_number(value, key, where):
    text = value.strip("'\"")
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise NetlistError(f"{where}: {key}={value} is not a whole number")
    return int(text)


def parse_instance(tokens, where):
    split = next((n for n, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance without a model")
    parameters = {}
    for token in assignments:
        match = PARAMETER.match(token)
        if not match:
            raise NetlistError(f"{where}: parameter not understood: {token!r}")
        parameters[match.group(1).lower()] = match.group(2)
    nets = [check_name(token, where) for token in positional[1:-1]]
    target = check_name(positional[-1], where)
    return Instance(positional[0], target, nets, parameters, where)


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------
def parse(text, path):
    subckts = {}
    current = None
    ended = False
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise NetlistError(f"{where}: line after .end: {line[:60]}")
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise NetlistError(f"{where}: .subckt line not understood: {line[:60]}")
            name = check_name(tokens[1], where)
            if name.lower() in subckts:
                raise NetlistError(f"{where}: {name} defined twice")
            current = Subckt(name, [check_name(token, where) for token in tokens[2:]])
        elif head == ".ends":
            if current is None or len(tokens) > 2:
                raise NetlistError(f"{where}: .ends not understood")
            if len(tokens) == 2 and tokens[1].lower() != current.name.lower():
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current.name}")
            subckts[current.name.lower()] = current
            current = None
        elif head == ".end" and len(tokens) == 1:
            ended = True
        elif head.startswith("x") and current is not None:
            current.instances.append(parse_instance(tokens, where))
        else:
            raise NetlistError(f"{where}: line not understood: {line[:60]}")
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    return subckts


def expand(subckts, subckt, mapping, prefix, devices, depth):
    if depth > MAX_DEPTH:
        raise NetlistError(f"{subckt.name}: hierarchy deeper than {MAX_DEPTH}")
    for instance in subckt.instances:
        nets = [mapping.get(net, prefix + net) for net in instance.nets]
        model = instance.target.lower()
        if model in MOS_MODELS:
            if len(nets) != len(MOS_PINS):
                raise NetlistError(f"{instance.where}: {model} needs 4 nets (d g s b)")
            unknown = set(instance.parameters) - {"w", "l", "ng", "m"}
            if unknown:
                raise NetlistError(f"{instance.where}: parameter {sorted(unknown)[0]} not read")
            count = 1
            for key in ("ng", "m"):
                if key in instance.parameters:
                    count *= whole_number(instance.parameters[key], key, instance.where)
            devices.append(Device(prefix + instance.name, model, dict(zip(MOS_PINS, nets)), count))
        elif model in subckts:
            child = subckts[model]
            if instance.parameters:
                raise NetlistError(f"{instance.where}: parameters on {child.name} are not read")
            if len(nets) != len(child.ports):
                raise NetlistError(f"{instance.where}: {child.name} has {len(child.ports)} ports")
            inner = dict(zip(child.ports, nets))
            expand(subckts, child, inner, f"{prefix}{instance.name}/", devices, depth + 1)
        else:
            raise NetlistError(f"{instance.where}: unknown model or subcircuit {instance.target}")


def read_netlist(path):
    """Flat device list of the subckt named as the file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    subckts = parse(text, path)
    cell = path.stem
    top = subckts.get(cell.lower())
    if top is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    devices = []
    expand(subckts, top, {port: port for port in top.ports}, "", devices, 0)
    return Netlist(top.name, list(top.ports), devices)
