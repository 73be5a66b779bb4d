# ============================================================================
# gate_record_post.py   Release, reversal and charge figures of the gate record
# ============================================================================

import os
import sys
from pathlib import Path

# signoff runs this file from the project root, which puts only benches/ on
# the path, so the root is added for the benches package.
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.gate_figures import (RESET, RecordError, charge, read_levels, read_record,  # noqa: E402
                                  release, reversal, sorted_conductions, worst_reversal)

RECORD     = "gate_post.dat"
LEVELS     = "gate_off.txt"
VECTORS    = ("a", "i_hi", "i_lo", "g1", "g2")
OFF_LEVELS = ("g1_off_v", "g2_off_v")
GATE       = {"hi": "g1", "lo": "g2"}


class Record:
    """A, forward current and pass gate of each diode, and the off levels."""

    def __init__(self, folder):
        folder = Path(folder)
        self.time, self.a, i_hi, i_lo, g1, g2 = read_record(folder / RECORD, len(VECTORS))
        levels = read_levels(folder / LEVELS, OFF_LEVELS)
        self.current = {"hi": i_hi, "lo": i_lo}
        self.gate = {"hi": g1, "lo": g2}
        self.off = {"hi": levels["g1_off_v"], "lo": levels["g2_off_v"]}

    def conductions(self, sense):
        return sorted_conductions(self.time, self.current[sense], self.a, sense)

    def charge(self, sense, stretch):
        return charge(self.time, self.current[sense], stretch)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def release_us(record, sense):
    return 1e6 * release(record.time, record.a, record.gate[sense], record.off[sense], sense)


def reversal_mv(record, sense):
    volts, _ = worst_reversal(record.time, record.current[sense], record.gate[sense], sense)
    return 1e3 * volts


def delivery_nc(record, sense):
    """Mean charge of the complete deliveries, reset conduction left out."""
    deliveries, _, _ = record.conductions(sense)
    if not deliveries:
        raise RecordError(f"{len(deliveries)} complete deliveries outside the reset conduction")
    return 1e9 * sum(record.charge(sense, stretch) for stretch in deliveries) / len(deliveries)


def reset_nc(record, sense):
    """Mean charge of the reset conduction per reset edge the diode carries."""
    _, resets, _ = record.conductions(sense)
    if not resets:
        raise RecordError(f"no {RESET[sense]} reset edge with its reset conduction inside the record")
    per_edge = [sum(record.charge(sense, stretch) for stretch in close) for _, close in resets]
    return 1e9 * sum(per_edge) / len(per_edge)


def deliveries(record, sense):
    return len(record.conductions(sense)[0])


FIGURES = [
    ("release_us",     lambda record: max(release_us(record, "hi"), release_us(record, "lo")),
     "{:.3f}"),
    ("release_hi_us",  lambda record: release_us(record, "hi"),  "{:.3f}"),
    ("release_lo_us",  lambda record: release_us(record, "lo"),  "{:.3f}"),
    ("reversal_mv",    lambda record: max(reversal_mv(record, "hi"), reversal_mv(record, "lo")),
     "{:.3f}"),
    ("g1_reversal_mv", lambda record: reversal_mv(record, "hi"), "{:.3f}"),
    ("g2_reversal_mv", lambda record: reversal_mv(record, "lo"), "{:.3f}"),
    ("q_hi_nc",        lambda record: delivery_nc(record, "hi"), "{:.4f}"),
    ("q_lo_nc",        lambda record: delivery_nc(record, "lo"), "{:.4f}"),
    ("q_reset_hi_nc",  lambda record: reset_nc(record, "hi"),    "{:.4f}"),
    ("q_reset_lo_nc",  lambda record: reset_nc(record, "lo"),    "{:.4f}"),
    ("deliveries_hi",  lambda record: deliveries(record, "hi"),  "{:d}"),
    ("deliveries_lo",  lambda record: deliveries(record, "lo"),  "{:d}"),
]


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------
def notes(record):
    """Where each worst reversal lies, and the charge after the reset edges
    that the other diode carries, which no figure holds."""
    lines = []
    for sense in ("hi", "lo"):
        try:
            volts, worst = worst_reversal(record.time, record.current[sense], record.gate[sense],
                                          sense)
            deliveries_of, _, _ = record.conductions(sense)
        except RecordError:
            continue
        kind = "delivery" if worst in deliveries_of else "reset conduction"
        lines.append(f"{GATE[sense]}_reversal_mv: {1e3 * volts:.3f} mV in the {kind} from "
                     f"{worst.start:.9g} s to {worst.end:.9g} s")
        if deliveries_of and kind != "delivery":
            largest = max(reversal(record.time, record.current[sense], record.gate[sense],
                                   stretch, sense) for stretch in deliveries_of)
            lines.append(f"{GATE[sense]}_reversal_mv: {1e3 * largest:.3f} mV at most in the "
                         f"deliveries")

        _, _, others = record.conductions(sense)
        if others:
            other = "negative" if sense == "hi" else "positive"
            total = sum(record.charge(sense, stretch) for stretch in others)
            lines.append(f"q_reset_{sense}_nc: {1e9 * total:.6f} nC in {len(others)} conductions "
                         f"at {other} reset edges, in neither charge figure")
    return lines


def main(folder):
    try:
        record = Record(folder)
    except RecordError as error:
        print(f"gate_record_post: {error}", file=sys.stderr)
        return 1

    status = 0
    for name, figure, form in FIGURES:
        try:
            print(f"{name} = " + form.format(figure(record)))
        except RecordError as error:
            print(f"gate_record_post: {name}: {error}", file=sys.stderr)
            status = 1
    for line in notes(record):
        print(f"gate_record_post: {line}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
