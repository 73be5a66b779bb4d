# ============================================================================
# test_sizing.py   Source equations, worst points and device sizes
# ============================================================================

import math

import pytest

from benches.signoff_sim import ROOT, Row, SimError, Where
from mamris.primitives import catalog
from mamris.study import sizing
from mamris.study.kit_mismatch import delvto_coefficient
from mamris.study.sizing import SizingError

# ----------------------------------------------------------------------------
# Hand values of the source
# ----------------------------------------------------------------------------
# VOC = 45 uA / (2 pi 200 Hz 25 nF), Pmax = 2 CP f VOC^2, Ropt = 1 / (2 CP f)
VOC_V     = 1.432
PMAX_UW   = 20.52
ROPT_OHM  = 100e3


def test_open_circuit_voltage():
    assert sizing.voc() == pytest.approx(VOC_V, abs=0.0005)


def test_largest_power():
    assert 1e6 * sizing.p_max() == pytest.approx(PMAX_UW, abs=0.005)


def test_optimal_load():
    assert sizing.r_opt() == pytest.approx(ROPT_OHM, rel=1e-9)


# 4 CP f VOC RL / (1 + 2 CP f RL), worked to four places (the plan's table
# cuts 1.5626 to 1.562)
@pytest.mark.parametrize("rl, vrect", [(80e3, 1.2732), (100e3, 1.4324), (120e3, 1.5626)])
def test_vrect_against_load(rl, vrect):
    assert sizing.vrect_at(rl) == pytest.approx(vrect, abs=0.00005)


@pytest.mark.parametrize("rl", [15e3, 80e3, 100e3, 120e3, 200e3])
def test_eq6_is_eq4_at_the_load_line(rl):
    vrect = sizing.vrect_at(rl)
    assert sizing.power_eq6(rl) == pytest.approx(vrect ** 2 / rl, rel=1e-12)
    assert sizing.power_at(vrect) == pytest.approx(vrect ** 2 / rl, rel=1e-12)


def test_largest_power_at_the_optimal_load():
    assert sizing.power_eq6(sizing.r_opt()) == pytest.approx(sizing.p_max(), rel=1e-12)
    for rl in (0.99 * ROPT_OHM, 1.01 * ROPT_OHM):
        assert sizing.power_eq6(rl) < sizing.p_max()


def test_charges_per_cycle():
    voc = sizing.voc()
    assert sizing.q_avail() == pytest.approx(4 * 25e-9 * voc, rel=1e-12)
    assert sizing.q_avail() == pytest.approx(2 * 45e-6 / (math.pi * 200), rel=1e-12)
    assert sizing.q_loss(1.2) == pytest.approx(2 * 25e-9 * 1.2, rel=1e-12)
    assert sizing.q_rect(1.2) + sizing.q_loss(1.2) == pytest.approx(sizing.q_avail(), rel=1e-12)


def test_full_bridge_power():
    assert 1e6 * sizing.p_conventional(0.4) == pytest.approx(2.0, abs=0.005)


@pytest.mark.parametrize("call", [
    lambda: sizing.vrect_at(0),
    lambda: sizing.vrect_at(-80e3),
    lambda: sizing.power_eq6(float("nan")),
    lambda: sizing.q_loss("1.2"),
    lambda: sizing.voc(sizing.Source(cp=0)),
])
def test_bad_source_values_fail(call):
    with pytest.raises(SizingError):
        call()


# ----------------------------------------------------------------------------
# Lowest VRECT from the specification
# ----------------------------------------------------------------------------
def test_lowest_vrect_from_the_locked_floor():
    # 65 % of 20.52 uW into 80 kOhm
    assert sizing.lowest_vrect(sizing.PZRECT) == pytest.approx(math.sqrt(0.65 * 20.5175e-6 * 80e3),
                                                                rel=1e-4)


