# ============================================================================
# test_gates.py   Tests of the switch gate pad check
# ============================================================================

import random
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import LAYER, ROOT, Sketch
from mamris.checks import gates
from mamris.primitives import catalog

BUILT = ROOT / "build"
SWITCHES = [params.name for params in catalog.POWERSW]

# ----------------------------------------------------------------------------
# Synthetic switch, um
# ----------------------------------------------------------------------------
GATE_LENGTH  = 0.45
GATE_PITCH   = 1.00
FIRST_GATE   = 0.50
FINGER_WIDTH = 4.00
PAD          = 0.50     # poly past each Activ edge
CONT_DEPTH   = 0.30     # Activ edge to pad Cont centre


def gate_left(finger):
    return FIRST_GATE + finger * GATE_PITCH


def draw_switch(cell="powersw_x", fingers=3, bare=(), cut=(), bar=False, island=(), open_strap=()):
    """Fingers in x with a contacted pad at each end and a Metal1 gate ring on G.

    bare lists (finger, end) pads drawn without Cont and cut lists pads left
    out.  The strap is cut open around the Cont of the pads in island, which
    keep their own small Metal1, and of those in open_strap, which keep none."""
    sketch = Sketch(cell)
    right = gate_left(fingers - 1) + GATE_LENGTH + 0.5
    sketch.box("Activ", 0.0, 0.0, right, FINGER_WIDTH)
    sketch.box("ThickGateOx", -1.0, -1.0, right + 1.0, FINGER_WIDTH + 1.0)

    ends = {"top": (FINGER_WIDTH, FINGER_WIDTH + PAD, FINGER_WIDTH + CONT_DEPTH),
            "bottom": (-PAD, 0.0, -CONT_DEPTH)}
    for finger in range(fingers):
        left = gate_left(finger)
        middle = left + GATE_LENGTH / 2
        sketch.box("GatPoly", left, 0.0, left + GATE_LENGTH, FINGER_WIDTH)
        for end, (low, high, contact) in ends.items():
            if (finger, end) in cut:
                continue
            sketch.box("GatPoly", left, low, left + GATE_LENGTH, high)
            if (finger, end) in bare:
                continue
            sketch.square("Cont", middle, contact, 0.16)
            if (finger, end) in island:
                sketch.square("Metal1", middle, contact, 0.24)

    # one poly bar over the top pads
    if bar:
        sketch.box("GatPoly", FIRST_GATE, FINGER_WIDTH + 0.2, right - 0.5, FINGER_WIDTH + PAD)

    # gate straps over the pad contacts, joined past the row ends
    top = (FINGER_WIDTH + 0.18, FINGER_WIDTH + 0.42)
    bottom = (-0.42, -0.18)
    for low, high in (top, bottom):
        strap = kdb.Region(kdb.DBox(-0.8, low, right + 0.8, high).to_itype(0.001))
        for finger, end in [*island, *open_strap]:
            middle = gate_left(finger) + GATE_LENGTH / 2
            if (low, high) == (top if end == "top" else bottom):
                strap -= kdb.Region(kdb.DBox(middle - 0.3, low, middle + 0.3, high).to_itype(0.001))
        sketch.shapes["Metal1"] = sketch.region("Metal1") + strap
    for x in (-0.8, right + 0.4):
        sketch.box("Metal1", x, bottom[0], x + 0.4, top[1])
    sketch.label("Metal1.text", "G", -0.6, FINGER_WIDTH / 2)
    return sketch


def turned(sketch):
    """The same cell turned by 90 degrees, so its fingers run in x."""
    rotation = kdb.Trans(kdb.Trans.R90)
    for layer, region in sketch.shapes.items():
        sketch.shapes[layer] = region.transformed(rotation)
    sketch.labels = [(layer, text, -y, x) for layer, text, x, y in sketch.labels]
    return sketch


def netlist(netlists, cell="powersw_x"):
    (netlists / f"{cell}.spice").write_text(f".SUBCKT {cell} D G S B\n.ENDS\n")


