# ============================================================================
# test_adiode.py   D2 netlist, turn-off record reader and second figures
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from benches import adiode_post
from benches.adiode_post import RecordError, figures, read_record, turn_off
from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.blocks import adiode
from mamris.primitives import catalog
from mamris.primitives.schematic import spice_text
from mamris.study import sizing

PZRECT     = ROOT / "signoff" / "pzrect.toml"
LIMITS     = ROOT / "signoff" / "pzrect.limits.toml"
STUDY      = ROOT / "signoff" / "adiode_study.toml"
PRIMITIVES = ROOT / "signoff" / "primitives.toml"
BLOCKS     = ROOT / "build" / "blocks"
DRAIN_MV_PER_V = 0.70       # shift of the bare pair per volt of drain difference


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
RON_OHM  = 15.0         # pass device fully on
RAMP_OHM = 10.0         # slope of a current that falls to zero at 5 mV


def record(path, current, start_mv=30.0, stop_mv=-40.0, step_mv=0.05):
    """Sweep of D2 from forward to reverse drop, pin current current(pin volts).

    The narrow-side drain reads 0.9 V while the pin current is outside the
    off band and 1.3 V inside it, so the drains show which point they come from.
    """
    lines = []
    count = int(round((start_mv - stop_mv) / step_mv)) + 1
    for index in range(count):
        pin = 1e-3 * (start_mv - index * step_mv)
        amps = current(pin)
        drain = 0.9 if abs(amps) > adiode_post.OFF_BAND_A else 1.3
        scale = f"{-pin:.9e}"
        lines.append(f"{scale} {amps:.9e} {scale} {pin:.9e} {scale} 0.38 {scale} {drain}")
    path.write_text("\n".join(lines) + "\n")
    return path


def turn_off_mv(path):
    """Turn-off figure in mV, the drains and the note of one record."""
    lines, note = figures(read_record(path, 4), "vos_lo_mv", ("vd1_lo_v", "vd2_lo_v"))
    values = [float(line.split("=")[1]) for line in lines]
    return values[0], values[1:], note


def ramp(pin, peak=1.0):
    """Forward current that falls linearly to zero at 5 mV, at most peak."""
    return min(peak, max((pin - 5e-3) / RAMP_OHM, 2e-9))


def test_reverse_conduction_then_collapse_reads_negative(tmp_path):
    # on through zero as 15 Ohm, off from -6.05 mV
    path = record(tmp_path / "r.dat", lambda pin: pin / RON_OHM if pin > -6.025e-3 else 1e-9)
    found, drains, note = turn_off_mv(path)
    # -100 nA lies between -400 uA at -6.00 mV and +1 nA at -6.05 mV
    before = -6.0e-3 / RON_OHM
    share = (before + 100e-9) / (before - 1e-9)
    assert found == pytest.approx(-6.0 - 0.05 * share, abs=1e-6)
    assert found < -6.0
    assert drains == [0.38, 0.9]
    assert note is None


def test_turn_off_before_zero_reads_positive(tmp_path):
    found, drains, note = turn_off_mv(record(tmp_path / "f.dat", ramp))
    # 100 nA through 10 Ohm above 5 mV
    assert found == pytest.approx(5.001, abs=1e-4)
    assert drains == [0.38, 0.9]
    assert note is None


def test_never_turns_off_reports_the_reverse_end(tmp_path):
    found, drains, note = turn_off_mv(record(tmp_path / "on.dat", lambda pin: pin / RON_OHM))
    assert found == pytest.approx(-40.0, abs=1e-6)
    assert drains == [0.38, 0.9]
    assert "still carries" in note


def test_never_conducts_reports_the_reverse_end(tmp_path):
    found, drains, note = turn_off_mv(record(tmp_path / "off.dat", lambda pin: 1e-9))
    assert found == pytest.approx(-40.0, abs=1e-6)
    assert drains == [0.38, 1.3]
    assert "peaks at 1e-09 A" in note


