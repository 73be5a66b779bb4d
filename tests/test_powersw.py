# ============================================================================
# test_powersw.py   Power switch parameters, netlists and layout
# ============================================================================

import json
import re

import klayout.db as kdb
import pytest

from mamris.primitives import catalog, schematic
from mamris.primitives.params import ParameterError, PowerSwitchParams
from test_layout_params import ROOT, generate, labels
from test_schematic import instances

GOOD = dict(name="sw_probe", polarity="n", width=4.0, fingers=3, length=0.45)


# ----------------------------------------------------------------------------
# Refused parameters
# ----------------------------------------------------------------------------
BAD = [
    (dict(width=10.01),                   "finger width 10.01 um is over the 10 um limit of a switch finger"),
    (dict(width=0.29),                    "finger width 0.29 um is under the kit minimum 0.3 um"),
    (dict(width=2.005),                   "finger width 2.005 um is not a multiple of 10 nm"),
    (dict(fingers=0),                     "fingers must be a whole number of at least 1, got 0"),
    (dict(fingers=2.0),                   "fingers must be a whole number of at least 1, got 2.0"),
    (dict(length=0.44),                   "gate length 0.44 um is under the kit minimum 0.45 um"),
    (dict(polarity="p", length=0.39),     "gate length 0.39 um is under the kit minimum 0.4 um"),
    (dict(polarity="x"),                  "polarity must be 'n' or 'p', got 'x'"),
    (dict(ring_width=0.29),               "ring width 0.29 um is under the kit minimum 0.3 um"),
]


@pytest.mark.parametrize("fields, message", BAD)
def test_bad_switch_refused(fields, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        schematic.powersw_module(PowerSwitchParams(**{**GOOD, **fields}))


def test_limits_just_inside_pass():
    schematic.powersw_module(PowerSwitchParams("edge_n", "n", 10.0, 1, 0.45, 0.30))
    schematic.powersw_module(PowerSwitchParams("edge_p", "p", 0.30, 1, 0.40, 0.30))


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("polarity, model, length", [
    ("n", "sg13_hv_nmos", "0.45u"),
    ("p", "sg13_hv_pmos", "0.4u"),
])
def test_one_device_a_finger(polarity, model, length):
    params = PowerSwitchParams("sw_t", polarity, 10.0, 4, {"n": 0.45, "p": 0.40}[polarity])
    text = schematic.spice_text(schematic.powersw_module(params))
    assert re.search(r"^\.SUBCKT sw_t\n\+ D G S B\s*$", text, re.MULTILINE)
    assert instances(text) == [(f"m{index}", ["D", "G", "S", "B"], model,
                                f"w='10u' l='{length}' ng='1' m='1'") for index in range(4)]


# ----------------------------------------------------------------------------
# Catalog sizes
# ----------------------------------------------------------------------------
def test_catalog_holds_the_rectifier_sizes():
    found = {params.name: params for params in catalog.POWERSW}
    assert (found["powersw_sw2"].polarity, found["powersw_sw1"].polarity) == ("n", "p")
    assert (found["powersw_d2"].polarity, found["powersw_d1"].polarity) == ("n", "p")
    assert found["powersw_sw2"].total_width >= 40
    assert found["powersw_sw1"].total_width >= 100
    assert found["powersw_small"].total_width < 10
    for role in ("sw2", "sw1", "d2", "d1"):
        sized = catalog.SIZES["switch"][role]
        assert (found[f"powersw_{role}"].fingers, found[f"powersw_{role}"].width) == \
            (sized["fingers"], sized["width"])
    for params in catalog.POWERSW:
        params.check()
        assert catalog.find(params.name) is params
        assert params.name in catalog.cells()


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def spec(**changes):
    return json.dumps({"kind": "powersw", **GOOD, **changes})


@pytest.mark.parametrize("changes, message", [
    (dict(width=12.0),   "finger width 12.0 um is over the 10 um limit of a switch finger"),
    (dict(fingers=0),    "fingers must be a whole number of at least 1, got 0"),
    (dict(finger=3),     "unexpected keyword argument 'finger'"),
])
def test_bad_switch_layout_refused(tmp_path, changes, message):
    folder = tmp_path / "gds"
    result = generate(folder, spec=spec(**changes))
    assert result.returncode != 0
    assert message in result.stderr
    assert not folder.exists()


def gates_over_activ(path):
    """Widths and count of the gates, read as GatPoly over Activ."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    region = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))
              for name, spec in (("activ", (1, 0)), ("poly", (5, 0)))}
    gates = (region["activ"] & region["poly"]).merged()
    return sorted(round(gate.bbox().height() * layout.dbu, 3) for gate in gates.each())


@pytest.mark.parametrize("polarity, length", [("n", 0.45), ("p", 0.40)])
def test_good_switch_is_written(tmp_path, polarity, length):
    folder = tmp_path / "gds"
    result = generate(folder, spec=spec(polarity=polarity, length=length))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in folder.iterdir()) == ["sw_probe.gds"]

    tops, found = labels(folder / "sw_probe.gds")
    assert tops == ["sw_probe"]
    assert {("G", 8, 25), ("B", 8, 25), ("S", 10, 25), ("D", 10, 25)} <= found
    assert gates_over_activ(folder / "sw_probe.gds") == [GOOD["width"]] * GOOD["fingers"]


@pytest.mark.parametrize("params", catalog.POWERSW, ids=lambda params: params.name)
def test_built_switch_fingers(params):
    path = ROOT / "build" / "gds" / f"{params.name}.gds"
    assert path.is_file(), f"{path} is missing; make views writes it"
    assert gates_over_activ(path) == [params.width] * params.fingers
