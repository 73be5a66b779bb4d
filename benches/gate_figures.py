# ============================================================================
# gate_figures.py   Release, reversal and charge of the active diodes
# ============================================================================

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

from benches.ctrl_post import RecordError, read_record

# Forward current that counts as conduction
CONDUCTING_A = 1e-6

# Conduction that starts this close to a reset edge is reset conduction
RESET_S = 20e-6

# Retreat of the gate that ends its turn-on
TURN_ON_V = 10e-3

# Record needed after every reset edge that a release figure uses
TAIL_S = 200e-6

# The diode by sense: D1 ("hi") carries the positive resets on the rising
# edges of A, and its gate is off high.  D2 ("lo") carries the negative
# resets on the falling edges, and its gate is off low.
SENSES = ("hi", "lo")
RESET  = {"hi": "positive", "lo": "negative"}

LEVEL_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def read_levels(path, names):
    """Values of the 'name = number' lines of an ngspice print, by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")

    levels = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LEVEL_LINE.fullmatch(line)
        if not match:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not 'name = number'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: '{text}' is not finite")
        if name in levels:
            raise RecordError(f"{path}:{number}: {name} is given twice")
        levels[name] = value

    missing = [name for name in names if name not in levels]
    if missing:
        raise RecordError(f"{path} does not give {', '.join(missing)}")
    return {name: levels[name] for name in names}


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------
def check_sense(sense):
    if sense not in SENSES:
        raise ValueError(f"sense '{sense}' is not one of {SENSES}")


def check_lengths(time, *waves):
    if any(len(wave) != len(time) for wave in waves):
        raise RecordError(f"the waves hold {[len(wave) for wave in waves]} points "
                          f"against {len(time)} time points")


def crossing(time, values, index, level):
    """Time where values pass level between points index and index + 1."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, values, index, moment):
    """Value at moment, which lies between points index and index + 1."""
    share = (moment - time[index]) / (time[index + 1] - time[index])
    return values[index] + share * (values[index + 1] - values[index])


def reset_edges(time, a):
    """Times where A passes its mid level, with the sense of the diode that
    carries the reset: "hi" on a rising edge, "lo" on a falling one.

    A value exactly on the mid level counts to the upper side.
    """
    check_lengths(time, a)
    middle = (min(a) + max(a)) / 2
    edges = []
    for index in range(len(time) - 1):
        before, after = a[index], a[index + 1]
        if before < middle <= after:
            edges.append((crossing(time, a, index, middle), "hi"))
        elif before >= middle > after:
            edges.append((crossing(time, a, index, middle), "lo"))
    if not edges:
        raise RecordError(f"A never passes its mid level of {middle:.4g} V, so the record "
                          f"holds no reset edge")
    return edges


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------
def releases(time, a, gate, off_level, sense):
    """(edge, seconds) from every reset edge that the diode of sense carries
    until its gate is back at off_level.

    The gate must leave its off level after the edge and then return.  A
    gate that never leaves releases in 0, and one that is still away at the
    next edge of either sign or at the end of the record reports the time to
    that point.
    """
    check_sense(sense)
    check_lengths(time, a, gate)
    if sense == "hi":
        def is_off(value):
            return value >= off_level
    else:
        def is_off(value):
            return value <= off_level

    edges = reset_edges(time, a)
    own = [edge for edge, edge_sense in edges if edge_sense == sense]
    if not own:
        raise RecordError(f"A has {len(edges)} reset edges, none of them a {RESET[sense]} reset")

    found = []
    for edge in own:
        if time[-1] - edge < TAIL_S:
            raise RecordError(f"the record ends {1e6 * (time[-1] - edge):.3f} us after the "
                              f"{RESET[sense]} reset edge at {edge:.9g} s, under "
                              f"{1e6 * TAIL_S:g} us")
        later = [other for other, _ in edges if other > edge]
        bound = later[0] if later else time[-1]

        released = None
        away = False
        for index in range(bisect.bisect_right(time, edge), len(time)):
            if time[index] > bound:
                break
            if not away:
                away = not is_off(gate[index])
            elif is_off(gate[index]):
                released = crossing(time, gate, index - 1, off_level)
                break
        if released is None:
            released = bound if away else edge
        found.append((edge, released - edge))
    return found


def release(time, a, gate, off_level, sense):
    """Longest release over the record, in seconds."""
    return max(seconds for _, seconds in releases(time, a, gate, off_level, sense))


# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------
@dataclass
class Conduction:
    """One stretch of forward current above CONDUCTING_A.

    first and last are the points above the level.  start and end are the
    interpolated passes through the level, or the ends of the record for a
    stretch that the record cuts (complete is then false).
    """
    first:    int
    last:     int
    start:    float
    end:      float
    complete: bool


def conductions(time, current):
    """Every stretch of forward current above CONDUCTING_A, in time order."""
    check_lengths(time, current)
    found = []
    index = 0
    while index < len(time):
        if current[index] <= CONDUCTING_A:
            index += 1
            continue
        first = index
        while index + 1 < len(time) and current[index + 1] > CONDUCTING_A:
            index += 1
        last = index
        cut_start = first == 0
        cut_end = last == len(time) - 1
        start = time[0] if cut_start else crossing(time, current, first - 1, CONDUCTING_A)
        end = time[-1] if cut_end else crossing(time, current, last, CONDUCTING_A)
        found.append(Conduction(first, last, start, end, not (cut_start or cut_end)))
        index += 1
    return found


def charge(time, current, conduction):
    """Integral of the forward current over one complete conduction, in C."""
    points = [(conduction.start, CONDUCTING_A)]
    points += [(time[index], current[index])
               for index in range(conduction.first, conduction.last + 1)]
    points.append((conduction.end, CONDUCTING_A))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2
               for earlier, later in zip(points, points[1:]))


def sorted_conductions(time, current, a, sense):
    """Complete conductions of the diode of sense, sorted by the nearest
    reset edge.

    Returns the deliveries, the reset conduction of every edge the diode
    carries as (edge, conductions), and the conductions that follow the
    edges of the other sign.  An interval counts to an edge when it starts
    less than RESET_S from it, before or after, because the reset
    conduction starts during A's edge, a few ns before A passes its mid
    level.  An edge whose reset conduction the record cuts is left out.
    """
    check_sense(sense)
    check_lengths(time, current, a)
    edges = reset_edges(time, a)
    stretches = conductions(time, current)

    def near(edge):
        return [stretch for stretch in stretches if abs(stretch.start - edge) < RESET_S]

    resets = []
    others = []
    for edge, edge_sense in edges:
        close = near(edge)
        if not all(stretch.complete for stretch in close):
            continue
        if edge_sense == sense:
            resets.append((edge, close))
        else:
            others += close

    deliveries = [stretch for stretch in stretches if stretch.complete
                  and all(abs(stretch.start - edge) >= RESET_S for edge, _ in edges)]
    return deliveries, resets, others


# ----------------------------------------------------------------------------
# Gate reversal
# ----------------------------------------------------------------------------
def turn_on_end(gate, first, last, sense):
    """Index where the gate first settles after moving towards on, from first.

    The gate may still be rising after the current has peaked, as it does
    in the reset conduction, so the window starts at the first on extreme
    from which the gate retreats by more than TURN_ON_V.
    """
    extreme = first
    for index in range(first, last + 1):
        towards_on = gate[index] - gate[extreme] if sense == "lo" else gate[extreme] - gate[index]
        if towards_on > 0:
            extreme = index
        elif -towards_on > TURN_ON_V:
            break
    return extreme


def reversal(time, current, gate, conduction, sense):
    """Largest move of the gate back towards on, after a move towards off,
    from the end of turn-on to the end of one complete conduction, in V.

    The end of turn-on is the first on extreme of the gate from the current's
    maximum.  D2's gate is on high and D1's on low.
    """
    check_sense(sense)
    peak = max(range(conduction.first, conduction.last + 1), key=lambda index: current[index])
    start = turn_on_end(gate, peak, conduction.last, sense)
    values = list(gate[start:conduction.last + 1])
    values.append(value_at(time, gate, conduction.last, conduction.end))

    largest = 0.0
    extreme = values[0]
    for value in values:
        if sense == "lo":
            extreme = min(extreme, value)
            largest = max(largest, value - extreme)
        else:
            extreme = max(extreme, value)
            largest = max(largest, extreme - value)
    return largest


def worst_reversal(time, current, gate, sense):
    """(volts, conduction) of the largest reversal over the complete
    conductions of the record, reset conduction included."""
    check_lengths(time, current, gate)
    complete = [stretch for stretch in conductions(time, current) if stretch.complete]
    if not complete:
        raise RecordError(f"the forward current never passes {1e6 * CONDUCTING_A:g} uA and "
                          f"back within the record, so the diode never delivers")
    return max(((reversal(time, current, gate, stretch, sense), stretch) for stretch in complete),
               key=lambda pair: pair[0])
