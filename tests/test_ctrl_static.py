# ============================================================================
# test_ctrl_static.py   pzctrl cycle current against its held states
# ============================================================================

import math
import re
import tomllib

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.study.gate_records import digests, parse_include

STUDY   = ROOT / "signoff" / "ctrl_study.toml"
CYCLE   = ROOT / "tests" / "cases" / "ctrl_iq_tt.toml"
RECORDS = ROOT / "tests" / "cases" / "gate_records.inc"
DECKS   = [ROOT / "benches" / "ctrl.sp", ROOT / "benches" / "ctrl_static.sp"]
VDD     = 1.4
SOURCES = ["benches/ctrl.sp", "build/blocks/pzctrl.spice", "build/netlists/powersw_sw1.spice",
           "build/netlists/powersw_sw2.spice", "tests/cases/gate_records.inc"]
STATES  = {"q10": True, "q11": False, "q01": True}       # CLK high

# IBIAS feeds four mirror_n11 inputs in parallel, and each sink copies a
# quarter of it.  The held states draw IBIAS and the quarter that the PB
# diode takes from VDD.  Each detector load adds a quarter while its diode
# conducts.
QUARTER = 4

# The cycle figure against the held states plus each detector load for the
# share of the cycle in which B lies past that diode's rail.  The run of
# tests/cases/ctrl_iq_tt.toml read 14.95 nA against 13.79 nA (1.084).  The
# remaining 1.2 nA is current drawn while the cycle switches, which this
# test does not separate: the starved inverters and delay stages moving
# while the diodes relax, and the reset switch gates charged at each flip.
# A missing 2.5 nA branch reads 0.90 and an extra one 1.27.
CYCLE_RATIO = (0.97, 1.15)

# The B part of the cycle figure against the D1 detector load for the share
# of the cycle with B above VDD (0.606 against 0.635 nA in that run).
B_TOLERANCE = 0.10


class CaseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cycle figure and record
# ----------------------------------------------------------------------------
def read_cycle(path):
    """Supply current of the ctrl bench from its committed case, nA."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CaseError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from None

    figures = {}
    for name in ("iq_ctrl_na", "vdd_a", "b_a"):
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CaseError(f"{path}: {name} = {value!r} is not a finite number")
        figures[name] = float(value)
    if not re.fullmatch(r"[0-9a-f]{40}", str(data.get("commit", ""))):
        raise CaseError(f"{path}: commit '{data.get('commit')}' is no full commit")
    if data.get("where") != f"tt temp=27 vdd={VDD:g}":
        raise CaseError(f"{path}: where '{data.get('where')}' is not tt, 27 C, {VDD:g} V")

    sums = data.get("sha256")
    if not isinstance(sums, dict) or set(sums) != set(SOURCES):
        raise CaseError(f"{path}: sha256 must give exactly {', '.join(SOURCES)}")
    for name, digest in sums.items():
        if not re.fullmatch(r"[0-9a-f]{64}", str(digest)):
            raise CaseError(f"{path}: sha256 of {name} '{digest}' is no SHA-256")

    total = 1e9 * (figures["b_a"] - figures["vdd_a"])
    if abs(total - figures["iq_ctrl_na"]) > 1e-3 * abs(figures["iq_ctrl_na"]):
        raise CaseError(f"{path}: B less VDD gives {total:.4f} nA, iq_ctrl_na "
                        f"{figures['iq_ctrl_na']:.4f} nA")
    return {"total": figures["iq_ctrl_na"], "b": 1e9 * figures["b_a"], "sha256": sums}



def share_beyond(times, values, level, above):
    """Share of a piecewise-linear record that lies above (or below) level."""
    if len(times) != len(values) or len(times) < 2:
        raise CaseError(f"{len(times)} times against {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CaseError("the time does not rise at every point")
    inside = 0.0
    for (start, first), (end, last) in zip(zip(times, values), zip(times[1:], values[1:])):
        first, last = (first - level, last - level) if above else (level - first, level - last)
        if first > 0 and last > 0:
            inside += end - start
        elif first > 0 or last > 0:
            inside += (end - start) * max(first, last) / abs(last - first)
    return inside / (times[-1] - times[0])


def conduction_shares(text, vdd=VDD):
    """Share of the cycle with B above VDD (D1) and below VSS (D2)."""
    waves, _ = parse_include(text)
    node = f"rec_b_{vdd:.1f}".replace(".", "v")
    if node not in waves:
        raise CaseError(f"the record holds no {node}")
    times, values = waves[node]
    return share_beyond(times, values, vdd, above=True), share_beyond(times, values, 0.0,
                                                                       above=False)


def deck_ibias_na(text):
    found = re.findall(r"^\.param\b[^\n]*?\bibias=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CaseError(f"{len(found)} '.param ibias=' lines, expected one")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)n", found[0])
    if not match:
        raise CaseError(f"ibias={found[0]} is not a number of nA")
    return float(match.group(1))


def cycle_agrees(cycle_na, expected_na):
    if not expected_na > 0:
        raise CaseError(f"expected cycle current {expected_na} nA is not positive")
    low, high = CYCLE_RATIO
    return low <= cycle_na / expected_na <= high


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def test_committed_cycle_case_reads():
    cycle = read_cycle(CYCLE)
    assert cycle["total"] == pytest.approx(14.374, abs=1e-3)
    assert cycle["b"] == pytest.approx(0.6672, abs=1e-4)


def test_cycle_case_rests_on_the_current_sources():
    # a changed deck, netlist or record needs the ctrl run of the case again;
    # tests/test_gate_records.py tests the digests themselves
    assert read_cycle(CYCLE)["sha256"] == digests(sources=SOURCES)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("iq_ctrl_na = 14.3739103", "iq_ctrl_na = 16.0"), "B less VDD"),
    (lambda text: text.replace("b_a        = 6.672403e-10", "b_a = nan"), "b_a = nan"),
    (lambda text: text.replace("vdd_a      = -1.370667e-08\n", ""), "vdd_a = None"),
    (lambda text: text.replace("tt temp=27 vdd=1.4", "tt temp=27 vdd=1.2"), "where"),
    (lambda text: re.sub(r'commit  = "[0-9a-f]+"', 'commit  = "f444fc8"', text), "no full commit"),
    (lambda text: text.replace('"benches/ctrl.sp"', '"benches/other.sp"'), "must give exactly"),
    (lambda text: text.replace('= "78d2d473', '= "78d2d4', 1), "no SHA-256"),
    (lambda text: text.replace("= ", "== ", 1), "Invalid value"),
])
def test_garbled_cycle_case_fails(tmp_path, change, message):
    path = tmp_path / "case.toml"
    path.write_text(change(CYCLE.read_text()))
    with pytest.raises(CaseError, match=message):
        read_cycle(path)


def test_missing_cycle_case_fails(tmp_path):
    with pytest.raises(CaseError, match="missing"):
        read_cycle(tmp_path / "case.toml")


@pytest.mark.parametrize("values, above, share", [
    ([0.0, 2.0, 0.0, 0.0], True, 1 / 3),          # triangle over level 1 for 1 of 3 s
    ([0.0, 2.0, 0.0, 0.0], False, 2 / 3),
    ([2.0, 2.0, 2.0, 2.0], True, 1.0),
    ([1.0, 1.0, 1.0, 1.0], True, 0.0),            # on the level counts as neither
])
def test_share_beyond(values, above, share):
    assert share_beyond([0.0, 1.0, 2.0, 3.0], values, 1.0, above) == pytest.approx(share)


@pytest.mark.parametrize("times, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0]),
                                           ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])])
def test_share_of_a_garbled_record_fails(times, values):
    with pytest.raises(CaseError):
        share_beyond(times, values, 0.5, True)


def test_shares_of_the_records():
    high, low = conduction_shares(RECORDS.read_text())
    print(f"\nB above VDD {high:.4f}, below VSS {low:.4f} of the cycle")
    assert 0.2 < high < 0.3 and 0.2 < low < 0.3


def test_both_decks_bias_at_10_na():
    assert [deck_ibias_na(path.read_text()) for path in DECKS] == [10.0, 10.0]


@pytest.mark.parametrize("text, message", [
    ("* none\n", "0 '.param ibias=' lines"),
    (".param ibias=10u\n", "not a number of nA"),
    (".param ibias=10n\n.param ibias=5n\n", "2 '.param ibias=' lines"),
])
def test_deck_bias_missing_or_garbled_fails(text, message):
    with pytest.raises(CaseError, match=message):
        deck_ibias_na(text)


@pytest.mark.parametrize("cycle, agrees", [
    (13.79 * 0.969, False), (13.79 * 0.97, True), (13.79 * 1.15, True), (13.79 * 1.151, False),
    (13.79 * 2, False), (13.79 / 2, False), (13.79 - 2.5, False), (13.79 + 2.5 + 1.2, False),
])
def test_cycle_tolerance(cycle, agrees):
    assert cycle_agrees(cycle, 13.79) is agrees


def test_cycle_against_nothing_fails():
    with pytest.raises(CaseError, match="not positive"):
        cycle_agrees(14.9, 0.0)


# ----------------------------------------------------------------------------
# Static bench at tt and 1.4 V: one run of about 45 s of CPU
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return simulate(STUDY, "ctrl_static", tmp_path_factory.mktemp("ctrl_static"), corner="tt",
                    schematic=True, samples=0, at={"vdd": [VDD]}, jobs=1)


def figure(rows, name, unit):
    return pick(rows, name, unit, "schematic").value(Where.of("tt", vdd=VDD))


def held(rows):
    return [figure(rows, f"ctrl_static_iq_{state}", "nA") for state in STATES]


def test_held_states_against_the_bias_branches(rows):
    ibias = deck_ibias_na(DECKS[1].read_text())
    for state, high in STATES.items():
        clk = figure(rows, f"ctrl_static_clk_{state}", "V")
        assert clk > 0.9 * VDD if high else clk < 0.1 * VDD, f"CLK {clk:.3f} V at {state}"

    currents = held(rows)
    print(f"\nheld {', '.join(f'{value:.3f}' for value in currents)} nA, "
          f"IBIAS and PB {ibias * (1 + 1 / QUARTER):.3f} nA")
    for current in currents:
        assert current == pytest.approx(ibias * (1 + 1 / QUARTER), rel=0.03)


def test_detector_loads(rows):
    ibias = deck_ibias_na(DECKS[1].read_text())
    rest = sum(held(rows)) / len(STATES)
    d1, d2 = (figure(rows, f"ctrl_static_iq_{name}", "nA") - rest for name in ("d1", "d2"))
    from_b = figure(rows, "ctrl_static_b_d1", "nA")
    print(f"\nD1 load {d1:.3f} nA ({from_b:.3f} nA from B), D2 load {d2:.3f} nA")
    assert d1 == pytest.approx(ibias / QUARTER, rel=0.05)
    assert from_b == pytest.approx(ibias / QUARTER, rel=0.05)
    assert d2 == pytest.approx(ibias / QUARTER, rel=0.05)


def test_cycle_against_the_held_states(rows):
    cycle = read_cycle(CYCLE)
    high, low = conduction_shares(RECORDS.read_text())
    rest = sum(held(rows)) / len(STATES)
    d1 = figure(rows, "ctrl_static_iq_d1", "nA") - rest
    d2 = figure(rows, "ctrl_static_iq_d2", "nA") - rest
    expected = rest + d1 * high + d2 * low
    from_b = figure(rows, "ctrl_static_b_d1", "nA") * high
    print(f"\ncycle {cycle['total']:.3f} nA against {expected:.3f} nA "
          f"({cycle['total'] / expected:.3f}), B {cycle['b']:.3f} nA against {from_b:.3f} nA")
    assert cycle_agrees(cycle["total"], expected)
    assert cycle["b"] == pytest.approx(from_b, rel=B_TOLERANCE)
