# ============================================================================
# mirror_sizing.py   Unit size of the subthreshold mirrors
# ============================================================================

import argparse
import dataclasses
import math
import statistics
import sys
from pathlib import Path

from benches.signoff_sim import ROOT, SimError, Where, pick, simulate
from mamris.primitives import catalog
from mamris.primitives.schematic import mirror_module, spice_text

# ----------------------------------------------------------------------------
# Candidates       unit W x L, um
# ----------------------------------------------------------------------------
SIZES   = [(width, length) for width in (2.0, 3.0, 4.0, 5.0) for length in (4.0, 6.0, 8.0, 10.0)]
IREF_NA = 50.0
LOW_NA  = 0.5
STEP    = 0.05
SAMPLES = 40

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
CONFIG = ROOT / "signoff" / "mirror_study.toml"
FOLDER = ROOT / "build" / "study" / "mirror_sizing"


class StudyError(ValueError):
    pass


def candidate_mirrors(width, length):
    """The catalog's mirrors with another unit size."""
    return [dataclasses.replace(params, width=width, length=length) for params in catalog.MIRRORS]


def write_candidate(folder, width, length):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for params in candidate_mirrors(width, length):
        (folder / f"{params.name}.spice").write_text(spice_text(mirror_module(params)))
    return folder


def defines(folder):
    folder = Path(folder).resolve()
    if not folder.is_relative_to(ROOT):
        raise StudyError(f"{folder} is outside the project; signoff reads paths from {ROOT}")
    return {"folder": folder.relative_to(ROOT).as_posix()}


def short(params):
    return params.name.removeprefix("mirror_")


def ideal_na(params, iref_na=IREF_NA):
    return params.ratio * iref_na


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def worst_error(rows, polarity):
    """Largest ratio error of the mirrors of one type at each corner, %."""
    worst, corners = {}, None
    for params in catalog.MIRRORS:
        if params.polarity != polarity:
            continue
        row = pick(rows, f"candidate_err_{short(params)}", "%")
        found = {where.corner: value for where, value in row.values.items() if where.sample is None}
        if corners is not None and set(found) != corners:
            raise StudyError(f"{params.name} has corners {sorted(found)}, the others {sorted(corners)}")
        corners = set(found)
        for corner, value in found.items():
            worst[corner] = max(worst.get(corner, value), value)
    if not worst:
        raise StudyError(f"no ratio error of a {polarity} mirror in the run")
    return worst


def steps(current_na):
    """Reference currents just below and above current_na, nA."""
    return [round(current_na * factor, 6) for factor in (1 - STEP, 1 + STEP)]


def gm_over_id(rows, params, current_na):
    """d ln(I) / d VGS of the input side, 1/V, from IN at current_na +- STEP."""
    row = pick(rows, f"ends_vin_{short(params)}", "V")
    low, high = (row.value(Where.of("tt", iref_na=current)) for current in steps(current_na))
    rise = high - low if params.polarity == "n" else low - high
    if not rise > 0:
        raise StudyError(f"{params.name}: |VGS| moves by {1e3 * rise:.4f} mV as the current "
                         f"rises about {current_na:g} nA")
    return math.log((1 + STEP) / (1 - STEP)) / rise


def inversion_coefficient(ratio):
    """Inversion coefficient from gm/Id over its weak-inversion value (EKV)."""
    if not 0 < ratio <= 1:
        raise StudyError(f"gm/Id ratio {ratio:.4f} is outside 0 to 1")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def signed_errors(rows, params, samples=SAMPLES):
    """Ratio error of each mismatch sample at the bench's output voltage, %."""
    row = pick(rows, f"ends_iout_{short(params)}_mismatch", "nA")
    ideal = ideal_na(params)
    return [100 * (value / ideal - 1) for value in row.samples(samples, "tt")]


def ends_error(rows, params, vouts, iref_na=IREF_NA):
    """Largest ratio error of the ends bench over the output voltages, %."""
    if not vouts:
        raise StudyError("no output voltage given")
    row = pick(rows, f"ends_iout_{short(params)}", "nA")
    ideal = ideal_na(params, iref_na)
    return max(100 * abs(row.value(Where.of("tt", vout=vout)) / ideal - 1) for vout in vouts)


def summary(values):
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} values, at least 2 are needed for a sigma")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"'{value}' is not a finite number")
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values)}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_candidate(folder, width, length, jobs=2):
    name = f"{width:g}x{length:g}".replace(".", "p")
    netlists = write_candidate(Path(folder) / name, width, length)
    runs = Path(folder) / "runs" / name
    options = dict(schematic=True, defines=defines(netlists), jobs=jobs)

    errors = simulate(CONFIG, "candidate", runs / "corners", samples=0, **options)
    slopes = simulate(CONFIG, "ends", runs / "slope", corner="tt", samples=0,
                      at={"iref_na": steps(LOW_NA) + steps(IREF_NA)}, **options)
    spread = simulate(CONFIG, "ends", runs / "mismatch", corner="tt", samples=SAMPLES, **options)

    result = {}
    for polarity in ("n", "p"):
        unit = next(params for params in candidate_mirrors(width, length)
                    if params.polarity == polarity and params.units_in == params.units_out == 1)
        ratio = gm_over_id(slopes, unit, IREF_NA) / gm_over_id(slopes, unit, LOW_NA)
        result[polarity] = {
            "worst": max(worst_error(errors, polarity).values()),
            "gm_id": gm_over_id(slopes, unit, IREF_NA),
            "ic": inversion_coefficient(ratio),
            "sigma": summary(signed_errors(spread, unit))["sigma"],
        }
    return result


def table(results):
    lines = [f"{'unit':>9}  {'type':>4} {'worst %':>8} {'gm/Id 1/V':>10} {'IC':>6} {'sigma 1:1 %':>12}"]
    for (width, length), result in results:
        for polarity in ("n", "p"):
            figures = result[polarity]
            lines.append(f"{width:>4g} x {length:<3g} {polarity:>4} {figures['worst']:8.3f} "
                         f"{figures['gm_id']:10.2f} {figures['ic']:6.3f} {figures['sigma']:12.3f}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Ratio error, inversion and spread of mirror unit sizes")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    args = parser.parse_args(argv)

    try:
        results = [((width, length), run_candidate(args.out, width, length, args.jobs))
                   for width, length in SIZES]
        lines = table(results)
    except (SimError, StudyError) as error:
        print(f"mirror_sizing: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