@pytest.mark.parametrize("text, message", [
    ("",                                                      "0 rows named eff_80k"),
    ('[[spec]]\nname = "eff_80k"\nat = {rl = "80k"}\n',        "eff_80k.min must be a positive"),
    ('[[spec]]\nname = "eff_80k"\nmin = 65\nat = {rl = "8x"}\n', "'8x' is not a number"),
    ('[[spec]]\nname = "eff_80k"\nmin = 65\n',                  "'' is not a number"),
    ('[[spec]\nname = "eff_80k"\n',                            "unreadable"),
])
def test_lowest_vrect_refuses_bad_limits(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.lowest_vrect(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        sizing.lowest_vrect(tmp_path / "none.toml")


@pytest.mark.parametrize("text, value", [("80k", 80e3), ("1.2", 1.2), ("1meg", 1e6), (120, 120.0)])
def test_spice_numbers(text, value):
    assert sizing.spice_number(text) == pytest.approx(value)


# ----------------------------------------------------------------------------
# Worst point and finger count (design review DR8)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_point_takes_hot_over_cold_in_either_order(order):
    given = {"ss_hot": 731.0, "ss_cold": 445.0}
    values = {("n", corner, 1.2): given[corner] for corner in order}
    assert sizing.worst(values, "n", 1.2) == ("ss_hot", 731.0)


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_worst_point_takes_cold_over_hot_in_either_order(order):
    given = {"ss_hot": 2457.0, "ss_cold": 2644.0}
    values = {("p", corner, 1.033): given[corner] for corner in order}
    assert sizing.worst(values, "p", 1.033) == ("ss_cold", 2644.0)


@pytest.mark.parametrize("values, message", [
    ({},                                     "no n finger value"),
    ({("n", "tt_room", 1.2): float("nan")},  "must be a positive number"),
    ({("n", "tt_room", 1.2): 0.0},           "must be a positive number"),
    ({("n", "tt_room", 1.2): "459"},         "must be a positive number"),
    ({("n", "tt_room", 1.4): 337.0},         "no n finger value"),
])
def test_worst_point_refuses_missing_or_garbled(values, message):
    with pytest.raises(SizingError, match=message):
        sizing.worst(values, "n", 1.2)


@pytest.mark.parametrize("finger_ohm, target_ohm, count", [
    (200.0,  200.0, 1),
    (200.01, 200.0, 2),
    (1073.4, 200.0, 6),
    (2615.8, 200.0, 14),
    (1073.4, 128.4, 9),
])
def test_fingers_just_past_the_target(finger_ohm, target_ohm, count):
    assert sizing.fingers_for(finger_ohm, target_ohm) == count


# ----------------------------------------------------------------------------
# Kit figures read from values.csv
# ----------------------------------------------------------------------------
def ron_rows(corners, drive, skip=None):
    rows = {}
    for kind, name in sizing.RON_ROW.items():
        row = Row(name, "Ohm", "schematic")
        for corner in corners:
            if (kind, corner) != skip:
                row.values[Where.of(corner, vdd=drive)] = 500.0 if kind == "n" else 1500.0
        rows[name] = row
    return rows


def test_finger_ron_reads_every_point():
    values = sizing.finger_ron(ron_rows(sizing.CORNERS, 1.033), [1.033])
    assert len(values) == 2 * 15
    assert values[("p", "fs_hot", 1.033)] == 1500.0


def test_finger_ron_fails_on_a_missing_point():
    with pytest.raises(SimError, match="no value at sf_cold"):
        sizing.finger_ron(ron_rows(sizing.CORNERS, 1.033, skip=("p", "sf_cold")), [1.033])


def test_finger_ron_fails_on_a_missing_row():
    rows = ron_rows(sizing.CORNERS, 1.033)
    del rows["finger_ron_n"]
    with pytest.raises(SimError, match="no row finger_ron_n"):
        sizing.finger_ron(rows, [1.033])


def test_pelgrom_against_a_hand_value():
    # two runs of 12 devices at 1.75 mV sigma each, area 16 um2: 7 mV um
    sums = [11 * 1750.0 ** 2, 11 * 1750.0 ** 2]
    assert sizing.pelgrom(sums, [12, 12], 16.0) == pytest.approx(7.0, rel=1e-12)


@pytest.mark.parametrize("sums, counts, message", [
    ([],                    [],        "0 sums of squares"),
    ([1e6, 1e6],            [12],      "2 sums of squares against 1 counts"),
    ([float("nan")],        [12],      "not a finite number"),
    ([-1.0],                [12],      "not a finite number"),
    ([1e6],                 [1],       "at least 2 are needed"),
    ([1e6],                 [11.5],    "at least 2 are needed"),
    ([0.0],                 [12],      "VT coefficient must be a positive number"),
])
def test_pelgrom_refuses_garbled_runs(sums, counts, message):
    with pytest.raises(SizingError, match=message):
        sizing.pelgrom(sums, counts, 16.0)


# ----------------------------------------------------------------------------
# Amplifier offset and pair choice (design review DR7)
# ----------------------------------------------------------------------------
def test_amplifier_sigma_against_a_hand_value():
    # 4:3 pair of 2 x 2 um NMOS fingers, 2 x 4 um PMOS mirror units:
    # 49 (1/16 + 1/12) + 2 x 20.25 / 8 = 12.209 mV^2
    sigma = sizing.amplifier_sigma(7.0, 4, 3, 2.0, 4.5, 8.0)
    assert sigma == pytest.approx(math.sqrt(49 * (1 / 16 + 1 / 12) + 2 * 20.25 / 8), rel=1e-12)
    assert sigma == pytest.approx(3.494, abs=0.001)


def test_margin_against_a_hand_value():
    choice = sizing.pair_choice(4, 3, 2.0, 7.0, 4.5, 8.0)
    cold = 1e3 * 1.380649e-23 * 233.15 / 1.602176634e-19 * math.log(4 / 3)
    assert choice.cold_mv == pytest.approx(cold, rel=1e-12)
    assert choice.cold_mv == pytest.approx(5.780, abs=0.001)
    assert choice.margin_mv == pytest.approx(cold - 3.5 * 3.494, abs=0.005)


def choice(room_mv, margin_mv, area, hot_mv=10.0):
    fingers = int(area)
    return sizing.PairChoice(fingers, 1, 1.0, (20.0 - margin_mv) / 3.5, 20.0, room_mv, hot_mv)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_least_offset_then_least_area(reverse):
    choices = [choice(10.5, 3.0, 80), choice(7.4, 1.2, 224), choice(7.4, 1.3, 252),
               choice(18.0, 5.0, 48)]
    if reverse:
        choices.reverse()
    picked = sizing.choose_pair(choices, 1.0)
    assert (picked.room_mv, picked.area_um2) == (7.4, 225)


@pytest.mark.parametrize("margin_mv, accepted", [(1.0, True), (0.999, False)])
def test_choice_margin_just_at_and_past_the_floor(margin_mv, accepted):
    candidates = [choice(7.4, margin_mv, 10), choice(10.5, 3.0, 80)]
    picked = sizing.choose_pair(candidates, 1.0)
    assert (picked.room_mv == 7.4) is accepted


@pytest.mark.parametrize("hot_mv, accepted", [(15.0, True), (15.01, False)])
def test_choice_conduction_just_at_and_past_the_budget(hot_mv, accepted):
    candidates = [choice(7.4, 2.0, 10, hot_mv), choice(10.5, 3.0, 80)]
    picked = sizing.choose_pair(candidates, 1.0)
    assert (picked.room_mv == 7.4) is accepted


def test_no_fitting_pair_fails():
    with pytest.raises(SizingError, match="no pair keeps"):
        sizing.choose_pair([choice(7.4, 0.5, 10)], 1.0)


def test_missing_coefficient_fails():
    with pytest.raises(SizingError, match="p VT coefficient"):
        sizing.size({}, {"n": 7.0}, 1.033, 200.0, 1.0, {"n": (5.0, 10.0), "p": (5.0, 10.0)})


# ----------------------------------------------------------------------------
# Bias currents
# ----------------------------------------------------------------------------
def test_branch_currents_share_the_budget():
    assert sizing.branch_currents() == {"bias": 20.0, "adiode_hi": 20.0, "adiode_lo": 20.0,
                                        "pzctrl": 10.0}


def test_branch_names_must_agree():
    with pytest.raises(SizingError, match="differ"):
        sizing.branch_currents({"bias": 60.0}, {"pzctrl": 5})


# ----------------------------------------------------------------------------
# Kit runs and the committed sizes
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def result():
    return sizing.run(sizing.FOLDER / "test")


def test_coefficients_against_the_kit_library(result):
    for kind in "np":
        kit = 1e3 * delvto_coefficient(kind)
        print(f"{kind}: {result.coefficients[kind]:.3f} mV um from 480 devices, kit {kit:.3f} mV um")
        assert result.coefficients[kind] == pytest.approx(kit, rel=0.10)


def test_committed_sizes_are_the_study_output(result):
    assert sizing.SIZES.read_text() == sizing.sizes_text(result)


def test_catalog_takes_the_committed_sizes(result):
    for role in ("sw2", "sw1", "d2", "d1"):
        cell = catalog.find(f"powersw_{role}")
        count = (result.switches.get(role) or result.passes.get(role))[-1]
        assert (cell.fingers, cell.width) == (count, sizing.FINGER_UM)
    for role, chosen in result.pairs.items():
        cell = catalog.find(f"pair_{role}")
        assert (cell.fingers_1, cell.fingers_2, cell.width, cell.length) == \
            (chosen.fingers_1, chosen.fingers_2, chosen.finger_um, chosen.finger_um)


def test_switches_meet_their_row_at_the_lowest_drive(result):
    for role, (corner, ohm, count) in result.switches.items():
        assert ohm / count <= result.switch_limit
        assert ohm / (count - 1) > result.switch_limit or count == 1


# ----------------------------------------------------------------------------
# Gate drive of the switch rows
# ----------------------------------------------------------------------------
def test_row_drive_from_the_locked_rows():
    assert sizing.row_drive() == 1.2


@pytest.mark.parametrize("drives, message", [
    (("1.2", "1.2"),  "must be a positive number"),
    ((1.2, 1.0),      "different drives"),
    ((1.2, None),     "must be a positive number"),
])
def test_row_drive_refuses_bad_rows(tmp_path, drives, message):
    rows = []
    for name, drive in zip(("switch_ron_n", "switch_ron_p"), drives):
        at = "" if drive is None else f"at = {{vdd = {drive if not isinstance(drive, str) else repr(drive)}}}\n"
        rows.append(f'[[spec]]\nname = "{name}"\n{at}max = 200\n')
    path = tmp_path / "limits.toml"
    path.write_text("\n".join(rows).replace("'", '"'))
    with pytest.raises(SizingError, match=message):
        sizing.row_drive(path)


# ----------------------------------------------------------------------------
# D2 at the reset edge
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_edge_takes_the_slowest_point_in_either_order(order):
    given = {("ss_hot", 1.2): 17.25, ("ss_cold", 1.2): 11.0, ("ss_hot", 1.4): 15.7,
             ("ss_cold", 1.4): 10.0}
    takeover = {("n", corner, drive): given[(corner, drive)]
                for corner in order for drive in (1.2, 1.4)}
    assert sizing.edge_fingers(takeover, [1.2, 1.4], 1.0) == ("ss_hot", 1.2, 17.25, 22)
    assert sizing.edge_fingers(takeover, [1.4, 1.2], 1.0) == ("ss_hot", 1.2, 17.25, 22)


@pytest.mark.parametrize("us, count", [(8.0, 10), (8.01, 11)])
def test_edge_fingers_just_past_the_target(us, count):
    takeover = {("n", "tt_room", 1.2): us}
    assert sizing.edge_fingers(takeover, [1.2], 1.0)[-1] == count


@pytest.mark.parametrize("takeover, drives, message", [
    ({},                                    [1.2], "no n finger value"),
    ({("n", "tt_room", 1.2): float("nan")}, [1.2], "must be a positive number"),
    ({("n", "tt_room", 1.2): 8.0},          [],    "no reset-edge drive"),
])
def test_edge_refuses_missing_or_garbled(takeover, drives, message):
    with pytest.raises(SizingError, match=message):
        sizing.edge_fingers(takeover, drives, 1.0)


def test_d2_takes_the_larger_of_conduction_and_edge():
    ron = {(kind, "tt_room", 1.033): 1000.0 for kind in "np"}
    units = {"n": (5.0, 10.0), "p": (5.0, 10.0)}
    plain = sizing.size(ron, {"n": 7.0, "p": 4.5}, 1.033, 200.0, 1.0, units)
    edged = sizing.size(ron, {"n": 7.0, "p": 4.5}, 1.033, 200.0, 1.0, units,
                        takeover={("n", "tt_room", 1.2): 40.0}, edge_drives=[1.2],
                        edge_limit_us=1.0)
    assert plain.passes["d2"][-1] < 50 == edged.passes["d2"][-1]
    assert edged.passes["d1"] == plain.passes["d1"]
