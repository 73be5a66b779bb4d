# ============================================================================
# test_schematic.py   Pair parameters, finger order and netlists
# ============================================================================

import re

import pytest

from mamris.primitives import catalog, schematic
from mamris.primitives.params import PairParams, ParameterError, RingMosParams, RingParams


def instances(text):
    found = re.findall(r"^x(\S+)\n\+ (.*?)\s*\n\+ (\S+)\n\+ (.*?)\s*$", text, re.MULTILINE)
    return [(name, nets.split(), model, size) for name, nets, model, size in found]


# ----------------------------------------------------------------------------
# Finger order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a, b, row", [
    (4, 3, "D1212121D"),
    (2, 1, "D121D"),
    (1, 2, "D212D"),
    (3, 2, "D12121D"),
    (6, 4, "D1212112121D"),
])
def test_pattern_interleaves(a, b, row):
    assert "".join(PairParams("x", "n", 2.0, 2.0, a, b).pattern()) == row


def test_pattern_keeps_whole_fingers():
    for params in catalog.PAIRS:
        row = params.pattern()
        assert row.count("1") == params.fingers_1
        assert row.count("2") == params.fingers_2
        assert row[0] == row[-1] == "D"


# ----------------------------------------------------------------------------
# Refused parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fields, message", [
    (dict(fingers_1=0),   "side 1"),
    (dict(fingers_2=0),   "side 2"),
    (dict(fingers_1=2.5), "side 1"),
    (dict(width=0.29),    "under the kit minimum"),
    (dict(width=2.005),   "multiple of 10 nm"),
    (dict(length=0.44),   "under the kit minimum"),
    (dict(polarity="x"),  "polarity"),
    (dict(dummies=-1),    "dummies"),
])
def test_bad_pair_refused(fields, message):
    values = dict(name="bad", polarity="n", width=2.0, length=2.0, fingers_1=4, fingers_2=3)
    values.update(fields)
    with pytest.raises(ParameterError, match=message):
        schematic.pair_module(PairParams(**values))


def test_limits_just_inside_pass():
    schematic.pair_module(PairParams("edge_n", "n", 0.30, 0.45, 1, 1))
    schematic.pair_module(PairParams("edge_p", "p", 0.30, 0.40, 1, 1))


def test_pmos_length_limit():
    with pytest.raises(ParameterError, match="under the kit minimum"):
        schematic.pair_module(PairParams("short_p", "p", 0.30, 0.39, 1, 1))


def test_bad_ring_refused():
    with pytest.raises(ParameterError, match="ring width"):
        schematic.ring_module(RingParams("thin", "p", 4.0, 3.0, 0.2))


@pytest.mark.parametrize("fields, message", [
    (dict(polarity="x"),                 "polarity must be 'n' or 'p'"),
    (dict(width=0.29),                   "device width 0.29 um is under the kit minimum 0.3 um"),
    (dict(width=1.005),                  "device width 1.005 um is not a multiple of 10 nm"),
    (dict(length=0.44),                  "gate length 0.44 um is under the kit minimum 0.45 um"),
    (dict(polarity="p", length=0.39),    "gate length 0.39 um is under the kit minimum 0.4 um"),
    (dict(length="0.45"),                "gate length '0.45' is not a number"),
    (dict(ring_width=0.29),              "ring width 0.29 um is under the kit minimum 0.3 um"),
])
def test_bad_ring_mos_refused(fields, message):
    values = dict(name="bad", polarity="n", width=1.0, length=0.45)
    values.update(fields)
    with pytest.raises(ParameterError, match=re.escape(message)):
        schematic.ring_mos_module(RingMosParams(**values))


def test_ring_mos_limits_just_inside_pass():
    schematic.ring_mos_module(RingMosParams("edge_n", "n", 0.30, 0.45, 0.30))
    schematic.ring_mos_module(RingMosParams("edge_p", "p", 0.30, 0.40, 0.30))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def test_pair_netlist_ports_and_devices():
    params = PairParams("pair_t", "n", 2.0, 1.0, 4, 3)
    text = schematic.spice_text(schematic.pair_module(params))
    assert re.search(r"^\.SUBCKT pair_t\n\+ S1 S2 G D1 D2 B\s*$", text, re.MULTILINE)

    devices = instances(text)
    assert len(devices) == 9
    nets = {tuple(nets) for _, nets, _, _ in devices}
    assert nets == {("D1", "G", "S1", "B"), ("D2", "G", "S2", "B"), ("B", "B", "B", "B")}
    assert sum(tuple(n) == ("D1", "G", "S1", "B") for _, n, _, _ in devices) == 4
    assert sum(tuple(n) == ("D2", "G", "S2", "B") for _, n, _, _ in devices) == 3
    assert all(model == "sg13_hv_nmos" for _, _, model, _ in devices)
    assert all("w='2u' l='1u' ng='1' m='1'" == size for _, _, _, size in devices)


def test_pmos_pair_model():
    text = schematic.spice_text(schematic.pair_module(PairParams("pair_t", "p", 2.0, 1.0, 2, 1)))
    assert {model for _, _, model, _ in instances(text)} == {"sg13_hv_pmos"}


@pytest.mark.parametrize("polarity, model, size", [
    ("n", "sg13_hv_nmos", "w='1u' l='0.45u' ng='1' m='1'"),
    ("p", "sg13_hv_pmos", "w='1u' l='0.4u' ng='1' m='1'"),
])
def test_ring_mos_netlist(polarity, model, size):
    length = {"n": 0.45, "p": 0.40}[polarity]
    text = schematic.spice_text(schematic.ring_mos_module(RingMosParams("ring_t", polarity, 1.0, length)))
    assert re.search(r"^\.SUBCKT ring_t\n\+ D G S B\s*$", text, re.MULTILINE)
    assert instances(text) == [("m0", ["D", "G", "S", "B"], model, size)]


def test_ring_mos_catalog():
    found = {params.name: params for params in catalog.RING_MOS}
    assert sorted(found) == ["ring_n_pmos", "ring_p_nmos"]
    assert (found["ring_p_nmos"].model, found["ring_p_nmos"].ring_polarity) == ("sg13_hv_nmos", "p")
    assert (found["ring_n_pmos"].model, found["ring_n_pmos"].ring_polarity) == ("sg13_hv_pmos", "n")
    for params in catalog.RING_MOS:
        assert catalog.find(params.name) is params
        assert params.name in catalog.cells()


def test_unknown_cell_fails(tmp_path):
    assert schematic.main(["--out", str(tmp_path), "nokit_cell"]) == 1
    assert not list(tmp_path.iterdir())
