# ============================================================================
# test_layout_params.py   Parameter refusal of the KLayout generator
# ============================================================================

import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "mamris" / "primitives" / "layout.py"

GOOD_PAIR = {
    "kind":      "pair",
    "name":      "pair_probe",
    "polarity":  "n",
    "width":     2.0,
    "length":    1.0,
    "fingers_1": 2,
    "fingers_2": 1,
}


def generate(folder, **variables):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    environment = dict(os.environ)
    environment.setdefault("KLAYOUT_PATH", f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")

    # own temporary folder, as in the Makefile's layouts target
    scratch = Path(folder).parent / "klayout_tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    command = [klayout, "-zz", "-r", str(GENERATOR), "-rd", f"root={ROOT}", "-rd", f"out={folder}"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def pair(**changes):
    return json.dumps({**GOOD_PAIR, **changes})


# ----------------------------------------------------------------------------
# Refused parameters
# ----------------------------------------------------------------------------
BAD = [
    ("zero_fingers", pair(fingers_2=0),                 "fingers of side 2 must be a whole number of at least 1, got 0"),
    ("narrow",       pair(width=0.25),                  "finger width 0.25 um is under the kit minimum 0.3 um"),
    ("off_grid",     pair(width=2.005),                 "finger width 2.005 um is not a multiple of 10 nm"),
    ("short_n",      pair(length=0.44),                 "gate length 0.44 um is under the kit minimum 0.45 um"),
    ("short_p",      pair(polarity="p", length=0.39),   "gate length 0.39 um is under the kit minimum 0.4 um"),
    ("unknown_key",  pair(fingers=3),                   "unexpected keyword argument 'fingers'"),
    ("garbled",      '{"kind": "pair", "width": ',      "spec is not valid JSON"),
    ("no_kind",      json.dumps({"name": "x"}),         "kind must be one of pair, ring"),
    ("thin_ring",    json.dumps({"kind": "ring", "name": "ring_x", "polarity": "p",
                                 "inner_w": 4.0, "inner_h": 3.0, "width": 0.2}),
                                                        "ring width 0.2 um is under the kit minimum 0.3 um"),
]


@pytest.mark.parametrize("spec, message", [case[1:] for case in BAD], ids=[case[0] for case in BAD])
def test_bad_spec_is_refused(tmp_path, spec, message):
    folder = tmp_path / "gds"
    result = generate(folder, spec=spec)
    assert result.returncode != 0
    assert message in result.stderr
    assert not folder.exists()


def ring_mos(**changes):
    return json.dumps({"kind": "ring_mos", "name": "ring_mos_probe", "polarity": "n",
                       "width": 1.0, "length": 0.45, **changes})


BAD_RING_MOS = [
    ("narrow",     ring_mos(width=0.29),                "device width 0.29 um is under the kit minimum 0.3 um"),
    ("short_n",    ring_mos(length=0.44),               "gate length 0.44 um is under the kit minimum 0.45 um"),
    ("short_p",    ring_mos(polarity="p", length=0.39), "gate length 0.39 um is under the kit minimum 0.4 um"),
    ("thin_ring",  ring_mos(ring_width=0.29),           "ring width 0.29 um is under the kit minimum 0.3 um"),
    ("no_type",    ring_mos(polarity="x"),              "polarity must be 'n' or 'p', got 'x'"),
    ("ring_field", ring_mos(inner_w=4.0),               "unexpected keyword argument 'inner_w'"),
]


@pytest.mark.parametrize("spec, message", [case[1:] for case in BAD_RING_MOS],
                         ids=[case[0] for case in BAD_RING_MOS])
def test_bad_ring_mos_spec_is_refused(tmp_path, spec, message):
    folder = tmp_path / "gds"
    result = generate(folder, spec=spec)
    assert result.returncode != 0
    assert message in result.stderr
    assert not folder.exists()


def test_unknown_cell_is_refused(tmp_path):
    folder = tmp_path / "gds"
    result = generate(folder, cell="pair_none")
    assert result.returncode != 0
    assert "'pair_none' is not in the catalog" in result.stderr
    assert not folder.exists()


# ----------------------------------------------------------------------------
# Written cells
# ----------------------------------------------------------------------------
def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    found = set()
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    info = layout.get_info(index)
                    found.add((shape.text_string, info.layer, info.datatype))
    return tops, found


def test_good_pair_is_written(tmp_path):
    folder = tmp_path / "gds"
    result = generate(folder, spec=pair())
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in folder.iterdir()) == ["pair_probe.gds"]

    tops, found = labels(folder / "pair_probe.gds")
    assert tops == ["pair_probe"]
    expected = {("G", 8, 25), ("B", 8, 25)} | {(net, 10, 25) for net in ("S1", "S2", "D1", "D2")}
    assert expected <= found


def test_good_ring_is_written(tmp_path):
    folder = tmp_path / "gds"
    spec = json.dumps({"kind": "ring", "name": "ring_probe", "polarity": "n",
                       "inner_w": 2.0, "inner_h": 1.5})
    result = generate(folder, spec=spec)
    assert result.returncode == 0, result.stderr
    tops, found = labels(folder / "ring_probe.gds")
    assert tops == ["ring_probe"]
    assert ("B", 8, 25) in found


@pytest.mark.parametrize("polarity, length", [("n", 0.45), ("p", 0.40)])
def test_good_ring_mos_is_written(tmp_path, polarity, length):
    folder = tmp_path / "gds"
    result = generate(folder, spec=ring_mos(polarity=polarity, length=length))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in folder.iterdir()) == ["ring_mos_probe.gds"]

    tops, found = labels(folder / "ring_mos_probe.gds")
    assert tops == ["ring_mos_probe"]
    assert {(net, 8, 25) for net in ("D", "G", "S", "B")} <= found


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------
def mirror(**changes):
    return json.dumps({"kind": "mirror", "name": "mirror_probe", "polarity": "n", "width": 2.0,
                       "length": 4.0, "units_in": 1, "units_out": 2, **changes})


BAD_MIRROR = [
    ("no_input",    mirror(units_in=0),                  "units of the input side must be a whole number of at least 1, got 0"),
    ("off_grid",    mirror(length=4.005),                "unit length 4.005 um is not a multiple of 10 nm"),
    ("short_p",     mirror(polarity="p", length=0.39),   "unit length 0.39 um is under the kit minimum 0.4 um"),
    ("no_type",     mirror(polarity="x"),                "polarity must be 'n' or 'p', got 'x'"),
    ("pair_field",  mirror(fingers_1=2),                 "unexpected keyword argument 'fingers_1'"),
    ("no_dummies",  mirror(dummies=-1),                  "dummies must be a whole number of at least 0, got -1"),
]


@pytest.mark.parametrize("spec, message", [case[1:] for case in BAD_MIRROR],
                         ids=[case[0] for case in BAD_MIRROR])
def test_bad_mirror_spec_is_refused(tmp_path, spec, message):
    folder = tmp_path / "gds"
    result = generate(folder, spec=spec)
    assert result.returncode != 0
    assert message in result.stderr
    assert not folder.exists()


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_good_mirror_is_written(tmp_path, polarity):
    folder = tmp_path / "gds"
    result = generate(folder, spec=mirror(polarity=polarity))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in folder.iterdir()) == ["mirror_probe.gds"]

    tops, found = labels(folder / "mirror_probe.gds")
    assert tops == ["mirror_probe"]
    assert found == {("B", 8, 25)} | {(net, 10, 25) for net in ("IN", "OUT", "S")}