def run(capsys, folders):
    gds, netlists = folders
    code = gates.main(["--netlists", str(netlists), "--gds", str(gds)])
    return code, capsys.readouterr().out


def check(capsys, folders, sketch):
    gds, netlists = folders
    sketch.write(gds)
    netlist(netlists, sketch.cell_name)
    return run(capsys, folders)


# ----------------------------------------------------------------------------
# Synthetic switches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("fingers", [1, 3])
def test_contacted_switch_passes(folders, capsys, fingers):
    code, out = check(capsys, folders, draw_switch(fingers=fingers))
    assert code == 0, out
    assert f"{2 * fingers}/{2 * fingers}" in out


def test_turned_switch_passes(folders, capsys):
    code, out = check(capsys, folders, turned(draw_switch()))
    assert code == 0, out


@pytest.mark.parametrize("finger, end", [(0, "top"), (1, "top"), (2, "bottom"), (1, "bottom")])
def test_one_bare_pad_fails(folders, capsys, finger, end):
    code, out = check(capsys, folders, draw_switch(bare=[(finger, end)]))
    assert code != 0 and "5/6" in out
    assert f"finger {finger + 1} at" in out and f"no Cont on its {end} pad" in out


def test_bare_pad_of_turned_switch_fails(folders, capsys):
    code, out = check(capsys, folders, turned(draw_switch(bare=[(1, "top")])))
    assert code != 0 and "finger 2 at" in out and "pad" in out and "5/6" in out


def test_finger_with_both_pads_bare_fails(folders, capsys):
    code, out = check(capsys, folders, draw_switch(bare=[(1, "top"), (1, "bottom")]))
    assert code != 0 and "4/6" in out
    assert "no Cont on its top pad" in out and "no Cont on its bottom pad" in out


def test_finger_with_both_pads_cut_fails(folders, capsys):
    code, out = check(capsys, folders, draw_switch(cut=[(1, "top"), (1, "bottom")]))
    assert code != 0 and "4/6" in out
    assert "no poly past its top end" in out and "no poly past its bottom end" in out


def test_pad_contact_off_gate_net_fails(folders, capsys):
    code, out = check(capsys, folders, draw_switch(island=[(2, "top")]))
    assert code != 0 and "finger 3 at" in out and "top pad Cont on unlabelled, not on G" in out


def test_pad_contact_without_metal_fails(folders, capsys):
    code, out = check(capsys, folders, draw_switch(open_strap=[(0, "bottom")]))
    assert code != 0 and "finger 1 at" in out and "bottom pad Cont on no Metal1, not on G" in out


def test_contact_of_another_finger_on_a_shared_bar_fails(folders, capsys):
    sketch = draw_switch(bare=[(1, "top"), (2, "top")], bar=True)
    code, out = check(capsys, folders, sketch)
    assert code != 0 and "4/6" in out
    assert "finger 2 at" in out and "finger 3 at" in out and "finger 1 at" not in out


def test_no_gates_fails(folders, capsys):
    sketch = Sketch("powersw_x")
    sketch.box("Metal1", 0.0, 0.0, 1.0, 1.0)
    sketch.label("Metal1.text", "G", 0.5, 0.5)
    code, out = check(capsys, folders, sketch)
    assert code != 0 and "no gates drawn" in out


def test_label_off_metal_fails(folders, capsys):
    sketch = draw_switch()
    sketch.label("Metal1.text", "S", 20.0, 20.0)
    code, out = check(capsys, folders, sketch)
    assert code != 0 and "label S at (20.00, 20.00) on no metal" in out


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_gds_fails(folders, capsys):
    netlist(folders[1])
    code, out = run(capsys, folders)
    assert code != 0 and "powersw_x.gds: GDS missing" in out


def test_gds_without_netlist_fails(folders, capsys):
    draw_switch().write(folders[0])
    draw_switch("powersw_y").write(folders[0])
    netlist(folders[1])
    code, out = run(capsys, folders)
    assert code != 0 and "powersw_y.gds has no netlist" in out


