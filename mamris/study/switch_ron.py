# ============================================================================
# switch_ron.py   On-resistance of one bare switch finger
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

from benches.signoff_sim import ROOT, SimError, Where, pick, simulate
from mamris.primitives.params import RingMosParams
from mamris.primitives.schematic import ring_mos_module, spice_text

# ----------------------------------------------------------------------------
# Fingers and conditions
# ----------------------------------------------------------------------------
FINGER_UM   = 10.0
LENGTH_UM   = {"n": 0.45, "p": 0.40}
ROW         = {"n": "bare_ron_n", "p": "bare_ron_p"}
CORNERS     = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
GATE_DRIVES = [1.03, 1.2, 1.4]
LIMIT_OHM   = 200.0

CONFIG = ROOT / "signoff" / "switch_study.toml"
BENCH  = "bare"
FOLDER = ROOT / "build" / "study" / "switch_ron"


class StudyError(ValueError):
    pass


def finger_cell(polarity):
    return RingMosParams(f"bare_{polarity}", polarity, FINGER_UM, LENGTH_UM[polarity])


def write_cells(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for polarity in LENGTH_UM:
        params = finger_cell(polarity)
        (folder / f"{params.name}.spice").write_text(spice_text(ring_mos_module(params)))


def defines(folder):
    folder = Path(folder).resolve()
    if not folder.is_relative_to(ROOT):
        raise StudyError(f"{folder} is outside the project; signoff reads paths from {ROOT}")
    return {"folder": folder.relative_to(ROOT).as_posix()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def finger_ron(folder, corners=CORNERS, drives=GATE_DRIVES, jobs=2):
    """On-resistance of one finger, Ohm, by (polarity, corner, gate drive)."""
    write_cells(folder)
    values = {}
    for corner in corners:
        rows = simulate(CONFIG, BENCH, Path(folder) / "runs" / corner, corner=corner,
                        schematic=True, samples=0, at={"vdd": drives},
                        defines=defines(folder), jobs=jobs)
        for polarity, name in ROW.items():
            row = pick(rows, name, "Ohm", "schematic")
            for drive in drives:
                values[(polarity, corner, drive)] = row.value(Where.of(corner, vdd=drive))
    return values


# ----------------------------------------------------------------------------
# Worst point and finger count
# ----------------------------------------------------------------------------
def worst(values, polarity, drive):
    """Corner and value of the largest on-resistance at one gate drive."""
    found = [(ohm, corner) for (kind, corner, level), ohm in values.items()
             if kind == polarity and math.isclose(level, drive)]
    if not found:
        raise StudyError(f"no {polarity} finger value at a gate drive of {drive:g} V")
    for ohm, corner in found:
        if not isinstance(ohm, (int, float)) or not math.isfinite(ohm) or ohm <= 0:
            raise StudyError(f"{polarity} finger at {corner}, {drive:g} V: '{ohm}' is not a "
                             f"positive resistance")
    ohm, corner = max(found)
    return corner, ohm


def fingers_needed(finger_ohm, limit_ohm=LIMIT_OHM):
    """Whole fingers in parallel that bring one finger's resistance under the limit."""
    if not math.isfinite(finger_ohm) or finger_ohm <= 0:
        raise StudyError(f"'{finger_ohm}' is not a positive resistance")
    return max(1, math.ceil(finger_ohm / limit_ohm - 1e-9))


def table(values, drives=GATE_DRIVES):
    lines = [f"{'type':<5} {'drive':>6} {'worst':>8} {'Ohm/10um':>9} {'fingers':>8} {'Ohm':>7}"]
    for polarity in LENGTH_UM:
        for drive in drives:
            corner, ohm = worst(values, polarity, drive)
            count = fingers_needed(ohm)
            lines.append(f"{polarity:<5} {drive:>6.2f} {corner:>8} {ohm:>9.1f} {count:>8d} "
                         f"{ohm / count:>7.1f}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="On-resistance of a bare switch finger")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    args = parser.parse_args(argv)

    try:
        lines = table(finger_ron(Path(args.out), jobs=args.jobs))
    except (SimError, StudyError) as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
