# ============================================================================
# test_pair_sigma.py   Study offset spread against the kit's Pelgrom figure
# ============================================================================

import math

from benches.signoff_sim import ROOT
from mamris.primitives.params import PairParams
from mamris.study import pair_mismatch
from mamris.study.kit_mismatch import delvto_coefficient, vt_sigma_mv

CANDIDATE = PairParams(pair_mismatch.candidate_name(6, 4, 4.0, 4.0), "n", 4.0, 4.0, 6, 4)
FOLDER    = ROOT / "build" / "study" / "test_pair_sigma"
TEMP      = 27

# The sigma of N samples scatters by about 1/sqrt(2 (N - 1)) of itself, so
# the tolerance is 2.5 of that scatter, 12.5 % at 200 samples.  Raw Pelgrom
# (n = 1.32 times the expected figure) then lies 3.0 of its own scatter
# above the band.  40 samples read 1.150 and could tell neither apart, and
# 200 read 1.025.  This test took 81 s of CPU (45 s on two cores).
SAMPLES   = 200
SPREAD    = 2.5
TOLERANCE = SPREAD / math.sqrt(2 * (SAMPLES - 1))


def test_candidate_is_in_the_study():
    assert CANDIDATE in pair_mismatch.candidates()


def test_sigma_is_pelgrom_over_slope_factor():
    coefficient = delvto_coefficient(CANDIDATE.polarity)
    sides = [vt_sigma_mv(coefficient, fingers, CANDIDATE.width, CANDIDATE.length)
             for fingers in (CANDIDATE.fingers_1, CANDIDATE.fingers_2)]
    pelgrom = math.hypot(*sides)

    values = pair_mismatch.run_candidate(FOLDER, CANDIDATE, temps=[TEMP], samples=SAMPLES)[TEMP]
    sigma = pair_mismatch.summary(values)["sigma"]
    slope = pair_mismatch.run_slope_factor(FOLDER, CANDIDATE, TEMP)

    raw = sigma / pelgrom
    corrected = sigma / (pelgrom / slope)
    print(f"\n{CANDIDATE.name} {TEMP} C  sigma {sigma:.4f} mV over {len(values)} samples  "
          f"VT sigma {sides[0]:.4f} and {sides[1]:.4f} mV  Pelgrom {pelgrom:.4f} mV  "
          f"n {slope:.4f}  ratio {raw:.3f}  with n {corrected:.3f}")
    assert len(values) == SAMPLES
    assert 1 + TOLERANCE < slope * (1 - TOLERANCE), "the band cannot tell n from 1"
    assert abs(corrected - 1) <= TOLERANCE, (
        f"sigma {sigma:.3f} mV against {pelgrom / slope:.3f} mV (Pelgrom {pelgrom:.3f} mV, "
        f"n {slope:.3f}): ratio {corrected:.3f}"
    )
    assert abs(raw - 1) > TOLERANCE
