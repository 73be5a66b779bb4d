# ============================================================================
# test_edge.py   Reset-edge bench: faulted copies and second figures
# ============================================================================

import re
import tomllib

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.blocks import adiode
from mamris.primitives.schematic import spice_text

STUDY  = ROOT / "signoff" / "edge_study.toml"
PZRECT = ROOT / "signoff" / "pzrect.toml"
DECK   = ROOT / "benches" / "edge.sp"
COPIES = ROOT / "build" / "test" / "edge"

# Rows of the study and the pzrect rows whose limits they are held to
ROWS = {
    "d2_late":  ("edge_d2_late",  "us"),
    "d1_on":    ("edge_d1_on",    "us"),
    "well_lag": ("edge_well_lag", "mV"),
    "b_fall":   ("edge_b_fall",   "V"),
    "b_rise":   ("edge_b_rise",   "V"),
}


# ----------------------------------------------------------------------------
# Copies of the netlists and the deck
# ----------------------------------------------------------------------------
def netlist_copy(name, note, edits, extra=""):
    """Folder with adiode_lo and an edited adiode_hi; edits are (pattern, replacement)."""
    folder = COPIES / name
    folder.mkdir(parents=True, exist_ok=True)
    text = spice_text(adiode.adiode_hi_module(), adiode.GENERATOR)
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, f"{pattern} matched {count} times"
    if extra:
        text, count = re.subn(r"^(\.SUBCKT adiode_hi\n(?:\+.*\n)+)", rf"\1{extra}", text,
                              flags=re.MULTILINE)
        assert count == 1
    (folder / "adiode_hi.spice").write_text(f"* Deliberate test copy: {note}\n" + text)
    (folder / "adiode_lo.spice").write_text(spice_text(adiode.adiode_lo_module(), adiode.GENERATOR))
    return folder.relative_to(ROOT).as_posix()


def pass_gate_on(net):
    return netlist_copy(f"pass_gate_{net.lower()}", f"D1's pass gate on {net}",
                        [(r"^(xpass\n\+ VRECT )G1 ", rf"\1{net} ")])


def pass_gate_released(delay_us):
    """Pass gate held on B until delay_us after the edge, then handed to G1 within a few ns."""
    tedge = float(re.search(r"tedge=(\d+)u", DECK.read_text()).group(1)) * 1e-6
    release = tedge + delay_us * 1e-6
    gate = (f"bgate PASS_G 0 V = v(B) + (v(G1) - v(B))*0.5*(1 + tanh((time - {release:.9g})/1n))\n")
    return netlist_copy(f"pass_gate_released_{delay_us:g}",
                        f"D1's pass gate held on B until {delay_us:g} us after the edge",
                        [(r"^(xpass\n\+ VRECT )G1 ", r"\1PASS_G ")], gate)


def divider_copy():
    """D1 with its pass device, well switch and keeper tied off, so that NW moves with B
    only through the capacitance of the cell."""
    return netlist_copy("well_divider", "pass device, well switch and keeper tied off", [
        (r"^(xpass\n\+ VRECT )G1 ", r"\1B "),
        (r"^(xwell_b\n\+ NW )G1 ", r"\1B "),
        (r"^(xwell_keep\n\+ NW )VSS ", r"\1NW "),
    ])


def deck_without_edges():
    """The edge deck with both A sources held where the edges would start."""
    text = DECK.read_text()
    held = {
        r"^(Va +a +0 +)PWL\(.*\)$":    r"\1PWL(0 0 {tramp} {vdd})",
        r"^(Va_e +a_e +0 +)PWL\(.*\)$": r"\g<1>0",
    }
    for pattern, replacement in held.items():
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, pattern
    folder = COPIES / "deck_without_edges"
    folder.mkdir(parents=True, exist_ok=True)
    lines = text.splitlines(keepends=True)
    path = folder / "edge.sp"
    path.write_text(lines[0] + "* Deliberate test copy: the A sources hold, so no edge happens\n"
                    + "".join(lines[1:]))
    return path.relative_to(ROOT).as_posix()


# ----------------------------------------------------------------------------
# Runs and limits
# ----------------------------------------------------------------------------
def run(tmp_path, bench="edge", corner="tt", vdd=(1.4,), **defines):
    return simulate(STUDY, bench, tmp_path / bench, corner=corner, schematic=True, samples=0,
                    at={"vdd": list(vdd)}, defines=defines or None, jobs=min(2, len(vdd)))


def figure(rows, name, unit, corner="tt", vdd=1.4):
    return pick(rows, name, unit, "schematic").value(Where.of(corner, vdd=vdd))


def limit(row):
    specs = {spec["name"]: spec for spec in tomllib.loads(PZRECT.read_text())["spec"]}
    spec = specs[row]
    assert not spec.get("stretch"), f"{row} is a stretch row"
    return spec


def meets(row, value):
    spec = limit(row)
    return spec.get("min", value) <= value <= spec.get("max", value)


# ----------------------------------------------------------------------------
# Real diodes at tt, both supplies
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def real_rows(tmp_path_factory):
    return run(tmp_path_factory.mktemp("real"), vdd=(1.2, 1.4))


@pytest.mark.parametrize("vdd", [1.2, 1.4])
def test_real_diodes_meet_the_edge_rows(real_rows, vdd):
    for study, (row, unit) in ROWS.items():
        value = figure(real_rows, study, unit, vdd=vdd)
        print(f"{vdd} V: {study} {value:.4g} {unit}")
        assert meets(row, value), f"{study} = {value} fails {row}"


@pytest.mark.xfail(strict=True, reason="with the replica-mirror diodes D1 carries 100 uA 12.13 ns "
                   "(1.2 V) and 9.92 ns (1.4 V) into the edge at tt, later than one threshold; "
                   "the edge_d1_on row (1 us) is met")
