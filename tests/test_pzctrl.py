# ============================================================================
# test_pzctrl.py   Control netlist: detectors, clock ring, dead time
# ============================================================================

import re

import pytest

from benches.signoff_sim import ROOT
from conftest import m_on_own_subcircuits, subckt
from mamris.blocks import pzctrl
from mamris.primitives import catalog
from mamris.primitives.schematic import spice_text

BLOCKS = ROOT / "build" / "blocks"
PORTS  = "B NW G1 G2 VDD VSS IBIAS CLK PCLK NCLK"


# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------
def instances(body):
    """Instance name, nets and cell of every line of a subcircuit body."""
    return [(name, nets.split(), cell) for name, nets, cell in
            re.findall(r"^x(\S+)\n\+ (.*?)\s*\n\+ (\S+)", body, re.MULTILINE)]


def parameters(body, name):
    match = re.search(rf"^x{name}\n\+ .*\n\+ \S+\n\+ w='([0-9.]+)u' l='([0-9.]+)u'", body,
                      re.MULTILINE)
    assert match, f"no sizes on x{name}"
    return float(match.group(1)), float(match.group(2))


@pytest.fixture(scope="module")
def text():
    return spice_text(pzctrl.pzctrl_module(), pzctrl.GENERATOR)


@pytest.fixture(scope="module")
def top(text):
    return subckt(text, "pzctrl")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_written_netlist_is_current(text):
    path = BLOCKS / "pzctrl.spice"
    assert path.is_file(), f"{path} is missing; make views writes it"
    assert path.read_text() == text


def test_ports_in_order(top):
    assert top.splitlines()[0].split() == ["+"] + PORTS.split()


def test_built_from_kit_devices_and_own_cells(text):
    own = set(re.findall(r"^\.SUBCKT (\S+)", text, re.MULTILINE))
    cells = {cell for name in own for _, _, cell in instances(subckt(text, name))}
    kit = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}
    assert cells <= own | kit, cells - own - kit


def test_no_m_on_own_subcircuits(text):
    assert m_on_own_subcircuits(text) == []


# ----------------------------------------------------------------------------
# Conduction detectors
# ----------------------------------------------------------------------------
def test_detectors_copy_the_pass_devices(top):
    nets = {name: (pins, cell) for name, pins, cell in instances(top)}
    # D G S B: sources and wells on the pass devices', gates on G1 and G2
    assert nets["det1"] == (["DP1", "G1", "B", "NW"], "sg13_hv_pmos")
    assert nets["det2"] == (["DN2", "G2", "VSS", "VSS"], "sg13_hv_nmos")

    d1, d2 = catalog.find("powersw_d1"), catalog.find("powersw_d2")
    width_1, length_1 = parameters(top, "det1")
    width_2, length_2 = parameters(top, "det2")
    assert (length_1, length_2) == (d1.length, d2.length)
    # about 1/1000 of the pass device, one minimum finger
    assert 300 <= d1.width * d1.fingers / width_1 <= 1500
    assert 300 <= d2.width * d2.fingers / width_2 <= 1500


def test_only_the_detectors_see_the_gates(top):
    for name, pins, cell in instances(top):
        for gate in ("G1", "G2"):
            if gate in pins:
                assert name in ("det1", "det2") and pins[1] == gate, f"{name} sees {gate}"


def test_detector_loads_come_from_ibias(top):
    nets = {name: pins for name, pins, _ in instances(top)}
    assert nets["sink1"] == ["IBIAS", "DP1", "VSS", "VSS"]
    assert nets["load2"] == ["PB", "DN2", "VDD", "VDD"]
    assert nets["pbias"] == ["IBIAS", "PB", "VSS", "VSS"]


# ----------------------------------------------------------------------------
# Clock ring and dead time
# ----------------------------------------------------------------------------
def test_flip_flops_form_the_clock_ring(top):
    nets = {name: pins for name, pins, _ in instances(top)}
    # D CK Q QB: the end of D1 loads QB2, the end of D2 loads Q1
    assert nets["ff1"][:4] == ["QB2", "E1", "Q1", "QB1"]
    assert nets["ff2"][:4] == ["Q1", "E2", "Q2", "QB2"]


def test_each_gate_waits_for_the_other(top):
    nets = {name: pins for name, pins, _ in instances(top)}
    assert nets["nsel"][:3] == ["CLK", "PLOW", "NPRE"]
    assert nets["psel"][:3] == ["CLK", "NLOW", "PPRE"]
    assert nets["ps0"][0] == "PCLK" and nets["ns0"][0] == "NCLK"
    assert pzctrl.SENSE_STAGES % 2 == 1


def test_flip_flop_holds_its_state_statically(text):
    body = subckt(text, "pzctrl_dff")
    nets = {name: pins for name, pins, _ in instances(body)}
    # each latch closes through an inverter and a transmission gate
    assert nets["km"][:2] == ["MF", "M1"] and nets["fm"][:2] == ["M2", "MF"]
    assert nets["ks"][:2] == ["QB", "S1"] and nets["fs"][:2] == ["Q", "QB"]
