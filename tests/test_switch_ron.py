# ============================================================================
# test_switch_ron.py   Switch bench against a bare kit finger
# ============================================================================

import math

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.primitives import catalog
from mamris.study import sizing

CONFIG    = ROOT / "signoff" / "primitives.toml"
NETLISTS  = ROOT / "build" / "netlists"
CORNERS   = ["tt", "ss_hot"]
DRIVE     = 1.2
TOLERANCE = 0.03

# Primitive corner and the same process and temperature in the sizing study
STUDY_CORNER = {"tt": "tt_room", "ss_hot": "ss_hot"}

# Bench row, cell and type of each compared switch
SWITCHES = [
    ("switch_ron_n",  "powersw_sw2", "n"),
    ("switch_ron_p",  "powersw_sw1", "p"),
    ("switch_ron_d2", "powersw_d2",  "n"),
    ("switch_ron_d1", "powersw_d1",  "p"),
]


# ----------------------------------------------------------------------------
# Bench on the schematic against one bare finger, second ngspice run
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_rows(tmp_path_factory):
    for _, cell, _ in SWITCHES:
        netlist = NETLISTS / f"{cell}.spice"
        assert netlist.is_file(), f"{netlist} is missing; make views writes it"
    folder = tmp_path_factory.mktemp("switch")
    return {corner: simulate(CONFIG, "switch", folder / corner, corner=corner, schematic=True,
                             samples=0, at={"vdd": [DRIVE]})
            for corner in CORNERS}


@pytest.fixture(scope="module")
def finger_values():
    return sizing.finger_figures(sizing.FOLDER / "test_switch", drives=[DRIVE],
                                 corners=[STUDY_CORNER[corner] for corner in CORNERS])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row_name, cell_name, polarity", SWITCHES)
def test_switch_matches_bare_finger(bench_rows, finger_values, corner, row_name, cell_name,
                                    polarity):
    cell = catalog.find(cell_name)
    row = pick(bench_rows[corner], row_name, "Ohm", "schematic")
    measured = row.value(Where.of(corner, vdd=DRIVE))
    finger = finger_values[(polarity, STUDY_CORNER[corner], DRIVE)]
    expected = finger * sizing.FINGER_UM / cell.total_width
    print(f"{cell_name:<13} {corner:<7} bench {measured:8.2f} Ohm  finger/n {expected:8.2f} Ohm")
    assert cell.polarity == polarity
    assert math.isclose(measured, expected, rel_tol=TOLERANCE), (
        f"{cell_name} at {corner}: bench {measured:.2f} Ohm, bare finger "
        f"{finger:.1f} Ohm over {cell.total_width:g} um gives {expected:.2f} Ohm"
    )
