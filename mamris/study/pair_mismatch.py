# ============================================================================
# pair_mismatch.py   Offset spread of candidate NMOS input pairs
# ============================================================================

import argparse
import itertools
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches.pair_post import FigureError
from benches.pair_run import run_deck, write_deck
from mamris.primitives.params import PairParams
from mamris.primitives.schematic import pair_module, spice_text

# ----------------------------------------------------------------------------
# Candidates       ratio A:B        finger W x L, um
# ----------------------------------------------------------------------------
RATIOS  = [(4, 3), (8, 6), (3, 2), (6, 4), (2, 1), (4, 2)]
SIZES   = [(2.0, 2.0), (4.0, 4.0), (6.0, 6.0)]
TEMPS   = [27, -40]
SAMPLES = 40
SIGMAS  = 3.5


def candidate_name(a, b, width, length):
    return f"cand_n{a}{b}_{width:g}x{length:g}".replace(".", "p")


def run(job):
    folder, cell, netlist, temp, seed = job
    deck = write_deck(folder, netlist, temp, "mos_tt_mismatch", seed, cell)
    return cell, temp, run_deck(deck)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
def summary(values):
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values), "least": min(values)}


def margin(cold):
    """Mean at -40 C less 3.5 sigma of pair plus an equal load mirror."""
    return cold["mean"] - SIGMAS * (2 ** 0.5) * cold["sigma"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset spread of candidate pairs")
    parser.add_argument("--out", default="build/study/pair_mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    jobs, order = [], []
    for (a, b), (width, length) in itertools.product(RATIOS, SIZES):
        cell = candidate_name(a, b, width, length)
        netlist = folder / f"{cell}.spice"
        netlist.write_text(spice_text(pair_module(PairParams(cell, "n", width, length, a, b))))
        order.append((cell, a, b, width, length))
        for temp in TEMPS:
            for seed in range(1, SAMPLES + 1):
                jobs.append((folder, cell, netlist, temp, seed))

    values = {}
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            for cell, temp, vos in pool.map(run, jobs):
                values.setdefault((cell, temp), []).append(vos)
    except FigureError as error:
        print(f"pair_mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{'ratio':>6} {'finger':>7} {'mean27':>7} {'sigma27':>7} {'least27':>7} "
          f"{'mean-40':>7} {'sigma-40':>8} {'least-40':>8} {'margin':>7}")
    for cell, a, b, width, length in order:
        warm = summary(values[(cell, 27)])
        cold = summary(values[(cell, -40)])
        print(f"{a:>3}:{b:<2} {width:g}x{length:g}".ljust(15)
              + f"{warm['mean']:7.2f} {warm['sigma']:7.2f} {warm['least']:7.2f} "
              + f"{cold['mean']:7.2f} {cold['sigma']:8.2f} {cold['least']:8.2f} {margin(cold):7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
