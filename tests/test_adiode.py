# ============================================================================
# test_adiode.py   D2 netlist, turn-off record reader and second figures
# ============================================================================

import math
import re
import subprocess
import sys

import pytest

from benches import adiode_post
from benches.adiode_post import RecordError, figures, read_record, turn_off
from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.blocks import adiode
from mamris.primitives import catalog
from mamris.primitives.schematic import spice_text
from mamris.study import sizing

PZRECT     = ROOT / "signoff" / "pzrect.toml"
STUDY      = ROOT / "signoff" / "adiode_study.toml"
PRIMITIVES = ROOT / "signoff" / "primitives.toml"
BLOCKS     = ROOT / "build" / "blocks"
DRAIN_MV_PER_V = 0.70       # shift of the bare pair per volt of drain difference


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
def record(path, off_mv, step_mv=0.05, start_mv=-20.0, stop_mv=10.0, on_amps=45e-6):
    """Sweep of B whose current collapses at off_mv, with two drain columns."""
    lines = []
    count = int(round((stop_mv - start_mv) / step_mv)) + 1
    for index in range(count):
        volts = 1e-3 * (start_mv + index * step_mv)
        amps = on_amps * math.exp((1e-3 * off_mv - volts) / 1e-3) if volts > 1e-3 * off_mv \
            else on_amps
        amps = min(amps, on_amps)
        lines.append(f"{volts:.6e} {amps:.6e} {volts:.6e} 0.38 {volts:.6e} 0.92")
    path.write_text("\n".join(lines) + "\n")
    return path


def vos(path):
    line = figures(read_record(path, 3), "vos_lo_mv", -1.0, ("vd1_lo_v", "vd2_lo_v"))[0]
    return float(line.split("=")[1])


@pytest.mark.parametrize("off_mv", [2.0, -2.0])
def test_reverse_conduction_sign(tmp_path, off_mv):
    # current falls through 100 nA ln(450) x 1 mV past off_mv
    expected = -(off_mv + math.log(450))
    assert vos(record(tmp_path / "r.dat", off_mv)) == pytest.approx(expected, abs=0.06)


def test_plus_and_minus_two_give_opposite_signs(tmp_path):
    late = vos(record(tmp_path / "late.dat", 2.0 - math.log(450)))
    early = vos(record(tmp_path / "early.dat", -2.0 - math.log(450)))
    assert late == pytest.approx(-2.0, abs=0.06)
    assert early == pytest.approx(2.0, abs=0.06)


def test_interpolation_against_a_hand_value():
    rows = [[-0.003, 1e-6, 0.2, 0.8], [-0.002, 300e-9, 0.3, 0.9], [-0.001, 50e-9, 0.5, 1.1]]
    point = turn_off(rows)
    # 100 nA lies 0.8 of the way from 300 nA to 50 nA; the drains are those
    # of the last point that conducts
    assert point == pytest.approx([-0.0012, 300e-9, 0.3, 0.9])


def test_no_turn_off_fails(tmp_path):
    path = tmp_path / "on.dat"
    path.write_text("\n".join(f"{v:.6e} 1e-6 {v:.6e} 0.4 {v:.6e} 0.9"
                              for v in (-0.01, 0.0, 0.01)) + "\n")
    with pytest.raises(RecordError, match="never turns off"):
        vos(path)


def test_no_conduction_fails(tmp_path):
    path = tmp_path / "off.dat"
    path.write_text("\n".join(f"{v:.6e} 1e-12 {v:.6e} 0.4 {v:.6e} 0.9"
                              for v in (-0.01, 0.0, 0.01)) + "\n")
    with pytest.raises(RecordError, match="never conducts"):
        vos(path)


