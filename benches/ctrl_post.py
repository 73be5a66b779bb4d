# ============================================================================
# ctrl_post.py   Dead time and clock figures of the control record
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
RECORD    = "ctrl.dat"
INCLUDE   = ROOT / "tests" / "cases" / "gate_records.inc"
VECTORS   = ("clk", "pclk", "nclk", "vdd")
SETTLED   = 0.99
PERIOD_S  = 5e-3
GUARD_S   = 10e-6

# Off levels of the switch gates, as fractions of VDD.  SW2 (NMOS) is off
# with NCLK below its level, SW1 (PMOS) with PCLK above its level.
NCLK_OFF  = 0.1
PCLK_OFF  = 0.9
CLK_LEVEL = 0.5

# Transition of a switch gate
EDGE_LOW  = 0.1
EDGE_HIGH = 0.9


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def read_record(path, vectors=len(VECTORS)):
    """Columns of time and each vector from a wrdata file.

    wrdata writes the time before every vector, so a row holds 2 x vectors
    columns and every time column must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * vectors:
            raise RecordError(f"{path}:{number}: expected {2 * vectors} columns, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not all numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not finite")
        times = numbers[0::2]
        if any(time != times[0] for time in times):
            raise RecordError(f"{path}:{number}: the time columns differ")
        rows.append([times[0]] + numbers[1::2])

    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} points, at least 2 are needed")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: the time does not rise at every point")
    return [list(column) for column in zip(*rows)]


class Record:
    """The settled part of a control record, with VDD at its last value."""

    def __init__(self, columns):
        self.time, self.clk, self.pclk, self.nclk, vdd = columns
        self.vdd = vdd[-1]
        if self.vdd <= 0:
            raise RecordError(f"VDD ends at {self.vdd:.4g} V, so it never comes up")
        start = next(index for index, value in enumerate(vdd) if value >= SETTLED * self.vdd)
        self.settled = self.time[start]
        self.start = start

    def after_settling(self, values):
        return self.time[self.start:], values[self.start:]


def crossings(times, values, level, rising):
    """Interpolated times where values pass level upwards (or downwards).

    A value exactly on the level counts to the upper side.
    """
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def value_at(times, values, time):
    for index in range(len(times) - 1):
        if times[index] <= time <= times[index + 1]:
            share = (time - times[index]) / (times[index + 1] - times[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise RecordError(f"{time:.6g} s lies outside the record")


# ----------------------------------------------------------------------------
# Dead time
# ----------------------------------------------------------------------------
def switch_edges(record):
    """Break and make edge times of each switch gate after settling."""
    times, nclk = record.after_settling(record.nclk)
    _, pclk = record.after_settling(record.pclk)
    nclk_level = NCLK_OFF * record.vdd
    pclk_level = PCLK_OFF * record.vdd
    return {
        "nclk": {"break": crossings(times, nclk, nclk_level, rising=False),
                 "make":  crossings(times, nclk, nclk_level, rising=True)},
        "pclk": {"break": crossings(times, pclk, pclk_level, rising=True),
                 "make":  crossings(times, pclk, pclk_level, rising=False)},
    }


def deadtime_ns(record):
    """Smallest gap from the other gate's nearest break edge to a make edge."""
    edges = switch_edges(record)
    gaps = []
    for gate, other in (("nclk", "pclk"), ("pclk", "nclk")):
        for make in edges[gate]["make"]:
            breaks = edges[other]["break"]
            if not breaks:
                raise RecordError(f"{gate} makes at {make:.9g} s, but {other} never breaks")
            nearest = min(breaks, key=lambda time: abs(make - time))
            gaps.append(make - nearest)
    if not gaps:
        raise RecordError("neither switch gate leaves its off level after settling")
    return 1e9 * min(gaps)


def gate_edge_ns(record):
    """Longest 10 % to 90 % transition of PCLK or NCLK after settling."""
    low, high = EDGE_LOW * record.vdd, EDGE_HIGH * record.vdd
    spans = []
    for name, values in (("pclk", record.pclk), ("nclk", record.nclk)):
        times, wave = record.after_settling(values)
        for rising in (True, False):
            first, last = (low, high) if rising else (high, low)
            starts = crossings(times, wave, first, rising)
            ends = crossings(times, wave, last, rising)
            for start in starts:
                later = [end for end in ends if end >= start]
                if not later:
                    raise RecordError(f"{name} starts a 10 % to 90 % transition at {start:.9g} s "
                                      f"and never reaches {last / record.vdd:.0%} of VDD")
                spans.append(later[0] - start)
    if not spans:
        raise RecordError("no switch gate passes from 10 % to 90 % of VDD after settling")
    return 1e9 * max(spans)


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
def clk_crossings(record):
    times, clk = record.after_settling(record.clk)
    level = CLK_LEVEL * record.vdd
    return sorted(crossings(times, clk, level, rising=True)
                  + crossings(times, clk, level, rising=False))


def clk_edges(record):
    """CLK crossings of mid-rail within the last transducer period."""
    end = record.time[-1]
    if end - record.settled < PERIOD_S:
        raise RecordError(f"the record holds {1e3 * (end - record.settled):.3f} ms after settling, "
                          f"under one period of {1e3 * PERIOD_S:g} ms")
    return sum(1 for time in clk_crossings(record) if time > end - PERIOD_S)


