# ============================================================================
# gate_records.py   Recorded active diode gates as a SPICE include
# ============================================================================

import argparse
import hashlib
import math
import re
import resource
import sys
from pathlib import Path

from benches.ctrl_post import RecordError, read_record
from benches.signoff_sim import ROOT, SimError, Where, pick, simulate

CONFIG   = ROOT / "signoff" / "gate_record_study.toml"
BENCH    = "gate_record"
CORNER   = "tt"
SUPPLIES = [1.2, 1.4]
FOLDER   = ROOT / "build" / "study" / "gate_records"
INCLUDE  = ROOT / "tests" / "cases" / "gate_records.inc"
RECORD   = "gate_record.dat"
SIGNALS  = ("g1", "g2", "b")
SOURCES  = ("benches/gate_record.sp", "build/blocks/adiode_hi.spice",
            "build/blocks/adiode_lo.spice")

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------
PERIOD_S = 5e-3
FLIP_S   = 5e-6
CYCLE_S  = 5e-3         # start of the second cycle

# Record time 0, as a time into the positive half cycle.  The gates are at
# rest there, with B charging between two deliveries.  Both diodes run in a
# relaxation cycle of about 40 us to 70 us while they deliver, so no point
# of a delivery repeats within 2 mV one period later.
CUT_PHASE_S = 0.6e-3
QUIET_S     = 50e-6
QUIET_V     = 10e-3

# ----------------------------------------------------------------------------
# Accuracy of the record
# ----------------------------------------------------------------------------
LIMIT_V     = 2e-3      # interpolation against the simulated points
TOLERANCE_V = 1.8e-3    # target of the decimation, leaving room for rounding
SELECT_V    = 1.3       # supplies below this take the 1.2 V record


class StudyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# One period
# ----------------------------------------------------------------------------
def interpolate(times, values, time):
    """Value at time by linear interpolation, time within the record."""
    low, high = 0, len(times) - 1
    if not times[low] <= time <= times[high]:
        raise RecordError(f"{time:.9g} s lies outside {times[low]:.9g} s to {times[high]:.9g} s")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def cut(times, values, start, period=PERIOD_S):
    """Exactly one period from start, in times relative to start.

    The ends are interpolated, and the points inside are kept as simulated.
    """
    end = start + period
    first, last = interpolate(times, values, start), interpolate(times, values, end)
    inside = [(time - start, value) for time, value in zip(times, values) if start < time < end]
    return ([0.0] + [time for time, _ in inside] + [period],
            [first] + [value for _, value in inside] + [last])


def check_quiet(times, columns, vdd, start):
    """Both gates at rest around the cut and one period later."""
    g1, g2 = columns[0], columns[1]
    for centre in (start, start + PERIOD_S):
        window = [index for index, time in enumerate(times) if abs(time - centre) <= QUIET_S]
        if not window:
            raise StudyError(f"no simulated point within {1e6 * QUIET_S:g} us of {centre:.6g} s")
        g1_off = max(abs(g1[index] - vdd) for index in window)
        g2_off = max(abs(g2[index]) for index in window)
        if g1_off > QUIET_V or g2_off > QUIET_V:
            raise StudyError(f"the gates are not at rest at {1e3 * centre:.4f} ms: G1 lies "
                             f"{1e3 * g1_off:.1f} mV from VDD and G2 {1e3 * g2_off:.1f} mV from VSS")


