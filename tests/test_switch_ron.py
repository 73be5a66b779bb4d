# ============================================================================
# test_switch_ron.py   Switch bench against a bare kit finger
# ============================================================================

import math

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.primitives import catalog
from mamris.study import switch_ron
from mamris.study.switch_ron import StudyError, fingers_needed, worst

CONFIG    = ROOT / "signoff" / "primitives.toml"
NETLISTS  = ROOT / "build" / "netlists"
CORNERS   = ["tt", "ss_hot"]
DRIVE     = 1.2
TOLERANCE = 0.03

# Bench row, cell and type of each compared switch
SWITCHES = [
    ("switch_ron_n",  "powersw_sw2", "n"),
    ("switch_ron_p",  "powersw_sw1", "p"),
    ("switch_ron_d2", "powersw_d2",  "n"),
    ("switch_ron_d1", "powersw_d1",  "p"),
]


# ----------------------------------------------------------------------------
# Worst point and finger count
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_takes_the_larger_in_either_order(order):
    given = {"ss_hot": 731.0, "ss_cold": 445.0}
    values = {("n", corner, 1.2): given[corner] for corner in order}
    assert worst(values, "n", 1.2) == ("ss_hot", 731.0)


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_reads_one_type_and_one_drive(order):
    values = {("p", "ss_cold", 1.03): 2644.0, ("p", "ss_hot", 1.03): 2457.0,
              ("n", "ss_hot", 1.03): 5000.0, ("p", "ss_hot", 1.2): 9000.0}
    values = {key: values[key] for key in sorted(values, key=lambda key: order.index(key[1]))}
    assert worst(values, "p", 1.03) == ("ss_cold", 2644.0)


@pytest.mark.parametrize("values, message", [
    ({},                                   "no n finger value"),
    ({("n", "tt", 1.2): float("nan")},     "not a positive resistance"),
    ({("n", "tt", 1.2): -5.0},             "not a positive resistance"),
    ({("n", "tt", 1.2): "459"},            "not a positive resistance"),
    ({("p", "tt", 1.2): 1441.0},           "no n finger value"),
])
def test_worst_refuses_missing_or_garbled(values, message):
    with pytest.raises(StudyError, match=message):
        worst(values, "n", 1.2)


@pytest.mark.parametrize("finger_ohm, count", [
    (200.0,  1),
    (200.01, 2),
    (400.0,  2),
    (400.1,  3),
    (730.7,  4),
    (1082.6, 6),
])
def test_fingers_needed_just_past_the_limit(finger_ohm, count):
    assert fingers_needed(finger_ohm) == count


@pytest.mark.parametrize("finger_ohm", [0.0, -1.0, float("inf"), float("nan")])
def test_fingers_needed_refuses_bad_values(finger_ohm):
    with pytest.raises(StudyError):
        fingers_needed(finger_ohm)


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
    folder = switch_ron.FOLDER / "test"
    return switch_ron.finger_ron(folder, corners=CORNERS, drives=[DRIVE])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row_name, cell_name, polarity", SWITCHES)
def test_switch_matches_bare_finger(bench_rows, finger_values, corner, row_name, cell_name,
                                    polarity):
    cell = catalog.find(cell_name)
    row = pick(bench_rows[corner], row_name, "Ohm", "schematic")
    measured = row.value(Where.of(corner, vdd=DRIVE))
    finger = finger_values[(polarity, corner, DRIVE)]
    expected = finger * switch_ron.FINGER_UM / cell.total_width
    print(f"{cell_name:<13} {corner:<7} bench {measured:8.2f} Ohm  finger/n {expected:8.2f} Ohm")
    assert cell.polarity == polarity
    assert math.isclose(measured, expected, rel_tol=TOLERANCE), (
        f"{cell_name} at {corner}: bench {measured:.2f} Ohm, bare finger "
        f"{finger:.1f} Ohm over {cell.total_width:g} um gives {expected:.2f} Ohm"
    )