@pytest.mark.parametrize("text, message", [
    ("-1e-3 1e-6 -1e-3 0.4\n0 0 0 0.4\n",                           "expected 6 columns"),
    ("-1e-3 1e-6 -1e-3 0.4 -1e-3 x\n0 0 0 0.4 0 0.9\n",              "not all numbers"),
    ("-1e-3 nan -1e-3 0.4 -1e-3 0.9\n0 0 0 0.4 0 0.9\n",             "not finite"),
    ("-1e-3 1e-6 -2e-3 0.4 -1e-3 0.9\n0 0 0 0.4 0 0.9\n",            "scale columns differ"),
    ("0 1e-6 0 0.4 0 0.9\n-1e-3 0 -1e-3 0.4 -1e-3 0.9\n",            "does not rise"),
    ("0 1e-6 0 0.4 0 0.9\n",                                         "1 points"),
    ("",                                                             "0 points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path, 3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_record(tmp_path / "none.dat", 3)


def test_post_script_exits_non_zero_without_a_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "adiode_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert "vos_lo_mv =" not in result.stdout


def test_post_script_prints_every_figure(tmp_path, capsys):
    record(tmp_path / "adiode_lo.dat", -6.0)
    record(tmp_path / "adiode_hi.dat", -8.0)
    assert adiode_post.main(tmp_path) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["vos_lo_mv", "vd1_lo_v", "vd2_lo_v", "vos_hi_mv", "vd1_hi_v", "vd2_hi_v"]


def test_post_script_fails_on_one_missing_record(tmp_path, capsys):
    record(tmp_path / "adiode_lo.dat", -6.0)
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
    assert re.search(r"^\+ B VSS VDD IBIAS G2\s*$", body, re.MULTILINE)
    used = re.findall(r"^x\S+\n\+ [^\n]*\n\+ (\S+)", body, re.MULTILINE)
    assert sorted(used) == sorted(["pair_d2", "mirror_p11", "mirror_p11", "mirror_p11",
                                   "mirror_n11", "sg13_hv_pmos", "powersw_d2"])
    for name in ("pair_d2", "mirror_p11", "mirror_n11", "powersw_d2"):
        subckt(text, name)
    own = r"(pair_d2|mirror_p11|mirror_n11|powersw_d2)"
    assert not re.search(rf"^\+ {own}\n\+ [^\n]*\bm=", body, re.MULTILINE)


def test_d2_pair_wide_side_on_vss():
    body = subckt(spice_text(adiode.adiode_lo_module()), "adiode_lo")
    nets = re.search(r"^xpair\n\+ (.*?)\s*\n\+ pair_d2", body, re.MULTILINE).group(1).split()
    # S1 S2 G D1 D2 B
    assert nets == ["VSS", "B", "G", "G", "X", "VSS"]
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
    assert re.search(r"^\+ B VRECT VDD VSS IBIAS G1 NW\s*$", body, re.MULTILINE)
    used = re.findall(r"^x\S+\n\+ [^\n]*\n\+ (\S+)", body, re.MULTILINE)
    assert sorted(used) == sorted(["pair_d1", "mirror_n11", "mirror_n11", "mirror_n11",
                                   "mirror_p11", "sg13_hv_nmos", "powersw_d1", "sg13_hv_pmos",
                                   "sg13_hv_pmos", "sg13_hv_pmos", "cap_cmim"])
    own = r"(pair_d1|mirror_p11|mirror_n11|powersw_d1)"
    assert not re.search(rf"^\+ {own}\n\+ [^\n]*\bm=", body, re.MULTILINE)


def instance_nets(body, name, cell):
    return re.search(rf"^x{name}\n\+ (.*?)\s*\n\+ {cell}", body, re.MULTILINE).group(1).split()


def test_d1_pair_wide_side_on_vrect_and_pass_well_switched():
    body = subckt(spice_text(adiode.adiode_hi_module()), "adiode_hi")
    # S1 S2 G D1 D2 B: the pair's own well stays on VDD
    assert instance_nets(body, "pair", "pair_d1") == ["VRECT", "B", "G", "G", "X", "VDD"]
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
# Reset edge against the one-finger takeover of the sizing study
# ----------------------------------------------------------------------------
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
