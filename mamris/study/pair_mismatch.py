# ============================================================================
# pair_mismatch.py   Offset spread of candidate NMOS input pairs
# ============================================================================

import argparse
import itertools
import math
import re
import statistics
import sys
from pathlib import Path

from benches.signoff_sim import ROOT, SimError, Where, pick, simulate
from mamris.primitives.params import PairParams
from mamris.primitives.schematic import pair_module, spice_text

# ----------------------------------------------------------------------------
# Candidates       ratio 1:2        finger W x L, um
# ----------------------------------------------------------------------------
RATIOS  = [(4, 3), (8, 6), (3, 2), (6, 4), (2, 1), (4, 2)]
SIZES   = [(2.0, 2.0), (4.0, 4.0), (6.0, 6.0)]
TEMPS   = [27, -40]
SAMPLES = 40
SIGMAS  = 3.5

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
CONFIG      = ROOT / "signoff" / "pair_study.toml"
BENCH       = "candidate"
DECK        = ROOT / "benches" / "pair.sp"
FOLDER      = ROOT / "build" / "study" / "pair_mismatch"
SLOPE_STEPS = (0.14, 0.15, 0.16)
INSTANCE    = re.compile(r"^(xdut[ \t].*[ \t])(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)


class StudyError(ValueError):
    pass


def candidate_name(fingers_1, fingers_2, width, length):
    return f"cand_n{fingers_1}{fingers_2}_{width:g}x{length:g}".replace(".", "p")


def candidates():
    return [PairParams(candidate_name(a, b, width, length), "n", width, length, a, b)
            for (a, b), (width, length) in itertools.product(RATIOS, SIZES)]


def bench_cell(text):
    """Cell on the one Xdut line of a deck."""
    names = [match.group(2) for match in INSTANCE.finditer(text)]
    if len(names) != 1:
        raise StudyError(f"the deck holds {len(names)} Xdut lines, expected one")
    return names[0]


def candidate_deck(text, cell):
    bench_cell(text)
    return INSTANCE.sub(lambda match: match.group(1) + cell, text)


def write_candidate(folder, params):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{params.name}.spice").write_text(spice_text(pair_module(params)))
    (folder / f"{params.name}.sp").write_text(candidate_deck(DECK.read_text(), params.name))


def defines(folder, params):
    folder = Path(folder).resolve()
    if not folder.is_relative_to(ROOT):
        raise StudyError(f"{folder} is outside the project; signoff reads paths from {ROOT}")
    return {"candidate": params.name, "folder": folder.relative_to(ROOT).as_posix()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def offsets(rows, temps, samples):
    """Sampled offsets, mV, by temperature."""
    row = pick(rows, "candidate_offset_mismatch", "mV", "schematic")
    return {temp: row.samples(samples, "tt", temp=temp) for temp in temps}


def run_candidate(folder, params, temps=TEMPS, samples=SAMPLES, jobs=2):
    write_candidate(folder, params)
    rows = simulate(CONFIG, BENCH, Path(folder) / "runs" / params.name, corner="tt",
                    schematic=True, samples=samples, at={"temp": temps},
                    defines=defines(folder, params), jobs=jobs)
    return offsets(rows, temps, samples)


def slope_factor(rows, temp, steps=SLOPE_STEPS):
    """dVG/dVS of side 2 at its fixed current, over the outer set points."""
    gate = pick(rows, "candidate_gate", "V", "schematic")
    source = pick(rows, "candidate_source", "V", "schematic")
    low, high = (Where.of("tt", temp=temp, vset=vset) for vset in (min(steps), max(steps)))
    rise_gate = gate.value(high) - gate.value(low)
    rise_source = source.value(high) - source.value(low)
    if rise_source <= 0:
        raise StudyError(f"S2 moves by {1e3 * rise_source:.4f} mV over the set points {steps}")
    factor = rise_gate / rise_source
    if factor <= 0:
        raise StudyError(f"slope factor {factor:.4f} at {temp} C is not positive")
    return factor


def run_slope_factor(folder, params, temp=27, jobs=2):
    write_candidate(folder, params)
    rows = simulate(CONFIG, BENCH, Path(folder) / "runs" / f"{params.name}_slope", corner="tt",
                    schematic=True, samples=0, at={"temp": [temp], "vset": SLOPE_STEPS},
                    defines=defines(folder, params), jobs=jobs)
    return slope_factor(rows, temp)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
def summary(values):
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} values, at least 2 are needed for a sigma")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"'{value}' is not a finite number")
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values), "least": min(values)}


def margin(cold):
    """Mean at -40 C less 3.5 sigma of pair plus an equal load mirror."""
    return cold["mean"] - SIGMAS * math.sqrt(2) * cold["sigma"]


def table(results):
    lines = [f"{'ratio':>6} {'finger':>7} {'mean27':>7} {'sigma27':>7} {'least27':>7} "
             f"{'mean-40':>7} {'sigma-40':>8} {'least-40':>8} {'margin':>7}"]
    for params, values in results:
        warm = summary(values[27])
        cold = summary(values[-40])
        lines.append(f"{params.fingers_1:>3}:{params.fingers_2:<2} "
                     f"{params.width:g}x{params.length:g}".ljust(15)
                     + f"{warm['mean']:7.2f} {warm['sigma']:7.2f} {warm['least']:7.2f} "
                     + f"{cold['mean']:7.2f} {cold['sigma']:8.2f} {cold['least']:8.2f} "
                     + f"{margin(cold):7.2f}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset spread of candidate pairs")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    args = parser.parse_args(argv)

    try:
        results = [(params, run_candidate(Path(args.out), params, jobs=args.jobs))
                   for params in candidates()]
        lines = table(results)
    except (SimError, StudyError) as error:
        print(f"pair_mismatch: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