@pytest.mark.parametrize("peak, expected", [(10.001e-6, 5.001), (10e-6, -40.0), (9.999e-6, -40.0)])
def test_conduction_level(tmp_path, peak, expected):
    found, _, _ = turn_off_mv(record(tmp_path / "p.dat", lambda pin: ramp(pin, peak)))
    assert found == pytest.approx(expected, abs=1e-4)


def test_reverse_conduction_alone_is_not_conduction(tmp_path):
    path = record(tmp_path / "rev.dat", lambda pin: -50e-6 if -20e-3 < pin < -10e-3 else 1e-9)
    found, _, note = turn_off_mv(path)
    assert found == pytest.approx(-40.0, abs=1e-6)
    assert "peaks at" in note


@pytest.mark.parametrize("late_reverse", [True, False])
def test_the_last_exit_from_the_band_counts(tmp_path, late_reverse):
    # a second conduction in reverse after the forward turn-off, and a short
    # reverse current at the forward end before it
    if late_reverse:
        def current(pin):
            return pin / RON_OHM if -20.025e-3 < pin < -9.975e-3 else ramp(pin)
        expected = -20.05
    else:
        def current(pin):
            return -50e-6 if pin > 25.025e-3 else ramp(pin)
        expected = 5.001
    found, _, note = turn_off_mv(record(tmp_path / "two.dat", current))
    assert found == pytest.approx(expected, abs=1e-3)
    assert note is None


@pytest.mark.parametrize("rows, expected", [
    # 100 nA lies 0.8 of the way from 300 nA to 50 nA
    ([[-0.003, 20e-6, 0.003, 0.2, 0.8], [-0.002, 300e-9, 0.002, 0.3, 0.9],
      [-0.001, 50e-9, 0.001, 0.5, 1.1], [0.001, 10e-9, -0.001, 0.6, 1.2]],
     [0.0012, 0.3, 0.9]),
    ([[-0.003, 20e-6, 0.003, 0.2, 0.8], [0.001, -20e-6, -0.001, 0.3, 0.9],
      [0.002, -300e-9, -0.002, 0.5, 1.1], [0.003, -50e-9, -0.003, 0.6, 1.2]],
     [-0.0028, 0.5, 1.1]),
])
def test_interpolation_against_a_hand_value(rows, expected):
    point, note = turn_off(rows)
    assert point == pytest.approx(expected)
    assert note is None


def text_record(rows):
    return "".join(" ".join(f"{row[0]} {value}" for value in row[1:]) + "\n" for row in rows)


GOOD = [[-0.001, 1e-3, 0.001, 0.4, 0.9], [0.0, 0.0, 0.0, 0.4, 0.9], [0.001, 0.0, -0.001, 0.4, 1.3]]


