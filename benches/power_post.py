# ============================================================================
# power_post.py   Efficiency, reverse charge and edge figures of pzrect
# ============================================================================

import math
import os
import sys
from pathlib import Path

# signoff runs this file from the project root, which puts only benches/ on
# the path, so the root is added for the benches package.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.gate_figures import (SENSES, check_lengths, crossing, read_levels,  # noqa: E402
                                  release, reset_edges)
from benches.ctrl_post import RecordError, print_figures, read_record  # noqa: E402
from benches.stress import Netlist, read_raw, vmax  # noqa: E402

# ----------------------------------------------------------------------------
# Source and figure constants
# ----------------------------------------------------------------------------
IP     = 45e-6
CP     = 25e-9
FREQ   = 200.0
PMAX_W = IP ** 2 / (2 * math.pi ** 2 * FREQ * CP)

# B below this after a reset edge counts against D2's takeover
D2_LEVEL_V = -0.3

# A reset edge starts a few ns before A passes mid-rail
EDGE_LEAD_S = 1e-6

# CLK counts as settled this long after its last pass through mid-rail
CLK_SETTLE_S = 50e-6

# CLK within this share of the supply from a rail counts as at the rail
CLK_RAIL = 0.1

# Quiet time that a baseline needs
QUIET_MIN_S = 100e-6

RECORD  = "power_post.dat"
LEVELS  = "power_levels.txt"
RAW     = "power_all.raw"
CELLS   = "cells.spice"
DECK    = "run.sp"
CELL    = "pzrect"
VECTORS = ("a", "b", "vsup", "i_sup", "i_rect", "g1", "g2", "clk")
LEVEL_NAMES = ("rl", "vrect_v", "g1_off_v", "g2_off_v")


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------
def integral(time, values):
    check_lengths(time, values)
    if len(time) < 2:
        raise RecordError(f"{len(time)} points, at least 2 are needed")
    return sum((time[index + 1] - time[index]) * (values[index] + values[index + 1]) / 2
               for index in range(len(time) - 1))


def mean(time, values):
    return integral(time, values) / (time[-1] - time[0])


def power_w(time, volts, amps):
    """Mean of V I over the record, positive into the held source."""
    check_lengths(time, volts, amps)
    return mean(time, [volt * amp for volt, amp in zip(volts, amps)])


def eff_pct(power):
    return 100 * power / PMAX_W


def settle_pct(power, vrect, rl):
    """Power against V^2/RL, in % of V^2/RL."""
    if vrect <= 0 or rl <= 0:
        raise RecordError(f"VRECT {vrect:.4g} V and RL {rl:.4g} Ohm must be positive")
    load = vrect ** 2 / rl
    return 100 * abs(power - load) / load


# ----------------------------------------------------------------------------
# Level passes
# ----------------------------------------------------------------------------
def passes(time, values, level):
    """Times where values change sides of level.  A value exactly on the
    level counts to the upper side, as in the reset edges."""
    check_lengths(time, values)
    found = []
    for index in range(len(time) - 1):
        before, after = values[index] >= level, values[index + 1] >= level
        if before != after:
            if values[index] == level:
                found.append(time[index])
            else:
                found.append(crossing(time, values, index, level))
    return found


# ----------------------------------------------------------------------------
# Quiet windows and reverse charge
# ----------------------------------------------------------------------------
def quiet_mask(time, g1, g2, clk, vdd, off_levels):
    """Points where both pass gates sit at their off level and CLK is at a
    rail, at least CLK_SETTLE_S after its last pass through mid-rail.

    D1's gate is off high and D2's off low.
    """
    check_lengths(time, g1, g2, clk)
    if vdd <= 0:
        raise RecordError(f"the supply is {vdd:.4g} V")
    middle = vdd / 2
    edges = passes(time, clk, middle)
    mask = []
    for index, moment in enumerate(time):
        settled = all(not 0 <= moment - edge < CLK_SETTLE_S for edge in edges)
        at_rail = min(clk[index], vdd - clk[index]) <= CLK_RAIL * vdd
        off = g1[index] >= off_levels["hi"] and g2[index] <= off_levels["lo"]
        mask.append(settled and at_rail and off)
    return mask


def quiet_mean(time, values, mask):
    """Mean of values over the intervals whose both ends are quiet."""
    check_lengths(time, values, mask)
    span = total = 0.0
    for index in range(len(time) - 1):
        if mask[index] and mask[index + 1]:
            step = time[index + 1] - time[index]
            span += step
            total += step * (values[index] + values[index + 1]) / 2
    if span < QUIET_MIN_S:
        raise RecordError(f"the record holds {1e6 * span:.3f} us with both diodes off and CLK "
                          f"settled, under {1e6 * QUIET_MIN_S:g} us")
    return total / span


