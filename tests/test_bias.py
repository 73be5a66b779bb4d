# ============================================================================
# test_bias.py   Bias reference: netlist, current, start against a DC sweep
# ============================================================================

import math
import re
from collections import Counter

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.blocks import bias
from mamris.primitives import catalog
from mamris.primitives.params import ParameterError
from mamris.primitives.schematic import spice_text
from mamris.study import sizing

STUDY  = ROOT / "signoff" / "bias_study.toml"
DECK   = ROOT / "benches" / "bias.sp"
BLOCKS = ROOT / "build" / "blocks"
KIT    = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}

# rhigh as the kit models it: 1360 Ohm/sq on w - 0.08 um (0.04 um in its
# subcircuit, 0.04 um more in its r3_cmc model) and 80 Ohm um / w at each
# head.  One 0.5 x 100 um segment simulates at 324.1 kOhm, this 324.1 kOhm.
RHIGH_SHEET      = 1360.0
RHIGH_NARROW_UM  = 0.08
RHIGH_HEAD_OHMUM = 80.0


def subckt(text, name):
    match = re.search(rf"^\.SUBCKT {name}\n(.*?)^\.ENDS", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1)


def instances(body):
    """Instance name, nets and cell of every instance of a subcircuit body."""
    found = re.findall(r"^x(\S+)\n\+ ([^\n]*?)\s*\n\+ (\S+)", body, re.MULTILINE)
    return [(name, nets.split(), cell) for name, nets, cell in found]


@pytest.fixture(scope="module")
def netlist():
    return spice_text(bias.bias_module(), bias.GENERATOR)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_ports_in_order(netlist):
    body = subckt(netlist, "bias")
    assert re.match(r"\+ VDD VSS ILO IHI ICTRL\s*\n", body)


def test_only_kit_devices_and_primitives(netlist):
    body = subckt(netlist, "bias")
    used = Counter(cell for _, _, cell in instances(body))
    primitives = set(catalog.cells())
    assert set(used) <= KIT | primitives, f"unexpected cells {set(used) - KIT - primitives}"
    assert used == Counter({"mirror_p14": 1, "mirror_p11": 3, "mirror_n14": 1,
                            "sg13_hv_nmos": bias.K_UNITS + 2, "sg13_hv_pmos": 1,
                            "rhigh": bias.RES_SEGMENTS, "cap_cmim": 1})
    for name in set(used) & primitives:
        subckt(netlist, name)
    own = "|".join(sorted(set(used) & primitives))
    assert not re.search(rf"^\+ ({own})\n\+ [^\n]*\bm=", body, re.MULTILINE)


def test_mirror_plan(netlist):
    # IN OUT S B of each mirror: four PMOS diode units on PG, the NMOS diode on NG
    nets = {name: (pins, cell) for name, pins, cell in instances(subckt(netlist, "bias"))}
    assert nets["p_hi"] == (["PG", "IHI", "VDD", "VDD"], "mirror_p14")
    assert nets["p_ctrl1"] == (["PG", "ICTRL", "VDD", "VDD"], "mirror_p11")
    assert nets["p_ctrl2"] == (["PG", "ICTRL", "VDD", "VDD"], "mirror_p11")
    assert nets["p_core"] == (["PG", "NG", "VDD", "VDD"], "mirror_p11")
    assert nets["n_lo"] == (["NG", "ILO", "VSS", "VSS"], "mirror_n14")
    # D G S B of MB, bulk on VSS
    for index in range(bias.K_UNITS):
        assert nets[f"mb_{index}"] == (["PG", "NG", "NS", "VSS"], "sg13_hv_nmos")
    # the resistor runs from NS to VSS in series
    chain = [nets[f"r_{index}"][0] for index in range(bias.RES_SEGMENTS)]
    assert chain[0][0] == "NS" and chain[-1][1] == "VSS"
    assert all(left[1] == right[0] for left, right in zip(chain, chain[1:]))


def test_written_netlist_is_current(netlist):
    path = BLOCKS / "bias.spice"
    assert path.is_file(), f"{path} is missing; make views writes it"
    assert path.read_text() == netlist


def test_currents_come_from_sizes():
    sizes = catalog.SIZES["bias"]
    assert (bias.I_LO, bias.I_HI, bias.I_CTRL) == (sizes["adiode_lo_na"], sizes["adiode_hi_na"],
                                                   sizes["pzctrl_na"])


