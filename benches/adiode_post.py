# ============================================================================
# adiode_post.py   Turn-off voltage of the active diodes from the sweep
# ============================================================================

import math
import os
import sys
from pathlib import Path

# Forward current that counts as conduction, and the band around zero that
# counts as off
CONDUCTING_A = 10e-6
OFF_BAND_A   = 100e-9

# Record file, turn-off figure, and figures of the other vectors at the
# turn-off point
RECORDS = [("adiode_lo.dat", "vos_lo_mv", ("vd1_lo_v", "vd2_lo_v")),
           ("adiode_hi.dat", "vos_hi_mv", ("vd1_hi_v", "vd2_hi_v"))]


class RecordError(ValueError):
    pass


def read_record(path, vectors):
    """Rows of swept voltage, pin current, pin voltage and the other vectors.

    wrdata writes the scale before every vector, so a row holds 2 x vectors
    columns and every scale column must agree.  The pin voltage must fall at
    every point, from a forward drop to a reverse one.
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
    if any(later[2] >= earlier[2] for earlier, later in zip(rows, rows[1:])):
        raise RecordError(f"{path}: the pin voltage does not fall at every point")
    if not rows[0][2] > 0 > rows[-1][2]:
        raise RecordError(f"{path}: the pin voltage runs from {1e3 * rows[0][2]:.3f} mV to "
                          f"{1e3 * rows[-1][2]:.3f} mV, not from a forward drop into a reverse one")
    return rows


def turn_off(rows):
    """Pin voltage after which the current (column 1) stays within OFF_BAND_A
    of zero, then the other vectors, and a note when the reverse end stands in.

    The pin voltage is interpolated at the band edge between the last point
    outside the band and the next one.  The other vectors are those of the
    last point outside the band, because the point after the turn-off can be
    a transient state of the op-amp's output swing.  A diode whose forward
    current never exceeds CONDUCTING_A, or that still conducts at the last
    point, reports the pin voltage and vectors of the last point.
    """
    end = [rows[-1][2]] + rows[-1][3:]
    peak = max(row[1] for row in rows)
    if peak <= CONDUCTING_A:
        return end, (f"the forward current peaks at {peak:.3g} A, not above {CONDUCTING_A:.3g} A, "
                     f"so the reverse end is reported")
    last = max(index for index, row in enumerate(rows) if abs(row[1]) > OFF_BAND_A)
    if last == len(rows) - 1:
        return end, (f"the diode still carries {rows[-1][1]:.3g} A at the reverse end, "
                     f"so the reverse end is reported")

    before, after = rows[last], rows[last + 1]
    edge = math.copysign(OFF_BAND_A, before[1])
    share = (before[1] - edge) / (before[1] - after[1])
    return [before[2] + share * (after[2] - before[2])] + before[3:], None


def figures(rows, name, others):
    """Lines 'name = value' of one record, and the note of turn_off."""
    point, note = turn_off(rows)
    lines = [f"{name} = {1e3 * point[0]:.6f}"]
    lines += [f"{other} = {value:.6f}" for other, value in zip(others, point[1:])]
    return lines, note


def main(folder):
    status = 0
    for file_name, name, others in RECORDS:
        try:
            lines, note = figures(read_record(Path(folder) / file_name, 2 + len(others)), name, others)
        except RecordError as error:
            print(f"adiode_post: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(lines))
        if note:
            print(f"adiode_post: {name}: {note}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