def reverse_pct(time, forward, baseline):
    """Negative part of forward - baseline over its positive part, in %.

    forward is the current out of the block into the held VRECT.
    """
    check_lengths(time, forward)
    net = [value - baseline for value in forward]
    positive = integral(time, [max(value, 0.0) for value in net])
    negative = integral(time, [max(-value, 0.0) for value in net])
    if positive <= 0:
        raise RecordError("no forward charge reaches VRECT")
    return 100 * negative / positive


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def resets(time, a, vrect, cycles=1):
    """Passes of A through VRECT/2 per transducer cycle."""
    check_lengths(time, a)
    if cycles <= 0:
        raise RecordError(f"{cycles} cycles")
    return len(passes(time, a, vrect / 2)) / cycles


def below(time, values, level, start, stop):
    """Time that values spend under level between start and stop."""
    total = 0.0
    for index in range(len(time) - 1):
        left, right = time[index], time[index + 1]
        if right <= start or left >= stop:
            continue
        low, high = max(left, start), min(right, stop)
        if high <= low:
            continue
        first = values[index] + (values[index + 1] - values[index]) * (low - left) / (right - left)
        last = values[index] + (values[index + 1] - values[index]) * (high - left) / (right - left)
        depth_first, depth_last = level - first, level - last
        if depth_first >= 0 and depth_last >= 0:
            total += high - low
        elif depth_first > 0 or depth_last > 0:
            share = max(depth_first, depth_last) / abs(depth_first - depth_last)
            total += share * (high - low)
    return total


def d2_late_s(time, a, b):
    """Longest time that B spends under D2_LEVEL_V from a reset edge to the
    next edge or the end of the record."""
    check_lengths(time, a, b)
    edges = [edge for edge, _ in reset_edges(time, a)]
    bounds = edges[1:] + [time[-1]]
    return max(below(time, b, D2_LEVEL_V, edge - EDGE_LEAD_S, bound)
               for edge, bound in zip(edges, bounds))


def release_s(time, a, gates, off_levels):
    """Longest release of either diode, from the tested release figure."""
    return max(release(time, a, gates[sense], off_levels[sense], sense) for sense in SENSES)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
class Record:
    """Measured cycle of the second run, with its levels."""

    def __init__(self, folder):
        folder = Path(folder)
        columns = read_record(folder / RECORD, len(VECTORS))
        self.time = columns[0]
        for name, column in zip(VECTORS, columns[1:]):
            setattr(self, name, column)
        levels = read_levels(folder / LEVELS, LEVEL_NAMES)
        self.rl = levels["rl"]
        self.vrect = levels["vrect_v"]
        self.off = {"hi": levels["g1_off_v"], "lo": levels["g2_off_v"]}
        self.gates = {"hi": self.g1, "lo": self.g2}
        self.forward = [-value for value in self.i_rect]

    def power(self):
        return power_w(self.time, self.vsup, self.i_sup)

    def baseline(self):
        mask = quiet_mask(self.time, self.g1, self.g2, self.clk, self.vrect, self.off)
        return quiet_mean(self.time, self.forward, mask)


def stress(folder):
    """vmax over the devices of pzrect in the run's own netlist and raw file."""
    folder = Path(folder)
    for name in (CELLS, DECK):
        if not (folder / name).is_file():
            raise RecordError(f"{folder / name} is missing")
    netlist = Netlist((folder / CELLS).read_text() + "\n" + (folder / DECK).read_text())
    return vmax(netlist.devices(CELL), read_raw(folder / RAW))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
FIGURES = [("eff_pct",       lambda record: eff_pct(record.power()),                      "{:.4f}"),
           ("pout_uw",       lambda record: 1e6 * record.power(),                         "{:.5f}"),
           ("settle_pct",    lambda record: settle_pct(record.power(), record.vrect,
                                                       record.rl),                        "{:.4f}"),
           ("iq_rect_ua",    lambda record: -1e6 * record.baseline(),                     "{:.5f}"),
           ("reverse_pct",   lambda record: reverse_pct(record.time, record.forward,
                                                        record.baseline()),               "{:.5f}"),
           ("resets",        lambda record: resets(record.time, record.a, record.vrect),  "{:g}"),
           ("d2_late_us",    lambda record: 1e6 * d2_late_s(record.time, record.a,
                                                            record.b),                    "{:.5f}"),
           ("release_us",    lambda record: 1e6 * release_s(record.time, record.a,
                                                            record.gates, record.off),    "{:.4f}")]


def main(folder):
    """Exit 1 on a missing or garbled record; an undefined figure is left
    out with its reason, so that its row fails as not measured.  The raw
    file is deleted in every case, because it holds every node of the run."""
    try:
        try:
            record = Record(folder)
        except RecordError as error:
            print(f"power_post: {error}", file=sys.stderr)
            return 1
        print_figures("power_post", FIGURES, record)
        try:
            volts, device, first, second = stress(folder)
            print(f"vmax_v = {volts:.5f}")
            print(f"power_post: vmax across {device} between {first} and {second}",
                  file=sys.stderr)
        except RecordError as error:
            print(f"power_post: vmax_v: {error}", file=sys.stderr)
    finally:
        raw = Path(folder) / RAW
        if raw.is_file():
            raw.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
