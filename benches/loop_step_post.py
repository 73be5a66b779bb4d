# ============================================================================
# loop_step_post.py   Phase margin of the active diodes from B's step
# ============================================================================

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.ctrl_post import RecordError  # noqa: E402
from benches.ctrl_post import read_record as read_wrdata  # noqa: E402

RECORDS    = ("lo_1u", "lo_10u", "hi_1u", "hi_10u")
MIN_POINTS = 10
EDGE_LEVEL = 0.5

# B must stay within this share of its change over the last fifth of the
# time before the step and over the last fifth after it
SETTLED = 0.05

# An overshoot under this share of the change counts as none.  The
# responses without ringing at tt passed their final value by some 1e-7 of
# the change, which is the resolution of the printed record.
OVERSHOOT_FLOOR = 1e-3

# A swing of B across its final value under this share of the change is
# not counted as a lobe of the ringing.  Over the last fifth of the time
# after the step B stayed within 2e-6 of the change of its final value at
# tt with CP from 5 nF to 100 nF.
RING_FLOOR = 1e-4

# Damping ratio 1, the least damping without ringing or overshoot
CRITICAL = 1.0




# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def read_record(path):
    """Columns of time, B and EDGE from a wrdata record of v(b) and v(edge)."""
    columns = read_wrdata(path, 2)
    if len(columns[0]) < MIN_POINTS:
        raise RecordError(f"{path}: {len(columns[0])} points, at least {MIN_POINTS} are needed")
    return columns


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
def step_point(edge):
    """Index of the last point before EDGE first rises through its middle."""
    if not (edge[0] < EDGE_LEVEL < edge[-1]):
        raise RecordError(f"EDGE runs from {edge[0]:.4g} V to {edge[-1]:.4g} V, so the step "
                          f"never happens")
    return next(index for index in range(len(edge) - 1)
                if edge[index] < EDGE_LEVEL <= edge[index + 1])


def settled_step(times, b, edge):
    """Index of the step, B before it and B's final value.

    B before the step is its value at the last point before EDGE's middle,
    and its final value the last point.  A record in which B still moves
    before the step or at the end is refused, because both values would be
    wrong.
    """
    index = step_point(edge)
    start = times[index]
    before = b[index]
    final = b[-1]
    change = final - before
    if change == 0:
        raise RecordError("B does not move after the step")

    quiet = start - (start - times[0]) / 5
    early = [value for time, value in zip(times, b) if quiet <= time <= start]
    late = [value for time, value in zip(times, b) if time >= times[-1] - (times[-1] - start) / 5]
    for name, window, level in (("before the step", early, before), ("at the end", late, final)):
        drift = max(abs(value - level) for value in window)
        if drift > SETTLED * abs(change):
            raise RecordError(f"B moves by {1e6 * drift:.3f} uV {name}, over {SETTLED:.0%} of its "
                              f"change of {1e6 * change:.3f} uV")
    return index, before, final


def overshoot(times, b, edge):
    """Overshoot of B past its final change, as a fraction, and the change in V.

    An overshoot under OVERSHOOT_FLOOR reads 0.
    """
    index, before, final = settled_step(times, b, edge)
    change = final - before
    excursion = max((value - before) / change for value in b[index + 1:])
    fraction = excursion - 1
    return (fraction if fraction >= OVERSHOOT_FLOOR else 0.0), change


def lobes(times, b, edge):
    """Largest deviation of B from its final value in each swing after the step.

    The first lobe is B's approach from its value before the step.  B opens
    a new lobe once it lies RING_FLOOR of the change past the final value on
    the other side, so that a lobe of the size of the record's resolution
    cannot split a swing in two.
    """
    index, before, final = settled_step(times, b, edge)
    floor = RING_FLOOR * abs(final - before)
    found = [before - final]
    for value in b[index + 1:]:
        deviation = value - final
        if (deviation > 0) == (found[-1] > 0):
            if abs(deviation) > abs(found[-1]):
                found[-1] = deviation
        elif abs(deviation) >= floor:
            found.append(deviation)
    return found


def decrement(times, b, edge):
    """Ratio of the fourth lobe to the third, or None with fewer lobes.

    The second lobe, B's first excursion past its final value, is left out
    because it also holds B's ramp on CP before the loop acts, which the
    later lobes of the free ringing do not.
    """
    found = lobes(times, b, edge)
    if len(found) < 4:
        return None
    ratio = abs(found[3] / found[2])
    if ratio >= 1:
        raise RecordError(f"the ringing of B grows by {ratio:.3f} each half period, so the loop "
                          f"is not damped")
    return ratio


def damping(fraction):
    """Damping ratio of the second-order step with this overshoot, 1 without one.

    The same fraction is the ratio of successive extremes of the ringing.
    """
    if fraction <= 0:
        return CRITICAL
    if fraction >= 1:
        raise RecordError(f"an overshoot of {100 * fraction:.1f} % is not that of a damped "
                          f"second-order loop")
    logarithm = math.log(fraction)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the second-order loop with damping ratio zeta."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                        - 2 * zeta ** 2)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(columns, name):
    """Lines 'name = value' of one record.

    Without overshoot, or with fewer than four lobes, the phase margin is
    the bound at zeta = 1, 76.3 deg, and the figure overshoot or rings
    reads 0.
    """
    fraction, change = overshoot(*columns)
    zeta = damping(fraction)
    ratio = decrement(*columns)
    ring_zeta = CRITICAL if ratio is None else damping(ratio)
    return [f"step_{name}_change_uv = {1e6 * change:.4f}",
            f"step_{name}_os_pct = {100 * fraction:.4f}",
            f"step_{name}_overshoot = {1 if fraction > 0 else 0:d}",
            f"step_{name}_zeta = {zeta:.4f}",
            f"step_{name}_pm_deg = {phase_margin(zeta):.3f}",
            f"step_{name}_rings = {0 if ratio is None else 1:d}",
            f"step_{name}_ring_zeta = {ring_zeta:.4f}",
            f"step_{name}_ring_pm_deg = {phase_margin(ring_zeta):.3f}"]


def main(folder):
    status = 0
    for name in RECORDS:
        try:
            lines = figures(read_record(Path(folder) / f"step_{name}.dat"), name)
        except RecordError as error:
            print(f"loop_step_post: step_{name}: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
