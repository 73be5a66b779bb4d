# ============================================================================
# test_pins.py   Tests of the port label and pin shape check
# ============================================================================

import random
import shutil

import pytest

from conftest import ROOT, Sketch, ring_spice
from mamris.checks import pins

BUILT_GDS      = ROOT / "build" / "gds"
BUILT_NETLISTS = ROOT / "build" / "netlists"


def run(capsys, gds, netlists):
    code = pins.main(["--netlists", str(netlists), "--gds", str(gds)])
    return code, capsys.readouterr().out


def ring_cell(folders, pin=(0.0, 0.0, 4.0, 0.6), label=(2.0, 0.3), metal="Metal1",
              text_layer="text", name="B"):
    """One Metal1 bar with a pin shape and a label, netlist with port B."""
    gds, netlists = folders
    (netlists / "ring_x.spice").write_text(ring_spice("ring_x"))
    sketch = Sketch("ring_x")
    sketch.box("Metal1", 0.0, 0.0, 4.0, 0.6)
    if pin:
        sketch.box(f"{metal}.pin", *pin)
    if label:
        sketch.label(f"{metal}.{text_layer}", name, *label)
    return sketch


# ----------------------------------------------------------------------------
# Labels and pin shapes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("label", [(2.0, 0.3), (0.0, 0.0), (4.0, 0.6)])
def test_label_on_pin_passes(folders, capsys, label):
    ring_cell(folders, label=label).write(folders[0])
    code, out = run(capsys, *folders)
    assert code == 0, out


def test_label_on_pin_layer_passes(folders, capsys):
    ring_cell(folders, text_layer="pin").write(folders[0])
    code, out = run(capsys, *folders)
    assert code == 0, out


@pytest.mark.parametrize("label", [(4.01, 0.3), (2.0, 0.61), (-0.01, 0.0)])
def test_label_just_off_pin_fails(folders, capsys, label):
    ring_cell(folders, label=label).write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "on no Metal1 pin shape" in out


def test_label_without_pin_fails(folders, capsys):
    ring_cell(folders, pin=None).write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "label B at (2.00, 0.30) on no Metal1 pin shape" in out


def test_pin_of_other_metal_fails(folders, capsys):
    sketch = ring_cell(folders, pin=None)
    sketch.box("Metal2", 0.0, 0.0, 4.0, 0.6)
    sketch.box("Metal2.pin", 0.0, 0.0, 4.0, 0.6)
    sketch.write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "on no Metal1 pin shape" in out


def test_pin_off_metal_fails(folders, capsys):
    ring_cell(folders, pin=(0.0, 0.0, 4.0, 1.0)).write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "Metal1 pin shape off Metal1" in out


def test_port_without_label_fails(folders, capsys):
    ring_cell(folders, label=None).write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "port B has no label" in out


def test_label_of_no_port_fails(folders, capsys):
    sketch = ring_cell(folders)
    sketch.label("Metal1.text", "VDD", 1.0, 0.3)
    sketch.write(folders[0])
    code, out = run(capsys, *folders)
    assert code != 0 and "label VDD is no port of the netlist" in out


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_gds_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "ring_x.spice").write_text(ring_spice("ring_x"))
    code, out = run(capsys, gds, netlists)
    assert code != 0 and "GDS missing" in out


def test_garbled_gds_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "ring_x.spice").write_text(ring_spice("ring_x"))
    (gds / "ring_x.gds").write_bytes(random.Random(5).randbytes(800))
    code, out = run(capsys, gds, netlists)
    assert code != 0 and "not a GDS stream" in out


def test_garbled_netlist_fails(folders, capsys):
    gds, netlists = folders
    ring_cell(folders).write(gds)
    (netlists / "ring_x.spice").write_text(".SUBCKT ring_x\n+ B\nxq B nothing\n")
    code, out = run(capsys, gds, netlists)
    assert code != 0 and "FAIL" in out


def test_layout_without_netlist_fails(folders, capsys):
    gds, netlists = folders
    ring_cell(folders).write(gds)
    shutil.copy(gds / "ring_x.gds", gds / "ring_y.gds")
    code, out = run(capsys, gds, netlists)
    assert code != 0 and "ring_y.gds has no netlist" in out


@pytest.mark.parametrize("which", ["gds", "netlists"])
def test_missing_folder_fails(folders, capsys, which):
    gds, netlists = folders
    shutil.rmtree(gds if which == "gds" else netlists)
    code, out = run(capsys, gds, netlists)
    assert code != 0 and "folder missing" in out


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------
def test_built_cells_pass(capsys):
    for folder in (BUILT_GDS, BUILT_NETLISTS):
        assert folder.is_dir(), f"{folder} is missing: run 'make views' before the tests"
    code, out = run(capsys, BUILT_GDS, BUILT_NETLISTS)
    assert code == 0, out
