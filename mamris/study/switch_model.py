# ============================================================================
# switch_model.py   Switch-level rectifier against eq. (6)
# ============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.signoff_sim import ROOT, SimError, Where, pick, simulate
from mamris.study.sizing import SOURCE, power_eq6, vrect_at

# ----------------------------------------------------------------------------
# Loads and limits
# ----------------------------------------------------------------------------
LOADS           = [15e3 + 5e3 * step for step in range(38)]
LIMIT_PCT       = 10.0
NO_RP_LOADS     = [15e3, 100e3, 200e3, 300e3, 400e3]
NO_RP_LIMIT_PCT = 3.0
RP_OPEN         = 1e12
LOAD_RANGE      = (80e3, 120e3)

# VRECT of the plan's switch-level run with RP, and its deviation at 200 kOhm
PLAN_VRECT      = {80e3: 1.231, 100e3: 1.381, 120e3: 1.502}
PLAN_WORST      = (200e3, -8.9)

CONFIG = ROOT / "signoff" / "swmodel_study.toml"
BENCH  = "loadline"
CORNER = "tt"
FOLDER = ROOT / "build" / "study" / "switch_model"

# Field, values.csv row and unit of each figure of the bench
FIGURES = [
    ("vrect",     "loadline_vrect",     "V"),
    ("pout_uw",   "loadline_pout",      "uW"),
    ("residual",  "loadline_residual",  "%"),
    ("steps",     "loadline_steps",     "count"),
    ("converged", "loadline_converged", "flag"),
]

COLUMNS = ["rl_ohm", "vrect_model_v", "vrect_eq6_v", "power_model_uw", "power_eq6_uw",
           "deviation_pct"]


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    rl:        float
    vrect:     float
    pout_uw:   float
    residual:  float
    steps:     float
    converged: float


@dataclass(frozen=True)
class Comparison:
    rl:             float
    vrect_model:    float
    vrect_eq6:      float
    power_model_uw: float
    power_eq6_uw:   float
    deviation_pct:  float


# ----------------------------------------------------------------------------
# Reading the bench rows
# ----------------------------------------------------------------------------
def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_point(rows, rl, **held):
    """Figures of one load, checked for a converged search."""
    where = Where.of(CORNER, rl=rl, **held)
    values = {}
    for field, name, unit in FIGURES:
        try:
            values[field] = pick(rows, name, unit, "schematic").value(where)
        except SimError as error:
            raise StudyError(f"RL {rl / 1e3:g} kOhm: {error}") from None
        if not number(values[field]):
            raise StudyError(f"RL {rl / 1e3:g} kOhm: {name} is '{values[field]}', not a number")
    point = Point(rl, **values)

    if point.converged not in (0, 1):
        raise StudyError(f"RL {rl / 1e3:g} kOhm: converged is {point.converged:g}, not 0 or 1")
    if point.steps < 1 or point.steps != round(point.steps):
        raise StudyError(f"RL {rl / 1e3:g} kOhm: {point.steps:g} steps is not a whole count")
    if point.converged != 1:
        raise StudyError(f"RL {rl / 1e3:g} kOhm: the load-line search did not converge in "
                         f"{point.steps:g} steps, {point.residual:.3g} % off V^2/RL")
    if point.vrect <= 0 or point.pout_uw <= 0:
        raise StudyError(f"RL {rl / 1e3:g} kOhm: VRECT {point.vrect:g} V and power "
                         f"{point.pout_uw:g} uW must both be positive")
    return point


def read_points(rows, loads, **held):
    return [read_point(rows, rl, **held) for rl in loads]


# ----------------------------------------------------------------------------
# Comparison with eq. (6)
# ----------------------------------------------------------------------------
def compare(points, source=SOURCE):
    found = []
    for point in points:
        eq6_uw = 1e6 * power_eq6(point.rl, source)
        found.append(Comparison(point.rl, point.vrect, vrect_at(point.rl, source), point.pout_uw,
                                eq6_uw, 100 * (point.pout_uw - eq6_uw) / eq6_uw))
    return found