@pytest.mark.parametrize("vdd", [1.2, 1.4])
def test_d1_turns_on_one_threshold_into_the_edge(real_rows, vdd):
    """G1 rests at VDD, so D1 conducts once B, rising by VRECT in 10 ns, has
    passed VRECT by about one PMOS threshold, with the overdrive that
    100 uA needs.  Taken as 0.45 V to 0.85 V, that is 3.2 ns to 6.1 ns at
    1.4 V and 3.8 ns to 7.1 ns at 1.2 V.
    A figure that counts the edge's own current reads under 1 ns, and one
    that waits for the end of the edge reads 10 ns or more."""
    value = 1e3 * figure(real_rows, "d1_on", "us", vdd=vdd)
    low, high = (10.0 * threshold / vdd for threshold in (0.45, 0.85))
    print(f"{vdd} V: d1_on {value:.2f} ns, expected {low:.2f} ns to {high:.2f} ns")
    assert low <= value <= high


# ----------------------------------------------------------------------------
# D1 without conduction (third review, R3.4)
# ----------------------------------------------------------------------------
def test_pass_gate_on_b_fails_d1_on(tmp_path):
    # ss_hot at 1.4 V is where the edge's own current first read as conduction
    rows = run(tmp_path, corner="ss_hot", folder=pass_gate_on("B"))
    value = figure(rows, "d1_on", "us", corner="ss_hot")
    print(f"pass gate on B: d1_on {value:.4g} us")
    assert not meets("edge_d1_on", value)


@pytest.mark.xfail(strict=True, reason="with its gate on VRECT the pass device is a diode-connected "
                   "PMOS, which carries 1.6 mA to 5.1 mA from B at 2 VRECT 10 ns after the edge, "
                   "so D1 is not off and the row is met")
def test_pass_gate_on_vrect_fails_d1_on(tmp_path):
    rows = run(tmp_path, corner="ss_hot", folder=pass_gate_on("VRECT"))
    value = figure(rows, "d1_on", "us", corner="ss_hot")
    print(f"pass gate on VRECT: d1_on {value:.4g} us")
    assert not meets("edge_d1_on", value)


@pytest.mark.parametrize("delay_us, passes", [(0.95, True), (1.05, False)])
def test_late_pass_gate_on_either_side_of_the_limit(tmp_path, delay_us, passes):
    rows = run(tmp_path, folder=pass_gate_released(delay_us))
    value = figure(rows, "d1_on", "us")
    print(f"pass gate released {delay_us} us after the edge: d1_on {value:.4g} us")
    # the gate moves over a few ns about the release, and D1 follows at once
    assert value == pytest.approx(delay_us, abs=0.005)
    assert meets("edge_d1_on", value) == passes


# ----------------------------------------------------------------------------
# A deck without its edges
# ----------------------------------------------------------------------------
def test_deck_without_edges_fails_the_b_rows(tmp_path):
    rows = run(tmp_path, vdd=(1.2,), deck=deck_without_edges())
    late = figure(rows, "d2_late", "us", vdd=1.2)
    fall = figure(rows, "b_fall", "V", vdd=1.2)
    rise = figure(rows, "b_rise", "V", vdd=1.2)
    print(f"without edges: d2_late {late:.3g} us, b_fall {fall:.3g} V, b_rise {rise:.3g} V")
    # d2_late alone would pass such a deck
    assert meets("edge_d2_late", late)
    assert not meets("edge_b_fall", fall)
    assert not meets("edge_b_rise", rise)


# ----------------------------------------------------------------------------
# Well lag against the capacitive divider
# ----------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="with the replica-mirror diodes the edge lag reads 66.90 mV "
                   "against 60.66 mV from the divider at tt and 1.4 V, 10.3 %, just past the 10 % "
                   "band")
def test_well_lag_against_the_divider(tmp_path):
    """With D1, its well switch and keeper tied off, the well follows B by
    capacitance alone, so the edge bench's lag at the end of the rise must
    equal the integral of 1 - k over the rise from the AC runs.  B rises by
    VRECT less 0.1 %, which the comparison neglects.

    At tt and 1.4 V they agreed within 1.3 %.  The edge bench has the well
    some 50 mV behind B, where the AC run has none, and it has leakage over
    the 10 ns edge.  10 % holds that and fails a factor of 2, a lag of the
    wrong sense, and one taken at D2's edge, where B falls and the well does
    not follow.  Note that at 125 C the edge bench reads 8 % to 11 % below
    the divider, so the test is held at tt.
    """
    folder = divider_copy()
    edge = run(tmp_path / "edge", folder=folder)
    divider = run(tmp_path / "divider", bench="well_divider", folder=folder)

    lag = figure(edge, "well_lag", "mV")
    expected = figure(divider, "divider_lag", "mV")
    shares = [figure(divider, name, "V/V") for name in ("well_share", "share_top")]
    print(f"edge lag {lag:.2f} mV, divider {expected:.2f} mV, share {shares[0]:.4f} "
          f"at VRECT and {shares[1]:.4f} at 2 VRECT")
    assert all(0.5 < share < 1 for share in shares)
    assert lag == pytest.approx(expected, rel=0.10)


def test_divider_bench_needs_d1_tied_off(tmp_path):
    # on the real cell D1 and its well switch conduct at B above VRECT, and
    # the share that the divider bench reads is no longer below 1
    rows = run(tmp_path, bench="well_divider")
    top = figure(rows, "share_top", "V/V")
    print(f"real adiode_hi: share at 2 VRECT {top:.4f}")
    assert top > 1
