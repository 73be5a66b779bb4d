# ============================================================================
# adiode_post.py   Turn-off voltage of the active diodes from the sweep
# ============================================================================

import math
import os
import sys
from pathlib import Path

# Turn-off is where the pass current falls through this level
TURN_OFF_A = 100e-9

# Record file, turn-off figure, sign from the swept VB to the pin voltage
# across the diode, and figures of the other vectors at the turn-off point
RECORDS = [("adiode_lo.dat", "vos_lo_mv", -1.0, ("vd1_lo_v", "vd2_lo_v")),
           ("adiode_hi.dat", "vos_hi_mv", -1.0, ("vd1_hi_v", "vd2_hi_v"))]


class RecordError(ValueError):
    pass


def read_record(path, vectors):
    """Rows of swept voltage and vector values from a wrdata file.

    wrdata writes the scale before every vector, so a row holds 2 x vectors
    columns and every scale column must agree.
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
        scales = numbers[0::2]
        if any(scale != scales[0] for scale in scales):
            raise RecordError(f"{path}:{number}: the scale columns differ")
        rows.append([scales[0]] + numbers[1::2])
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} points, at least 2 are needed")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: the swept voltage does not rise at every point")
    return rows


def turn_off(rows, level=TURN_OFF_A):
    """Swept voltage where the current (column 1) first falls through level,
    interpolated between the two points around it, then the current and the
    other vectors at the last point that still conducts.

    The other vectors are not interpolated, because the point after the
    turn-off can be a transient state of the op-amp's output swing."""
    if rows[0][1] < level:
        raise RecordError(f"the diode carries {rows[0][1]:.3g} A at the start of the sweep, "
                          f"under {level:.3g} A, so it never conducts")
    for before, after in zip(rows, rows[1:]):
        if before[1] >= level > after[1]:
            share = (before[1] - level) / (before[1] - after[1])
            return [before[0] + share * (after[0] - before[0])] + before[1:]
    raise RecordError(f"the current never falls under {level:.3g} A, so the diode never turns off")


def figures(rows, name, sign, others):
    point = turn_off(rows)
    lines = [f"{name} = {sign * 1e3 * point[0]:.6f}"]
    lines += [f"{other} = {value:.6f}" for other, value in zip(others, point[2:])]
    return lines


def main(folder):
    status = 0
    for file_name, name, sign, others in RECORDS:
        try:
            rows = read_record(Path(folder) / file_name, 1 + len(others))
            print("\n".join(figures(rows, name, sign, others)))
        except RecordError as error:
            print(f"adiode_post: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