@pytest.mark.parametrize("changed, message", [
    ({"I_CTRL": 15.0},                              "ctrl wants 15.0 nA"),
    ({"I_HI": 16.0},                                "hi wants 16.0 nA"),
    ({"I_LO": 24.0, "I_HI": 24.0, "I_CTRL": 12.0},  "unit current 6.0 nA"),
])
def test_other_currents_are_refused(monkeypatch, changed, message):
    for name, value in changed.items():
        monkeypatch.setattr(bias, name, value)
    with pytest.raises(ParameterError, match=message):
        bias.bias_module()


# ----------------------------------------------------------------------------
# Bench at tt, 1.2 V and 1.4 V: one run
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return simulate(STUDY, "bias", tmp_path_factory.mktemp("bias"), corner="tt", schematic=True,
                    samples=0, at={"vdd": [1.2, 1.4]}, jobs=2)


def figure(rows, name, unit, vdd):
    return pick(rows, name, unit, "schematic").value(Where.of("tt", vdd=vdd))


def resistor_ohm():
    size = bias.RES_SEGMENT
    width_um, length_um = float(size.w) * 1e6, float(size.l) * 1e6
    segment = (RHIGH_SHEET * length_um / (width_um - RHIGH_NARROW_UM)
               + 2 * RHIGH_HEAD_OHMUM / width_um)
    return bias.RES_SEGMENTS * segment


def test_resistor_hand_value():
    # 6 segments of 0.5 x 95 um: 307.9 kOhm each
    assert resistor_ohm() == pytest.approx(1.8477e6, rel=1e-3)


def test_current_against_the_hand_value(rows):
    """MB's bulk is on VSS, so I_MB R = UT ln(K / 4), with UT and not n UT.

    The hand value is 19.4 nA at 27 C.  The tolerance of 10 % holds the few %
    by which the mirrors copy U inexactly, and fails n UT ln(K / 4) / R
    (about 1.3 times larger) as well as any factor of 2.
    """
    found = figure(rows, "bias_i_lo", "nA", 1.4)
    expected = 1e6 * sizing.thermal_mv(27) * math.log(bias.K_UNITS / 4) / resistor_ohm()
    print(f"i_lo {found:.3f} nA, UT ln(K/4)/R {expected:.3f} nA, ratio {found / expected:.3f}")
    assert found == pytest.approx(expected, rel=0.10)


def test_outputs_and_supply_current(rows):
    low, high, ctrl = (figure(rows, f"bias_{name}", "nA", 1.4) for name in ("i_lo", "i_hi", "i_ctrl"))
    supply = figure(rows, "bias_iq", "nA", 1.4)
    print(f"i_lo {low:.3f}  i_hi {high:.3f}  i_ctrl {ctrl:.3f}  iq {supply:.3f} nA")
    assert high == pytest.approx(low, rel=0.03)
    assert ctrl == pytest.approx(low / 2, rel=0.03)
    # the supply current is MB's 4 U and the NMOS diode's U: 5/4 of I_LO
    assert supply == pytest.approx(1.25 * low, rel=0.05)
    assert supply <= 60.0


def test_starts_at_1v2(rows):
    start = figure(rows, "bias_start", "us", 1.2)
    low, nominal = figure(rows, "bias_i_lo", "nA", 1.2), figure(rows, "bias_i_lo", "nA", 1.4)
    print(f"1.2 V: t_start {start:.1f} us, i_lo {low:.3f} nA")
    # the ramp takes 100 us; the start follows within 50 us of its end
    assert 10 < start < 150
    assert low == pytest.approx(nominal, rel=0.02)


# ----------------------------------------------------------------------------
# Start figure of a reference without its start-up: second run
# ----------------------------------------------------------------------------
def changed_copy(name, pattern, replacement):
    """Folder of a bias netlist with one instance line changed, for -D folder=."""
    folder = ROOT / "build" / "test" / name
    folder.mkdir(parents=True, exist_ok=True)
    text, count = re.subn(pattern, replacement, spice_text(bias.bias_module(), bias.GENERATOR),
                          flags=re.MULTILINE)
    assert count == 1
    (folder / "bias.spice").write_text(text)
    return folder.relative_to(ROOT).as_posix()


def test_no_start_up_never_starts(tmp_path):
    folder = changed_copy("bias_no_start", r"^(xsu_pull\n\+ )PG ", r"\1VSS ")
    rows = simulate(STUDY, "bias", tmp_path / "run", corner="tt", schematic=True, samples=0,
                    at={"vdd": [1.2]}, defines={"folder": folder})
    low = figure(rows, "bias_i_lo", "nA", 1.2)
    start = figure(rows, "bias_start", "us", 1.2)
    print(f"without start-up: i_lo {low:.3g} nA, t_start {start:.1f} us")
    assert low < 1.0
    # the stop time, tramp + tsettle
    assert start == pytest.approx(1000.0)


