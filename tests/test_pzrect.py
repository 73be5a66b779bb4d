# ============================================================================
# test_pzrect.py   Rectifier top netlist and the power deck's set-up
# ============================================================================

import re

import pytest

from benches.signoff_sim import ROOT
from conftest import m_on_own_subcircuits, subckt
from mamris.blocks import pzrect
from mamris.primitives.schematic import spice_text

BLOCKS = ROOT / "build" / "blocks"
DECK   = ROOT / "benches" / "power.sp"
PORTS  = "A B VRECT VDD VSS"
KIT    = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh"}


# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------
def instances(body):
    """Instance name, nets and cell of every instance of a subcircuit body."""
    return {name: (nets.split(), cell) for name, nets, cell in
            re.findall(r"^x(\S+)\n\+ (.*?)\s*\n\+ (\S+)", body, re.MULTILINE)}


@pytest.fixture(scope="module")
def text():
    return spice_text(pzrect.pzrect_module(), pzrect.GENERATOR)


@pytest.fixture(scope="module")
def top(text):
    return instances(subckt(text, "pzrect"))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_written_netlist_is_current(text):
    path = BLOCKS / "pzrect.spice"
    assert path.is_file(), f"{path} is missing; make views writes it"
    assert path.read_text() == text


def test_pins_in_order(text):
    assert subckt(text, "pzrect").splitlines()[0].split() == ["+"] + PORTS.split()


def test_every_block_once(top):
    cells = sorted(cell for _, cell in top.values())
    assert cells == sorted(["adiode_hi", "adiode_lo", "powersw_sw1", "powersw_sw2", "pzctrl",
                            "bias"])


def test_reset_switches_hold_a(top):
    assert top["sw1"] == (["A", "PCLK", "VRECT", "VRECT"], "powersw_sw1")
    assert top["sw2"] == (["A", "NCLK", "VSS", "VSS"], "powersw_sw2")


def test_diodes_sense_b_and_share_the_well_with_the_detector(top):
    hi, _ = top["d1"]
    lo, _ = top["d2"]
    assert hi[0] == hi[-1] == "B" and lo[0] == lo[-1] == "B"
    assert hi[6] == "NW" and top["ctrl"][0][1] == "NW"


def test_bias_feeds_each_block(top):
    bias, _ = top["bias"]
    assert bias[2:] == ["IB_LO", "IB_HI", "IB_CTRL"]
    assert top["d2"][0][3] == "IB_LO"
    assert top["d1"][0][4] == "IB_HI"
    assert top["ctrl"][0][6] == "IB_CTRL"


def test_probe_nets_are_nets_of_the_top_cell(top):
    nets = {net for pins, _ in top.values() for net in pins}
    assert set(pzrect.PROBES) <= nets


def test_only_kit_devices_and_own_cells(text):
    own = set(re.findall(r"^\.SUBCKT (\S+)", text, re.MULTILINE))
    cells = {cell for name in own for _, cell in instances(subckt(text, name)).values()}
    assert cells <= own | KIT, cells - own - KIT
    assert not re.search(r"^[rclvieghbfk]\S*\s", text, re.MULTILINE | re.IGNORECASE)


def test_no_m_on_own_subcircuits(text):
    assert m_on_own_subcircuits(text) == []


def test_m_on_an_own_subcircuit_is_found(text):
    marked = text.replace("+ powersw_sw2\n", "+ powersw_sw2\n+ m=2\n", 1)
    assert m_on_own_subcircuits(marked) == [("powersw_sw2", "pzrect")]


# ----------------------------------------------------------------------------
# Power deck
# ----------------------------------------------------------------------------
def test_one_source_holds_vrect_and_vdd():
    deck = DECK.read_text()
    sources = re.findall(r"^V(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", deck, re.MULTILINE)
    held = [name for name, plus, minus, _ in sources if minus == "0" and plus == "vsup"]
    assert held == ["sup"]
    ammeters = {name: (plus, minus, value.strip()) for name, plus, minus, value in sources
                if plus == "vsup" and minus != "0"}
    assert ammeters == {"ir": ("vsup", "vrect", "0"), "id": ("vsup", "vdd", "0")}
    assert re.search(r"^Xpz\s+a b vrect vdd 0 pzrect\s*$", deck, re.MULTILINE)


def test_supply_ramps_from_zero():
    deck = DECK.read_text()
    assert re.search(r"^Vsup\s+vsup\s+0\s+PWL\(0 0 \{tramp\} \{vhold\}\)", deck, re.MULTILINE)
    assert re.search(r"^\.param tramp=100u", deck, re.MULTILINE)