def worst(comparisons):
    """The comparison of the largest deviation from eq. (6)."""
    if not comparisons:
        raise StudyError("no point to compare")
    for comparison in comparisons:
        if not number(comparison.deviation_pct):
            raise StudyError(f"RL {comparison.rl / 1e3:g} kOhm: deviation "
                             f"'{comparison.deviation_pct}' is not a number")
    return max(comparisons, key=lambda comparison: (abs(comparison.deviation_pct), comparison.rl))


def check(comparisons, limit_pct):
    """Worst comparison, refused past the limit."""
    found = worst(comparisons)
    if abs(found.deviation_pct) > limit_pct:
        raise StudyError(f"RL {found.rl / 1e3:g} kOhm: the model is {found.deviation_pct:+.2f} % "
                         f"off eq. (6), past {limit_pct:g} %")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sweep(folder, loads=LOADS, jobs=2, rp=None):
    """Comparisons of the model with eq. (6) over the loads."""
    held = {} if rp is None else {"rp": rp}
    at = {"rl": loads, **{name: [value] for name, value in held.items()}}
    rows = simulate(CONFIG, BENCH, folder, corner=CORNER, schematic=True, samples=0, at=at,
                    jobs=jobs)
    return compare(read_points(rows, loads, **held))


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write_csv(comparisons, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for item in comparisons:
            writer.writerow([f"{item.rl:.0f}", f"{item.vrect_model:.5f}", f"{item.vrect_eq6:.5f}",
                             f"{item.power_model_uw:.4f}", f"{item.power_eq6_uw:.4f}",
                             f"{item.deviation_pct:.3f}"])


def table(comparisons):
    lines = [f"{'RL kOhm':>8} {'VRECT V':>8} {'eq.6 V':>8} {'P uW':>8} {'eq.6 uW':>8} {'dev %':>7}"]
    for item in comparisons:
        lines.append(f"{item.rl / 1e3:>8.0f} {item.vrect_model:>8.4f} {item.vrect_eq6:>8.4f} "
                     f"{item.power_model_uw:>8.3f} {item.power_eq6_uw:>8.3f} "
                     f"{item.deviation_pct:>+7.2f}")
    return lines


def plan_lines(comparisons):
    """VRECT and the 200 kOhm deviation beside the plan's figures."""
    by_load = {item.rl: item for item in comparisons}
    lines = [f"{'RL kOhm':>8} {'VRECT V':>8} {'plan V':>8} {'diff %':>7}"]
    for rl, planned in PLAN_VRECT.items():
        if rl in by_load:
            model = by_load[rl].vrect_model
            lines.append(f"{rl / 1e3:>8.0f} {model:>8.4f} {planned:>8.3f} "
                         f"{100 * (model - planned) / planned:>+7.2f}")
    rl, planned = PLAN_WORST
    if rl in by_load:
        lines.append(f"deviation at {rl / 1e3:g} kOhm {by_load[rl].deviation_pct:+.2f} %, "
                     f"plan {planned:+.1f} %")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Switch-level rectifier against eq. (6)")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        with_rp = sweep(out / "runs" / "rp", LOADS, args.jobs)
        write_csv(with_rp, out / "sweep.csv")
        without_rp = sweep(out / "runs" / "no_rp", NO_RP_LOADS, args.jobs, rp=RP_OPEN)
        write_csv(without_rp, out / "no_rp.csv")
    except (SimError, StudyError) as error:
        print(f"switch_model: {error}", file=sys.stderr)
        return 1

    print(f"Model with RP {SOURCE.rp / 1e6:g} MOhm against eq. (6)")
    print("\n".join(table(with_rp)))
    print()
    print(f"Without RP (rp {RP_OPEN:g} Ohm)")
    print("\n".join(table(without_rp)))
    print()
    print("Against the plan's switch-level run")
    print("\n".join(plan_lines(with_rp)))
    print()

    status = 0
    for name, found, limit_pct in (("with RP", with_rp, LIMIT_PCT),
                                   ("without RP", without_rp, NO_RP_LIMIT_PCT)):
        try:
            item = check(found, limit_pct)
            print(f"{name}: worst {item.deviation_pct:+.2f} % at {item.rl / 1e3:g} kOhm, "
                  f"within {limit_pct:g} %")
        except StudyError as error:
            print(f"switch_model: {name}: {error}", file=sys.stderr)
            status = 1
    print(f"wrote {out / 'sweep.csv'} and {out / 'no_rp.csv'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