def clk_droop_mv(record):
    """Largest distance of CLK from its rail between its edges, in mV.

    Each stretch ends GUARD_S before the next crossing as well as starting
    GUARD_S after one, because the samples on the edge itself lie half a
    supply away from either rail.
    """
    times, clk = record.after_settling(record.clk)
    edges = clk_crossings(record)
    starts = [times[0]] + [time + GUARD_S for time in edges]
    ends = [time - GUARD_S for time in edges] + [times[-1]]

    droop = None
    for start, end in zip(starts, ends):
        if end < start:
            raise RecordError(f"CLK holds a rail for {1e6 * (end - start + 2 * GUARD_S):.3f} us "
                              f"before {end + GUARD_S:.9g} s, under twice the guard of "
                              f"{1e6 * GUARD_S:g} us around its edges")
        inside = [value for time, value in zip(times, clk) if start < time < end]
        inside += [value_at(times, clk, start), value_at(times, clk, end)]
        first = value_at(times, clk, start)
        rail = record.vdd if abs(first - record.vdd) < abs(first) else 0.0
        worst = max(abs(value - rail) for value in inside)
        droop = worst if droop is None else max(droop, worst)
    if droop is None:
        raise RecordError("CLK never holds a rail for longer than the guard around its edges")
    return 1e3 * droop


def clk_span_ms(record):
    """Shortest interval between consecutive CLK crossings, in ms."""
    edges = clk_crossings(record)
    if len(edges) < 2:
        raise RecordError(f"CLK crosses mid-rail {len(edges)} times after settling, "
                          f"at least 2 are needed")
    return 1e3 * min(later - earlier for earlier, later in zip(edges, edges[1:]))


# ----------------------------------------------------------------------------
# Clock against the current reversals of the gate records
# ----------------------------------------------------------------------------
DEFINITION = re.compile(r"Record time 0 lies (\S+) ms into the positive half cycle of the "
                        r"source current .*?, and each record lasts one period of (\S+) ms\.")


def reversals(include=INCLUDE):
    """Record times of the two current reversals, from the include's header.

    The first ends the positive half cycle (D1 stops, CLK rises), the second
    ends the negative one (D2 stops, CLK falls).
    """
    include = Path(include)
    if not include.is_file():
        raise RecordError(f"{include} is missing")
    header = " ".join(line[1:].strip() for line in include.read_text().splitlines()
                      if line.startswith("*"))
    match = DEFINITION.search(header)
    if not match:
        raise RecordError(f"{include} does not say where record time 0 lies in the cycle")
    try:
        phase, period = (1e-3 * float(word) for word in match.groups())
    except ValueError:
        raise RecordError(f"{include}: '{match.group(0)}' does not give numbers") from None
    if not (math.isfinite(phase) and math.isfinite(period) and 0 <= phase < period / 2):
        raise RecordError(f"{include}: record time 0 at {match.group(1)} ms does not lie in the "
                          f"positive half of a {match.group(2)} ms period")
    if not math.isclose(period, PERIOD_S):
        raise RecordError(f"{include}: the records last {match.group(2)} ms, "
                          f"not {1e3 * PERIOD_S:g} ms")
    return period / 2 - phase, period - phase


def clk_leads(record, include=INCLUDE):
    """Time from each CLK edge of the last period to the reversal it answers,
    positive when CLK changes first.

    The deck stops at the end of a record period, so the last period of the
    record starts at record time 0.
    """
    down, up = reversals(include)
    end = record.time[-1]
    start = end - PERIOD_S
    if start < record.settled:
        raise RecordError(f"the record holds {1e3 * (end - record.settled):.3f} ms after settling, "
                          f"under one period of {1e3 * PERIOD_S:g} ms")

    times, clk = record.after_settling(record.clk)
    level = CLK_LEVEL * record.vdd
    rises = [time for time in crossings(times, clk, level, rising=True) if time > start]
    falls = [time for time in crossings(times, clk, level, rising=False) if time > start]
    if len(rises) != 1 or len(falls) != 1:
        raise RecordError(f"CLK rises {len(rises)} times and falls {len(falls)} times in the last "
                          f"period, so its edges cannot be matched to the reversals")
    return {"rise": start + down - rises[0], "fall": start + up - falls[0]}


def clk_lead_rise_ms(record):
    return 1e3 * clk_leads(record)["rise"]


def clk_lead_fall_ms(record):
    return 1e3 * clk_leads(record)["fall"]


def clk_lead_ms(record):
    """Lead of the CLK edge farthest from its reversal, with its sign."""
    leads = clk_leads(record)
    return 1e3 * max(leads.values(), key=abs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
FIGURES = [("deadtime_ns",      deadtime_ns,      "{:.4f}"),
           ("gate_edge_ns",     gate_edge_ns,     "{:.4f}"),
           ("clk_edges",        clk_edges,        "{:d}"),
           ("clk_droop_mv",     clk_droop_mv,     "{:.4f}"),
           ("clk_span_ms",      clk_span_ms,      "{:.6f}"),
           ("clk_lead_rise_ms", clk_lead_rise_ms, "{:.6f}"),
           ("clk_lead_fall_ms", clk_lead_fall_ms, "{:.6f}"),
           ("clk_lead_ms",      clk_lead_ms,      "{:.6f}")]


def print_figures(program, figures, record):
    """Print each (name, figure, form) as 'name = number'.  A figure that
    raises RecordError is left out with its reason on stderr."""
    for name, figure, form in figures:
        try:
            print(f"{name} = " + form.format(figure(record)))
        except RecordError as error:
            print(f"{program}: {name}: {error}", file=sys.stderr)


def main(folder):
    """Exit 1 on a missing or garbled record.

    A figure that the circuit leaves undefined, such as a lead with no CLK
    edge, is left out with its reason on stderr, so that its row fails as
    not measured while the figures that do exist still print.
    """
    try:
        record = Record(read_record(Path(folder) / RECORD))
    except RecordError as error:
        print(f"ctrl_post: {error}", file=sys.stderr)
        return 1

    print_figures("ctrl_post", FIGURES, record)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