def test_no_switch_netlists_fails(folders, capsys):
    draw_switch().write(folders[0])
    netlist(folders[1], "pair_x")
    code, out = run(capsys, folders)
    assert code != 0 and "no powersw netlists" in out


@pytest.mark.parametrize("which", [0, 1])
def test_missing_folder_fails(folders, capsys, which):
    shutil.rmtree(folders[which])
    code, out = run(capsys, folders)
    assert code != 0 and "folder missing" in out


def test_random_bytes_gds_fails(folders, capsys):
    (folders[0] / "powersw_x.gds").write_bytes(random.Random(11).randbytes(4000))
    netlist(folders[1])
    code, out = run(capsys, folders)
    assert code != 0 and "not a GDS stream" in out


def test_truncated_gds_fails(folders, capsys):
    path = draw_switch().write(folders[0])
    path.write_bytes(path.read_bytes()[:600])
    netlist(folders[1])
    code, out = run(capsys, folders)
    assert code != 0 and "unreadable GDS" in out


def test_cell_missing_from_gds_fails(folders, capsys):
    sketch = draw_switch("other")
    sketch.cell_name = "powersw_x"
    code, out = check(capsys, folders, sketch)
    assert code != 0 and "no cell named powersw_x" in out


def test_command_line_on_synthetic(folders):
    gds, netlists = folders
    draw_switch().write(gds)
    netlist(netlists)
    command = [sys.executable, "-m", "mamris.checks.gates", "--netlists", str(netlists), "--gds", str(gds)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    draw_switch(bare=[(0, "bottom")]).write(gds)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout


# ----------------------------------------------------------------------------
# Built switches
# ----------------------------------------------------------------------------
def built(cell):
    path = BUILT / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run 'make views' before the tests"
    return path


def strip_pad_contacts(cell, folder, finger, ends):
    """Copy of a built switch without the Cont of one finger's pads at the given ends."""
    layout = kdb.Layout()
    layout.read(str(built(cell)))
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    layer = {name: layout.layer(*LAYER[name]) for name in ("Activ", "GatPoly", "Cont")}
    region = {name: kdb.Region(top.shapes(index)) for name, index in layer.items()}
    channels = sorted((region["Activ"] & region["GatPoly"]).merged().each(),
                      key=lambda polygon: polygon.bbox().left)
    box = channels[finger].bbox()
    reach = round(1.0 / layout.dbu)
    removed = 0
    for shape in list(top.shapes(layer["Cont"]).each()):
        centre = shape.bbox().center()
        beyond = {"top": box.top < centre.y < box.top + reach,
                  "bottom": box.bottom - reach < centre.y < box.bottom}
        if box.left <= centre.x <= box.right and any(beyond[end] for end in ends):
            top.shapes(layer["Cont"]).erase(shape)
            removed += 1
    assert removed == len(ends)
    layout.write(str(folder / f"{cell}.gds"))


def test_built_switches_pass(capsys):
    code, out = run(capsys, (BUILT / "gds", BUILT / "netlists"))
    assert code == 0, out
    for cell in SWITCHES:
        built(cell)
        assert cell in out
    assert f"gates: {len(SWITCHES)} cells, 0 failed" in out


# The case of the random fault draw: gate 3 of powersw_sw2 fed from its bottom pad only.
@pytest.mark.parametrize("cell, finger, ends", [
    ("powersw_sw2", 2, ["top"]),
    ("powersw_sw2", 0, ["bottom"]),
    ("powersw_sw2", 5, ["top", "bottom"]),
    ("powersw_sw1", 13, ["top"]),
    ("powersw_small", 1, ["bottom"]),
])
def test_built_switch_with_bare_pad_fails(folders, capsys, cell, finger, ends):
    gds, netlists = folders
    strip_pad_contacts(cell, gds, finger, ends)
    netlist(netlists, cell)
    code, out = run(capsys, folders)
    assert code != 0
    for end in ends:
        assert f"finger {finger + 1} at" in out and f"no Cont on its {end} pad" in out, out