# ----------------------------------------------------------------------------
# Start against a DC sweep of VDD: third run
# ----------------------------------------------------------------------------
# The transient start must lie between 1.0 and 1.4 times the time at which
# the ramp passes the DC start voltage.  The ramp cannot bring ILO to 90 %
# before the supply allows it, so the transient never leads.  It lags
# because PG rides VDD on the PMOS gate capacitance and the core stays off
# until su_cap has lifted Z far enough for su_pull to conduct.  NG, which
# carries the gates of 21 units, must then be charged.
# Over the five corners at 1.2 V and 1.4 V (signoff sim
# signoff/bias_study.toml bias bias_dc --schematic --at vdd=1.2,1.4) the
# ratio was 1.17 to 1.24, a lag of 7.7 to 12.2 us.
START_RATIO = (1.0, 1.4)


def ramp_us(text):
    """Length of the VDD ramp of the transient bench, us, from its .param line."""
    found = re.findall(r"^\.param\b[^\n]*?\btramp=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} '.param tramp=' lines, expected one")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)u", found[0])
    if not match:
        raise ValueError(f"tramp={found[0]} is not a number of us")
    return float(match.group(1))


def start_agrees(transient_us, quasi_static_us):
    if not quasi_static_us > 0:
        raise ValueError(f"quasi-static start {quasi_static_us} us is not positive")
    low, high = START_RATIO
    return low <= transient_us / quasi_static_us <= high


@pytest.fixture(scope="module")
def dc_rows(tmp_path_factory):
    return simulate(STUDY, "bias_dc", tmp_path_factory.mktemp("bias_dc"), corner="tt",
                    schematic=True, samples=0, at={"vdd": [1.2, 1.4]}, jobs=2)


def test_ramp_of_the_transient_bench():
    assert ramp_us(DECK.read_text()) == 100.0


@pytest.mark.parametrize("text, message", [
    ("* no parameters\n",                            "0 '.param tramp=' lines"),
    (".param tramp=100u\n.param tramp=50u\n",        "2 '.param tramp=' lines"),
    (".param tramp=100n tsettle=900u\n",             "not a number of us"),
    (".param tramp={t} tsettle=900u\n",              "not a number of us"),
])
def test_ramp_missing_or_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        ramp_us(text)


@pytest.mark.parametrize("transient, agrees", [
    (56.3 * 0.99, False), (56.3, True), (56.3 * 1.4, True), (56.3 * 1.41, False),
    (56.3 * 2, False), (56.3 / 2, False),
])
def test_start_tolerance(transient, agrees):
    assert start_agrees(transient, 56.3) is agrees


def test_start_against_nothing_fails():
    with pytest.raises(ValueError, match="not positive"):
        start_agrees(60.0, 0.0)


@pytest.mark.parametrize("vdd", [1.2, 1.4])
def test_start_against_the_dc_sweep(rows, dc_rows, vdd):
    start = figure(rows, "bias_start", "us", vdd)
    voltage = figure(dc_rows, "bias_dc_start", "V", vdd)
    quasi_static = ramp_us(DECK.read_text()) * voltage / vdd
    print(f"{vdd} V: t_start {start:.1f} us, DC start {voltage:.3f} V, quasi-static "
          f"{quasi_static:.1f} us, ratio {start / quasi_static:.3f}")
    assert start_agrees(start, quasi_static)

    # the top of the sweep is the running reference of the transient's end
    assert figure(dc_rows, "bias_dc_i_lo", "nA", vdd) == pytest.approx(
        figure(rows, "bias_i_lo", "nA", vdd), rel=0.01)


def test_dc_sweep_of_a_dead_core_reports_vdd(tmp_path):
    # NG gets no current from p_core, so MB and the ILO output stay off
    folder = changed_copy("bias_dead_core", r"^(xp_core\n\+ PG )NG ", r"\1VSS ")
    rows = simulate(STUDY, "bias_dc", tmp_path / "run", corner="tt", schematic=True, samples=0,
                    at={"vdd": [1.2]}, defines={"folder": folder})
    low = figure(rows, "bias_dc_i_lo", "nA", 1.2)
    voltage = figure(rows, "bias_dc_start", "V", 1.2)
    print(f"dead core: i_lo {low:.3g} nA, DC start {voltage:.3f} V")
    assert low < 1.0
    assert voltage == pytest.approx(1.2)