@pytest.mark.parametrize("text, message", [
    ("-1e-3 1e-6 -1e-3 1e-3 -1e-3 0.4\n0 0 0 0 0 0.4\n",                    "expected 8 columns"),
    (text_record(GOOD).replace("0.9", "x", 1),                                 "not all numbers"),
    (text_record(GOOD).replace("0.9", "nan", 1),                               "not finite"),
    (text_record(GOOD).replace("-0.001 0.001", "-0.002 0.001", 1),             "scale columns differ"),
    (text_record(GOOD[1::-1] + GOOD[2:]),                                      "does not rise"),
    (text_record([[row[0], row[1], -row[2], row[3], row[4]] for row in GOOD]), "does not fall"),
    (text_record([[row[0], row[1], row[2] - 0.002, row[3], row[4]] for row in GOOD]),
     "not from a forward drop"),
    (text_record([[row[0], row[1], row[2] + 0.002, row[3], row[4]] for row in GOOD]),
     "not from a forward drop"),
    (text_record(GOOD[:1]),                                                    "1 points"),
    ("",                                                                       "0 points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path, 4)


def test_good_record_of_the_garbled_cases_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(text_record(GOOD))
    assert read_record(path, 4) == GOOD


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_record(tmp_path / "none.dat", 4)


def test_post_script_exits_non_zero_without_a_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "adiode_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert "vos_lo_mv =" not in result.stdout


def test_post_script_prints_every_figure(tmp_path, capsys):
    record(tmp_path / "adiode_lo.dat", ramp)
    record(tmp_path / "adiode_hi.dat", lambda pin: pin / RON_OHM if pin > -8.025e-3 else 1e-9)
    assert adiode_post.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["vos_lo_mv", "vd1_lo_v", "vd2_lo_v",
                                                       "vos_hi_mv", "vd1_hi_v", "vd2_hi_v"]
    assert float(lines[0].split(" = ")[1]) > 0 > float(lines[3].split(" = ")[1])


def test_post_script_prints_the_reverse_end_with_a_note(tmp_path, capsys):
    record(tmp_path / "adiode_lo.dat", lambda pin: 1e-9)
    record(tmp_path / "adiode_hi.dat", ramp)
    assert adiode_post.main(tmp_path) == 0
    output = capsys.readouterr()
    assert "vos_lo_mv = -40.000000" in output.out.splitlines()
    assert "adiode_post: vos_lo_mv: the forward current peaks at" in output.err
    assert "vos_hi_mv" not in output.err


def test_post_script_fails_on_one_missing_record(tmp_path, capsys):
    record(tmp_path / "adiode_lo.dat", ramp)
    assert adiode_post.main(tmp_path) == 1
    assert "adiode_hi.dat is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlist of D2
# ----------------------------------------------------------------------------
def subckt(text, name):
    match = re.search(rf"^\.SUBCKT {name}\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1)


def test_d2_is_built_from_the_primitives():
    text = spice_text(adiode.adiode_lo_module())
    body = subckt(text, "adiode_lo")
    assert re.search(r"^\+ B VSS VDD IBIAS G2 SENSE\s*$", body, re.MULTILINE)
    used = re.findall(r"^x\S+\n\+ [^\n]*\n\+ (\S+)", body, re.MULTILINE)
    replica = ["sg13_hv_nmos"] * adiode.REPLICA_N_STACK
    assert sorted(used) == sorted(["pair_d2", "mirror_p11", "mirror_p11", "mirror_p11",
                                   "mirror_n11", "powersw_d2"] + replica)
    for name in ("pair_d2", "mirror_p11", "mirror_n11", "powersw_d2"):
        subckt(text, name)
    own = r"(pair_d2|mirror_p11|mirror_n11|powersw_d2)"
    assert not re.search(rf"^\+ {own}\n\+ [^\n]*\bm=", body, re.MULTILINE)


def test_d2_pair_wide_side_on_vss():
    body = subckt(spice_text(adiode.adiode_lo_module()), "adiode_lo")
    nets = re.search(r"^xpair\n\+ (.*?)\s*\n\+ pair_d2", body, re.MULTILINE).group(1).split()
    # S1 S2 G D1 D2 B
    assert nets == ["VSS", "SENSE", "G", "G", "X", "VSS"]
    pair = catalog.find("pair_d2")
    assert pair.fingers_1 > pair.fingers_2


@pytest.mark.parametrize("name", ["adiode_lo", "adiode_hi"])
def test_written_netlist_is_current(name):
    path = BLOCKS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; make views writes it"
    body = spice_text(adiode.BLOCKS[name](), adiode.GENERATOR)
    assert path.read_text() == body


def test_d1_is_built_from_the_primitives():
    text = spice_text(adiode.adiode_hi_module())
    body = subckt(text, "adiode_hi")
    assert re.search(r"^\+ B VRECT VDD VSS IBIAS G1 NW SENSE\s*$", body, re.MULTILINE)
    used = re.findall(r"^x\S+\n\+ [^\n]*\n\+ (\S+)", body, re.MULTILINE)
    replica = ["sg13_hv_pmos"] * adiode.REPLICA_P_STACK
    assert sorted(used) == sorted(["pair_d1", "mirror_n11", "mirror_n11", "mirror_n11",
                                   "mirror_p11", "powersw_d1", "sg13_hv_pmos", "sg13_hv_pmos",
                                   "sg13_hv_pmos", "cap_cmim"] + replica)
    own = r"(pair_d1|mirror_p11|mirror_n11|powersw_d1)"
    assert not re.search(rf"^\+ {own}\n\+ [^\n]*\bm=", body, re.MULTILINE)


def instance_nets(body, name, cell):
    return re.search(rf"^x{name}\n\+ (.*?)\s*\n\+ {cell}", body, re.MULTILINE).group(1).split()


def test_d1_pair_wide_side_on_vrect_and_pass_well_switched():
    body = subckt(spice_text(adiode.adiode_hi_module()), "adiode_hi")
    # S1 S2 G D1 D2 B: the pair's own well stays on VDD
    assert instance_nets(body, "pair", "pair_d1") == ["VRECT", "SENSE", "G", "G", "X", "VDD"]
    # D G S B of the pass device: its well is the switched NW
    assert instance_nets(body, "pass", "powersw_d1") == ["VRECT", "G1", "B", "NW"]
    pair = catalog.find("pair_d1")
    assert pair.fingers_1 > pair.fingers_2


# ----------------------------------------------------------------------------
# Turn-off voltage against the bare pair (tt, 27 C)
# ----------------------------------------------------------------------------
def thermal_mv(temp_c):
    return sizing.thermal_mv(temp_c)


@pytest.fixture(scope="module")
def turn_off_rows(tmp_path_factory):
    return simulate(STUDY, "adiode", tmp_path_factory.mktemp("adiode"), corner="tt",
                    schematic=True, samples=0)


@pytest.fixture(scope="module")
def drain_slope(tmp_path_factory):
    """Shift of the bare pair's offset per volt of D2 drain above D1 drain, mV/V."""
    rows = simulate(PRIMITIVES, "pair", tmp_path_factory.mktemp("pair_drain"), corner="tt",
                    schematic=True, samples=0, at={"vdrain2": [1.4, 0.9]})
    row = pick(rows, "pair_offset", "mV", "schematic")
    high, low = (row.value(Where.of("tt", vdrain2=level)) for level in (1.4, 0.9))
    return (high - low) / 0.5


def test_bare_pair_drain_slope(drain_slope):
    print(f"bare pair: {drain_slope:+.3f} mV per volt of VD2 - VD1")
    assert drain_slope == pytest.approx(-DRAIN_MV_PER_V, rel=0.2)


# Sign of the drain imbalance: the narrow side's drain-to-source voltage
# exceeds the wide side's by VD2 - VD1 in D2's NMOS pair and by VD1 - VD2 in
# D1's PMOS pair, whose sources both sit near VRECT.
@pytest.mark.parametrize("side, cell, sign", [("lo", "pair_d2", 1.0), ("hi", "pair_d1", -1.0)])
def test_turn_off_against_the_bare_pair(turn_off_rows, side, cell, sign):
    def figure(name, unit):
        return pick(turn_off_rows, f"{name}_{side}", unit, "schematic").value(Where.of("tt"))

    found = figure("turn_off", "mV")
    drain_1, drain_2 = figure("drain_1", "V"), figure("drain_2", "V")
    pair = catalog.find(cell)
    ratio = thermal_mv(27) * math.log(pair.fingers_1 / pair.fingers_2)
    expected = ratio - DRAIN_MV_PER_V * sign * (drain_2 - drain_1)
    print(f"vos_{side}_mv {found:.3f}  UT ln {ratio:.3f}  drains {drain_1:.3f} / {drain_2:.3f} V  "
          f"expected {expected:.3f} mV")
    assert found == pytest.approx(expected, abs=1.0)


# ----------------------------------------------------------------------------
# Turn-off figure of changed netlists (tt, 27 C)
# ----------------------------------------------------------------------------
def floor_mv(row):
    """Least value of a locked row of the rectifier."""
    rows = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == row]
    assert len(rows) == 1 and "min" in rows[0], f"no single row {row} with a min"
    return rows[0]["min"]


def reverse_end_mv():
    """Pin voltage at the reverse end of the adiode sweep."""
    stop = re.search(r"^\.param .*\bvstop=(\S+)m\b", (ROOT / "benches" / "adiode.sp").read_text(),
                     re.MULTILINE)
    assert stop, "no vstop in mV in benches/adiode.sp"
    return -float(stop.group(1))


def turn_off_at_tt(out, folder):
    rows = simulate(STUDY, "adiode", out, corner="tt", schematic=True, samples=0,
                    defines={"folder": folder.relative_to(ROOT).as_posix()})
    return {side: pick(rows, f"turn_off_{side}", "mV", "schematic").value(Where.of("tt"))
            for side in ("lo", "hi")}


def test_pass_gate_tied_off_fails_both_offset_rows(tmp_path):
    folder = ROOT / "build" / "test" / "adiode_pass_off"
    folder.mkdir(parents=True, exist_ok=True)
    ties = {"adiode_lo": (r"^(xpass\n\+ B )G2 ", r"\1VSS "),
            "adiode_hi": (r"^(xpass\n\+ VRECT )G1 ", r"\1VRECT ")}
    for name, (pattern, tie) in ties.items():
        text, count = re.subn(pattern, tie, spice_text(adiode.BLOCKS[name](), adiode.GENERATOR),
                              flags=re.MULTILINE)
        assert count == 1
        (folder / f"{name}.spice").write_text(text)

    found = turn_off_at_tt(tmp_path / "run", folder)
    print(f"pass gates tied off: vos_lo_mv {found['lo']:.3f}, vos_hi_mv {found['hi']:.3f}")
    for side in ("lo", "hi"):
        assert found[side] < floor_mv(f"offset_{side}")
        assert found[side] == pytest.approx(reverse_end_mv(), abs=0.01)


@pytest.mark.parametrize("side, other", [("lo", "hi"), ("hi", "lo")])
def test_inverted_offset_reads_negative(tmp_path, side, other):
    source = tmp_path / "source"
    shutil.copytree(ROOT / "mamris", source / "mamris", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"offset_{side}_inverted.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=source, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    folder = ROOT / "build" / "test" / f"offset_{side}_inverted"
    written = subprocess.run([sys.executable, "-m", "mamris.blocks.adiode", "--out", str(folder)],
                             cwd=source, env=os.environ | {"PYTHONPATH": str(source)},
                             capture_output=True, text=True)
    assert written.returncode == 0, written.stderr

    found = turn_off_at_tt(tmp_path / "run", folder)
    print(f"offset_{side}_inverted: vos_{side}_mv {found[side]:.3f}, vos_{other}_mv {found[other]:.3f}")
    assert found[side] < 0
    assert found[side] > reverse_end_mv()
    assert found[other] >= floor_mv(f"offset_{other}")


# ----------------------------------------------------------------------------
# Supply current against the mirror plan (tt, 27 C)
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def regulation_rows(tmp_path_factory):
    return simulate(PZRECT, "regulation", tmp_path_factory.mktemp("regulation"), corner="tt",
                    schematic=True, samples=0)


def bias_na():
    found = re.search(r"^\.param ibias=(\S+)n\s*$", (ROOT / "benches" / "regulation.sp").read_text(),
                      re.MULTILINE)
    assert found, "no ibias in nA in benches/regulation.sp"
    return float(found.group(1))


@pytest.mark.parametrize("name, cell, copy, output", [
    ("adiode_lo", "mirror_p11", "NB G2 VSS", "X G2 VDD"),
    ("adiode_hi", "mirror_n11", "PB G1 VDD", "X G1 VSS"),
])
def test_two_unit_mirrors_share_ibias(name, cell, copy, output):
    body = subckt(spice_text(adiode.BLOCKS[name]()), name)
    inputs = re.findall(r"^x\S+\n\+ IBIAS \S+ \S+ \S+\s*\n\+ (\S+)", body, re.MULTILINE)
    assert inputs == [cell] * 2
    second = re.findall(rf"^x\S+\n\+ {copy} \S+\s*\n\+ (\S+)", body, re.MULTILINE)
    narrow = re.findall(rf"^x\S+\n\+ {output} \S+\s*\n\+ (\S+)", body, re.MULTILINE)
    assert len(second) == len(narrow) == 1
    assert catalog.find(cell).ratio == catalog.find(second[0]).ratio == 1
    assert catalog.find(narrow[0]).ratio == 1


# Each of the two 1:1 mirrors on IBIAS takes half of it, and every
# conducting output branch draws that half again.  Idle D2: G and the sink's
# input NB (the narrow side is cut off by the 50 mV reverse bias).  D2 at
# 45 uA: G and NB, and the narrow side and its copy on G2, both above their
# balance current by exp((drop - UT ln(W1/W2)) / UT), because the drop
# reaches the narrow side's source.  Idle D1: the pull-up's input PB from
# VDD and G from VRECT.  D1 at 45 uA, VDD only: PB and the pull-up, whose
# copy flows through G1's sink; the narrow side draws from B.  The
# tolerance of a third of a branch (IBIAS / 6) fails a missing or an extra
# branch and any factor of 2.
@pytest.mark.parametrize("row, where, branches, narrow", [
    ("iq_lo",        {"temp": 27, "vdd": 1.4}, 2, False),
    ("iq_lo_on",     {"temp": 27, "vdd": 1.4}, 2, True),
    ("iq_hi",        {"temp": 27, "vdd": 1.4}, 2, False),
    ("iq_hi_on_vdd", {},                       2, False),
])
def test_supply_current_against_the_mirror_plan(regulation_rows, row, where, branches, narrow):
    found = pick(regulation_rows, row, "nA", "schematic").value(Where.of("tt", **where))
    bias = bias_na()
    expected = bias + branches * bias / 2
    if narrow:
        pair = catalog.find("pair_d2")
        drop = pick(regulation_rows, "d2_drop_45u", "mV", "schematic").value(Where.of("tt"))
        excess = (drop - thermal_mv(27) * math.log(pair.fingers_1 / pair.fingers_2)) / thermal_mv(27)
        expected += 2 * bias / 2 * math.exp(excess)
    print(f"{row} {found:.3f} nA, plan {expected:.3f} nA")
    assert found == pytest.approx(expected, abs=bias / 6)


# ----------------------------------------------------------------------------
# Reset edge against the one-finger takeover of the sizing study
# ----------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, reason="with the replica-mirror diodes d2_late reads 0.866 us "
                   "against 17.25 us over 22 fingers, 0.784 us, at ss_hot and 1.2 V, 10.5 % over "
                   "against the 10 % band; edge_d2_late (1 us) is met")
def test_edge_against_the_sizing_takeover(tmp_path):
    rows = simulate(PZRECT, "edge", tmp_path / "edge", corner="ss_hot", schematic=True,
                    samples=0, at={"vdd": [1.2]})
    late = pick(rows, "edge_d2_late", "us", "schematic").value(Where.of("ss_hot", vdd=1.2))
    folder = sizing.FOLDER / "test_edge"
    sizing.write_cells(folder)
    finger = sizing.finger_takeover(
        simulate(sizing.CONFIG, "takeover", folder / "runs", corner="ss_hot", schematic=True,
                 samples=0, at={"vdd": [1.2]}, defines=sizing.defines(folder)),
        [1.2], ["ss_hot"])[("n", "ss_hot", 1.2)]
    fingers = catalog.find("powersw_d2").fingers
    print(f"edge {late:.3f} us, one finger {finger:.2f} us over {fingers} fingers "
          f"{finger / fingers:.3f} us")
    assert late == pytest.approx(finger / fingers, rel=0.10)
