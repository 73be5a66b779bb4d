# ============================================================================
# signoff_sim.py   Bench runs through signoff sim, read from values.csv
# ============================================================================

import csv
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
HEADER = ["row", "where", "value", "unit", "netlist"]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Conditions and rows
# ----------------------------------------------------------------------------
def condition_number(value):
    """A condition value as a number, from 1.2, 1e5 or SPICE's 100k."""
    if isinstance(value, bool):
        raise ValueError(f"'{value}' is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = NUMBER.fullmatch(str(value).strip())
        if not match:
            raise ValueError(f"'{value}' is not a number")
        number = float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ValueError(f"'{value}' is not a finite number")
    return number


@dataclass(frozen=True)
class Where:
    corner: str
    at:     tuple = ()
    sample: int | None = None

    @classmethod
    def of(cls, corner, sample=None, **at):
        return cls(corner, tuple(sorted((name, condition_number(value)) for name, value in at.items())),
                   sample)

    @classmethod
    def parse(cls, text):
        """Condition as signoff writes it, e.g. 'tt temp=-40.0 sample 3'."""
        words = text.split()
        if not words or "=" in words[0] or words[0] == "sample":
            raise ValueError(f"no corner in '{text}'")
        corner, at, sample = words[0], {}, None
        rest = iter(words[1:])
        for word in rest:
            if word == "sample" and sample is None:
                number = next(rest, "")
                if not number.isdigit():
                    raise ValueError(f"sample '{number}' is not a whole number in '{text}'")
                sample = int(number)
            elif "=" in word and sample is None:
                name, _, value = word.partition("=")
                try:
                    number = condition_number(value)
                except ValueError:
                    number = None
                if not name or name in at or number is None:
                    raise ValueError(f"'{word}' is not a new NAME=number in '{text}'")
                at[name] = number
            else:
                raise ValueError(f"unexpected '{word}' in '{text}'")
        return cls.of(corner, sample, **at)

    def __str__(self):
        words = [self.corner] + [f"{name}={value:g}" for name, value in self.at]
        if self.sample is not None:
            words += ["sample", str(self.sample)]
        return " ".join(words)


@dataclass
class Row:
    name:    str
    unit:    str
    netlist: str
    values:  dict = field(default_factory=dict)

    def value(self, where):
        if where not in self.values:
            raise SimError(f"row {self.name} has no value at {where}")
        return self.values[where]

    def samples(self, count, corner, **at):
        """Values of samples 1 to count at one condition, in sample order."""
        nominal = Where.of(corner, **at)
        found = sorted(where.sample for where in self.values
                       if where.sample is not None and (where.corner, where.at) == (nominal.corner, nominal.at))
        if found != list(range(1, count + 1)):
            missing = sorted(set(range(1, count + 1)) - set(found))
            extra = sorted(set(found) - set(range(1, count + 1)))
            raise SimError(f"row {self.name} at {nominal}: expected samples 1 to {count}, "
                           f"missing {missing}, extra {extra}")
        return [self.values[Where.of(corner, sample, **at)] for sample in range(1, count + 1)]


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def read_values(path):
    """Rows of a values.csv by name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing")

    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SimError(f"{path} is unreadable ({error})") from None
    if not lines or lines[0] != HEADER:
        raise SimError(f"{path}: the first line is not '{','.join(HEADER)}'")

    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        # a row that names no unit leaves its unit field empty
        if len(line) != len(HEADER) or not all(line[index] for index in (0, 1, 2, 4)):
            raise SimError(f"{place}: expected {len(HEADER)} filled fields (the unit may be "
                           f"empty), got {line}")
        name, where_text, text, unit, netlist = line

        try:
            where = Where.parse(where_text)
        except ValueError as error:
            raise SimError(f"{place}: {error}") from None
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"{place}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise SimError(f"{place}: '{text}' is not a finite number")

        row = rows.setdefault(name, Row(name, unit, netlist))
        if (unit, netlist) != (row.unit, row.netlist):
            raise SimError(f"{place}: row {name} changes from {row.unit} on the {row.netlist} "
                           f"to {unit} on the {netlist}")
        if where in row.values:
            raise SimError(f"{place}: row {name} has a second value at {where}")
        row.values[where] = value
    return rows


def pick(rows, name, unit, netlist=None):
    """One row, with its unit and netlist checked."""
    if name not in rows:
        raise SimError(f"values.csv has no row {name}; it holds {sorted(rows) or 'no rows'}")
    row = rows[name]
    if row.unit != unit:
        raise SimError(f"row {name} is in {row.unit}, expected {unit}")
    if netlist is not None and row.netlist != netlist:
        raise SimError(f"row {name} was simulated on the {row.netlist}, expected the {netlist}")
    return row


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(config, bench, out, *, corner=None, schematic=False, samples=None, at=None,
             seed=None, defines=None, jobs=1):
    """Rows of one signoff sim run; its output is kept in out/signoff_sim.log."""
    if not os.environ.get("PDK_ROOT"):
        raise SimError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    program = shutil.which("signoff")
    if program is None:
        raise SimError("signoff is not on PATH")

    out = Path(out).resolve()
    command = [program, "sim", str(config), bench, "--out", str(out), "-j", str(jobs)]
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    if corner is not None:
        command += ["--corner", corner]
    if schematic:
        command.append("--schematic")
    if samples is not None:
        command += ["--samples", str(samples)]
    for name, values in (at or {}).items():
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    if seed is not None:
        command += ["--seed", str(seed)]

    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if out.is_dir():
        (out / "signoff_sim.log").write_text(output)
    if result.returncode != 0:
        raise SimError(f"signoff sim exited with {result.returncode}: {' '.join(command)}\n"
                       + "\n".join(output.splitlines()[-20:]))
    return read_values(out / "spec" / "values.csv")