# ----------------------------------------------------------------------------
# Decimation
# ----------------------------------------------------------------------------
def check_wave(times, values):
    if len(times) != len(values):
        raise RecordError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise RecordError(f"{len(times)} points, at least 2 are needed")
    if not all(math.isfinite(number) for number in list(times) + list(values)):
        raise RecordError("the wave holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RecordError("the time does not rise at every point")


def decimate(times, values, tolerance=TOLERANCE_V):
    """Indices of the points to keep, so that straight lines between them
    pass within tolerance of every point dropped.

    From each kept point the run extends as long as the slopes that pass
    within tolerance of every point so far still overlap, and ends on the
    furthest point whose own slope lies in that overlap.
    """
    check_wave(times, values)
    kept = [0]
    anchor = 0
    while anchor < len(times) - 1:
        low, high = -math.inf, math.inf
        furthest = anchor + 1
        for index in range(anchor + 1, len(times)):
            span = times[index] - times[anchor]
            rise = values[index] - values[anchor]
            if low <= rise / span <= high:
                furthest = index
            low = max(low, (rise - tolerance) / span)
            high = min(high, (rise + tolerance) / span)
            if low > high:
                break
        kept.append(furthest)
        anchor = furthest
    return kept


def deviation(times, values, kept_times, kept_values):
    """Largest distance of the points from the line through the kept points."""
    check_wave(times, values)
    check_wave(kept_times, kept_values)
    if times[0] < kept_times[0] or times[-1] > kept_times[-1]:
        raise RecordError("the kept points do not span the wave")
    worst = 0.0
    segment = 0
    for time, value in zip(times, values):
        while kept_times[segment + 1] < time:
            segment += 1
        t0, t1 = kept_times[segment], kept_times[segment + 1]
        v0, v1 = kept_values[segment], kept_values[segment + 1]
        line = v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        worst = max(worst, abs(value - line))
    return worst


# ----------------------------------------------------------------------------
# Digests of the deck and netlists
# ----------------------------------------------------------------------------
DIGEST_LINE = re.compile(r"^\*   ([0-9a-f]{64})  (\S+)$")


def digests(root=ROOT, sources=SOURCES):
    """SHA-256 of each source, by its path in the project."""
    found = {}
    for name in sources:
        path = Path(root) / name
        if not path.is_file():
            raise StudyError(f"{path} is missing; make views writes the netlists")
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def read_digests(text):
    """The digests that an include's header gives for its sources."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        if not line.startswith("*"):
            break
        words = line[1:].split()
        if len(words) != 2 or words[1] not in SOURCES:
            continue
        match = DIGEST_LINE.match(line)
        if not match:
            raise RecordError(f"the digest line '{line}' is not 64 hex digits and a path")
        if words[1] in found:
            raise RecordError(f"the header gives {words[1]} twice")
        found[words[1]] = match.group(1)
    missing = [name for name in SOURCES if name not in found]
    if missing:
        raise RecordError(f"the header gives no digest of {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Include text
# ----------------------------------------------------------------------------
def time_text(seconds):
    """Time in us to the picosecond, trailing zeros dropped."""
    text = f"{seconds * 1e6:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text + "u"


def value_text(volts):
    text = f"{volts:.4f}"
    return "0.0000" if text == "-0.0000" else text


def suffix(vdd):
    return f"{vdd:.1f}".replace(".", "v")


def source_lines(signal, vdd, times, values, per_line=5):
    node = f"rec_{signal}_{suffix(vdd)}"
    pairs = [f"{time_text(time)} {value_text(value)}" for time, value in zip(times, values)]
    lines = [f"V{node} {node} 0 PWL("]
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[index:index + per_line]))
    lines.append("+ ) r=0 td={trec}")
    return lines


def include_text(records, command, sums):
    """records maps (signal, vdd) to the written times and values, sums each
    source path to its digest."""
    counts = ", ".join(f"{signal.upper()} {vdd:.1f} V {len(records[(signal, vdd)][0])}"
                       for vdd in SUPPLIES for signal in SIGNALS)
    low, high = SUPPLIES
    lines = [
        "* " + "=" * 76,
        "* gate_records.inc   Recorded G1, G2 and B of the active diodes",
        "* " + "=" * 76,
        "",
        "* Generated by mamris/study/gate_records.py (make gate-records), do not",
        "* edit.  Run:",
        f"*   {command}",
        "* on benches/gate_record.sp with adiode_hi and adiode_lo from build/blocks.",
        f"* Record time 0 lies {1e3 * CUT_PHASE_S:g} ms into the positive half cycle of the",
        f"* source current 45 uA sin(2 pi 200 Hz t), and each record lasts one",
        f"* period of {1e3 * PERIOD_S:g} ms.  A sits at VSS until {1e3 * (PERIOD_S / 2 + FLIP_S - CUT_PHASE_S):g} ms "
        f"and at VRECT until {1e3 * (PERIOD_S + FLIP_S - CUT_PHASE_S):g} ms.",
        f"* Straight lines between the points stay within {1e3 * LIMIT_V:g} mV of the simulated",
        "* points.  The including deck defines .param trec, the start of the",
        "* first period, and each record repeats from there.  Before trec every",
        "* node holds its first value.  The deck's vdd picks one set of records",
        f"* ({low:.1f} V below {SELECT_V:g} V, else {high:.1f} V), and only that set is built, so",
        "* the corners of the other set place no breakpoints.",
        f"* Points: {counts}.",
        "* SHA-256 of the deck and netlists of the run:",
    ]
    lines += [f"*   {sums[name]}  {name}" for name in SOURCES] + [""]

    for vdd, keyword in zip(SUPPLIES, (f".if (vdd < {SELECT_V:g})", ".else")):
        lines += [keyword, "", "* " + "-" * 76, f"* VDD {vdd:.1f} V", "* " + "-" * 76]
        for signal in SIGNALS:
            lines += source_lines(signal, vdd, *records[(signal, vdd)]) + [""]
        for signal in SIGNALS:
            lines.append(f"Brec_{signal} rec_{signal} 0 V = v(rec_{signal}_{suffix(vdd)})")
        lines.append("")
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def parse_include(text):
    """PWL points of each source node, and the (node, source node) pairs of
    the selecting sources of each supply in turn."""
    waves, selected = {}, []
    keywords = []
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.startswith("."):
            keywords.append(line.strip())
            continue
        if len(keywords) not in (1, 2):
            raise RecordError(f"'{line}' lies outside the .if and .else branches")
        if words[0].startswith("V") and line.rstrip().endswith("PWL("):
            node = words[1]
            numbers, tail = [], None
            for more in lines:
                if not more.startswith("+"):
                    raise RecordError(f"the PWL of {node} ends without ')'")
                body = more[1:].strip()
                if body.startswith(")"):
                    tail = body
                    break
                numbers += body.split()
            if tail != ") r=0 td={trec}":
                raise RecordError(f"the PWL of {node} ends with '{tail}', not ') r=0 td={{trec}}'")
            if len(numbers) % 2:
                raise RecordError(f"the PWL of {node} holds an odd count of numbers")
            try:
                times = [spice_number(word) for word in numbers[0::2]]
                values = [float(word) for word in numbers[1::2]]
            except ValueError as error:
                raise RecordError(f"the PWL of {node}: {error}") from None
            waves[node] = (times, values)
        elif words[0].startswith("B"):
            match = re.fullmatch(r"Brec_\w+ (\S+) 0 V = v\((\S+)\)", line.strip())
            if not match:
                raise RecordError(f"the selecting source '{line}' is not 'Brec_X rec_X 0 V = v(...)'")
            selected.append(match.groups())
        else:
            raise RecordError(f"unexpected line '{line}'")
    expected = [f".if (vdd < {SELECT_V:g})", ".else", ".endif"]
    if keywords != expected:
        raise RecordError(f"the branches read {keywords}, not {expected}")
    return waves, selected


def spice_number(word):
    if word.endswith("u"):
        return float(word[:-1]) * 1e-6
    return float(word)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_folder(out, vdd):
    folder = Path(out) / "spec" / BENCH / f"{CORNER}_vdd_{vdd:g}"
    if not folder.is_dir():
        raise StudyError(f"{folder} is missing, so signoff sim named its run folder otherwise")
    return folder


def record_of(columns, vdd):
    """The written points of each signal of one supply."""
    times = columns[0]
    start = CYCLE_S + CUT_PHASE_S
    check_quiet(times, columns[1:], vdd, start)

    records = {}
    for signal, values in zip(SIGNALS, columns[1:]):
        period_times, period_values = cut(times, values, start)
        if abs(period_values[0] - period_values[-1]) > LIMIT_V:
            raise StudyError(f"{signal.upper()} at {vdd:.1f} V starts at {period_values[0]:.4f} V "
                             f"and ends at {period_values[-1]:.4f} V one period later")
        kept = decimate(period_times, period_values)
        written = [(spice_number(time_text(period_times[index])), float(value_text(period_values[index])))
                   for index in kept]
        kept_times = [time for time, _ in written]
        kept_values = [value for _, value in written]
        worst = deviation(period_times, period_values, kept_times, kept_values)
        if worst > LIMIT_V:
            raise StudyError(f"{signal.upper()} at {vdd:.1f} V: the written points lie "
                             f"{1e3 * worst:.3f} mV from the simulation")
        records[(signal, vdd)] = (kept_times, kept_values)
        print(f"{signal.upper()} {vdd:.1f} V: {len(period_times)} points kept as {len(kept)}, "
              f"within {1e3 * worst:.3f} mV, {min(period_values):.4f} V to {max(period_values):.4f} V")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate records of the active diodes")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--include", type=Path, default=INCLUDE)
    args = parser.parse_args(argv)

    command = (f"signoff sim {CONFIG.relative_to(ROOT)} {BENCH} --corner {CORNER} --schematic "
               f"--at vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES))
    try:
        sums = digests()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        rows = simulate(CONFIG, BENCH, args.out, corner=CORNER, schematic=True, samples=0,
                        at={"vdd": SUPPLIES}, jobs=args.jobs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"signoff sim: {cpu:.1f} s of CPU for {len(SUPPLIES)} runs")
        if digests() != sums:
            raise StudyError("the deck or a netlist changed during the run")

        records = {}
        for vdd in SUPPLIES:
            points = pick(rows, "record_points", "count", "schematic").value(Where.of(CORNER, vdd=vdd))
            columns = read_record(run_folder(args.out, vdd) / RECORD, len(SIGNALS))
            if len(columns[0]) != points:
                raise StudyError(f"{RECORD} at {vdd:.1f} V holds {len(columns[0])} points, "
                                 f"the bench printed {points:g}")
            records.update(record_of(columns, vdd))
    except (SimError, RecordError, StudyError) as error:
        print(f"gate_records: {error}", file=sys.stderr)
        return 1

    text = include_text(records, command, sums)
    args.include.write_text(text)
    print(f"wrote {args.include} ({len(text)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
