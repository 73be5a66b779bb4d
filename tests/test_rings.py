# ============================================================================
# test_rings.py   Tests of the guard ring check
# ============================================================================

import random
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from conftest import (LAYER, ROOT, Sketch, draw_collector, draw_pair, draw_pair_cell,
                      draw_ring, pair_spice, ring_spice)
from mamris.checks import rings

BUILT = ROOT / "build" / "gds"
PATTERN = "D1212121D"


def run(capsys, folders, *options):
    gds, netlists = folders
    code = rings.main(["--netlists", str(netlists), "--gds", str(gds), *options])
    return code, capsys.readouterr().out


def pair_case(folders, polarity="n", pattern=PATTERN, cell="pair_x", **ring):
    gds, netlists = folders
    (netlists / f"{cell}.spice").write_text(pair_spice(cell, pattern, polarity))
    return draw_pair_cell(gds, cell, pattern, polarity, **ring)


def ring_case(folders, cell="ring_p", kind="ptap", inner=(0.0, 0.0, 4.0, 3.0), **options):
    gds, netlists = folders
    (netlists / f"{cell}.spice").write_text(ring_spice(cell))
    sketch = Sketch(cell)
    draw_ring(sketch, inner, kind=kind, **options)
    return sketch


def fails(code, out, reason):
    assert code != 0, out
    assert "FAIL" in out and reason in out, out


def flat(out):
    return " ".join(out.split())


# ----------------------------------------------------------------------------
# Pairs in rings
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_pair_in_ring_passes(folders, capsys, polarity):
    pair_case(folders, polarity).write(folders[0])
    code, out = run(capsys, folders)
    assert code == 0, out
    assert "9/9 pass" in flat(out)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_deleted_ring_fails(folders, capsys, polarity):
    pair_case(folders, polarity, ring=None).write(folders[0])
    fails(*run(capsys, folders), "no closed Activ ring around it")


# Left side runs x -2.6 to -2.0, top side y 9.3 to 9.9
GAPS = {
    "left": (-2.6, 2.0, -2.0, 2.5),
    "top":  (10.0, 9.3, 10.5, 9.9),
}


@pytest.mark.parametrize("side", sorted(GAPS))
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gap_in_activ_fails(folders, capsys, side, polarity):
    sketch = pair_case(folders, polarity)
    sketch.cut("Activ", *GAPS[side])
    sketch.write(folders[0])
    fails(*run(capsys, folders), "no closed Activ ring around it")


@pytest.mark.parametrize("side", sorted(GAPS))
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gap_in_metal1_fails(folders, capsys, side, polarity):
    sketch = pair_case(folders, polarity)
    sketch.cut("Metal1", *GAPS[side])
    sketch.write(folders[0])
    fails(*run(capsys, folders), "Metal1 not closed over the ring")


@pytest.mark.parametrize("shift", [(0.0, 20.0), (0.0, -20.0), (60.0, 0.0)])
def test_ring_moved_away_fails(folders, capsys, shift):
    pair_case(folders, shift=shift).write(folders[0])
    fails(*run(capsys, folders), "no closed Activ ring around it")


@pytest.mark.parametrize("polarity, kind", [("p", "ptap"), ("n", "ntap")])
def test_wrong_ring_type_fails(folders, capsys, polarity, kind):
    pair_case(folders, polarity, ring=kind).write(folders[0])
    fails(*run(capsys, folders), f"{kind} ring where")


def test_ring_on_wrong_net_fails(folders, capsys):
    pair_case(folders, label="VSS", join=False).write(folders[0])
    fails(*run(capsys, folders), "ring on VSS, not B")


def test_ring_shorted_to_other_net_fails(folders, capsys):
    pair_case(folders, label="VSS", join=True).write(folders[0])
    fails(*run(capsys, folders), "ring on B+VSS, not B")


def test_unlabelled_ring_fails(folders, capsys):
    pair_case(folders, label=None, join=False).write(folders[0])
    fails(*run(capsys, folders), "ring net unlabelled")


def test_label_off_metal_fails(folders, capsys):
    sketch = pair_case(folders)
    sketch.label("Metal1.text", "G", 30.0, 30.0)
    sketch.write(folders[0])
    fails(*run(capsys, folders), "label G at (30.00, 30.00)")


def test_ring_joined_without_own_label_passes(folders, capsys):
    pair_case(folders, label=None, join=True).write(folders[0])
    code, out = run(capsys, folders)
    assert code == 0, out


def test_ntap_ring_in_another_well_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "pair_x.spice").write_text(pair_spice("pair_x", PATTERN, "p"))
    sketch = Sketch("pair_x")
    row = draw_pair(sketch, PATTERN, "p")
    outer = draw_ring(sketch, row["inner"], kind="ntap", join=row["bulk"], well=False)
    x1, y1, x2, y2 = row["inner"]
    well = kdb.Region(kdb.DBox(outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4).to_itype(0.001))
    well -= kdb.Region(kdb.DBox(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2).to_itype(0.001))
    sketch.shapes["NWell"] = sketch.region("NWell") + well
    sketch.write(gds)
    fails(*run(capsys, folders), "ntap ring in another NWell")


def test_device_outside_ring_fails(folders, capsys):
    sketch = pair_case(folders)
    sketch.box("Activ", -12.0, 0.0, -9.0, 2.0)
    sketch.box("GatPoly", -11.0, -0.4, -10.0, 2.4)
    sketch.box("ThickGateOx", -11.5, -1.0, -9.5, 3.0)
    sketch.write(folders[0])
    fails(*run(capsys, folders), "gate at (-10.50, 1.00): no closed Activ ring around it")


def test_device_type_not_in_netlist_fails(folders, capsys):
    gds, netlists = folders
    pair_case(folders, "p").write(gds)
    (netlists / "pair_x.spice").write_text(pair_spice("pair_x", PATTERN, "n"))
    fails(*run(capsys, folders), "sg13_hv_pmos, not in the netlist")


def test_netlist_with_more_devices_fails(folders, capsys):
    gds, netlists = folders
    pair_case(folders).write(gds)
    (netlists / "pair_x.spice").write_text(pair_spice("pair_x", "D121212121D"))
    fails(*run(capsys, folders), "9 gates in the ring, netlist has 11")


# ----------------------------------------------------------------------------
# Contact spacing round the ring (2.0 um by default)
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("step, passed", [(2.06, True), (2.26, False)])
def test_contact_gap_limit(folders, capsys, step, passed):
    # Contacts sit at every corner and every step along the centre line, so
    # the clear stretch between two of them is step less 0.16 um.
    side = round(4 * step - 0.6, 3)
    ring_case(folders, inner=(0.0, 0.0, side, side), step=step).write(folders[0])
    code, out = run(capsys, folders)
    if passed:
        assert code == 0, out
    else:
        fails(code, out, "a stretch of ring longer than 2 um without Cont")


@pytest.mark.parametrize("limit, passed", [("0.9", True), ("0.8", False)])
def test_contact_gap_option(folders, capsys, limit, passed):
    pair_case(folders).write(folders[0])
    code, out = run(capsys, folders, "--contact-gap", limit)
    if passed:
        assert code == 0, out
    else:
        fails(code, out, "without Cont")


def test_ring_without_contacts_fails(folders, capsys):
    sketch = pair_case(folders)
    sketch.shapes["Cont"] = sketch.region("Cont") - kdb.Region(kdb.DBox(-3, -6, 40, -5).to_itype(0.001))
    sketch.write(folders[0])
    fails(*run(capsys, folders), "without Cont")


# ----------------------------------------------------------------------------
# Two rings round one pair, the good one inside or outside
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("broken", ["inner", "outer"])
def test_good_ring_found_in_either_order(folders, capsys, broken):
    sketch = pair_case(folders)
    row_inner = (-2.0, -5.0, 4.0 * len(PATTERN) + 0.2, 9.3)
    outer_inner = (row_inner[0] - 1.6, row_inner[1] - 1.6, row_inner[2] + 1.6, row_inner[3] + 1.6)
    draw_ring(sketch, outer_inner, kind="ptap", label="B")
    gap = GAPS["left"] if broken == "inner" else (-4.2, 2.0, -3.6, 2.5)
    sketch.cut("Metal1", *gap)
    sketch.write(folders[0])
    code, out = run(capsys, folders)
    assert code == 0, out


# ----------------------------------------------------------------------------
# Ring cells
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell, kind", [("ring_p", "ptap"), ("ring_n", "ntap")])
def test_ring_cell_passes(folders, capsys, cell, kind):
    ring_case(folders, cell, kind).write(folders[0])
    code, out = run(capsys, folders)
    assert code == 0, out
    assert f"{kind} ring on B" in out


@pytest.mark.parametrize("cell, kind", [("ring_p", "ntap"), ("ring_n", "ptap")])
def test_ring_cell_of_wrong_type_fails(folders, capsys, cell, kind):
    ring_case(folders, cell, kind).write(folders[0])
    fails(*run(capsys, folders), f"{kind} ring where")


@pytest.mark.parametrize("layer, reason", [("Activ", "no closed Activ ring"),
                                           ("Metal1", "Metal1 not closed")])
def test_ring_cell_with_gap_fails(folders, capsys, layer, reason):
    sketch = ring_case(folders)
    sketch.cut(layer, 1.5, -0.7, 2.0, 0.1)
    sketch.write(folders[0])
    fails(*run(capsys, folders), reason)


def test_ring_cell_on_wrong_net_fails(folders, capsys):
    ring_case(folders, label="VDD").write(folders[0])
    fails(*run(capsys, folders), "ring on VDD, not B")


def test_empty_ring_cell_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "ring_p.spice").write_text(ring_spice("ring_p"))
    sketch = Sketch("ring_p")
    sketch.box("Metal1", 0, 0, 1, 1)
    sketch.write(gds)
    fails(*run(capsys, folders), "no closed Activ ring")


def test_ring_cell_with_a_device_fails(folders, capsys):
    sketch = ring_case(folders)
    sketch.box("Activ", 0.5, 0.5, 3.5, 2.5)
    sketch.box("GatPoly", 1.5, 0.2, 2.5, 2.8)
    sketch.write(folders[0])
    fails(*run(capsys, folders), "sg13_lv_nmos, not in the netlist")


def test_cell_without_devices_or_ring_type_fails(folders, capsys):
    ring_case(folders, cell="ring_x").write(folders[0])
    fails(*run(capsys, folders), "no devices and no ring type")


# ----------------------------------------------------------------------------
# N-well collector ring (--collector CELL:NET)
# ----------------------------------------------------------------------------
def collector_case(folders, label="VSS", gap=None, offset=0.0):
    sketch = pair_case(folders)
    ptap_outer = (-2.6, -5.6, 4.0 * len(PATTERN) + 0.8, 9.9)
    x1, y1, x2, y2 = ptap_outer
    outer = draw_collector(sketch, (x1 + offset, y1, x2 + offset, y2), label=label)
    if gap == "Activ":
        sketch.cut("Activ", outer[0], 2.0, outer[0] + 0.6, 2.5)
    return sketch


def test_collector_passes(folders, capsys):
    collector_case(folders).write(folders[0])
    code, out = run(capsys, folders, "--collector", "pair_x:VSS")
    assert code == 0, out
    assert "collector on VSS" in out


def test_collector_absent_fails(folders, capsys):
    pair_case(folders).write(folders[0])
    fails(*run(capsys, folders, "--collector", "pair_x:VSS"), "no closed Activ ring around it")


def test_collector_on_supply_fails(folders, capsys):
    collector_case(folders, label="VDD").write(folders[0])
    fails(*run(capsys, folders, "--collector", "pair_x:VSS"), "ring on VDD, not VSS")


def test_collector_with_gap_fails(folders, capsys):
    collector_case(folders, gap="Activ").write(folders[0])
    fails(*run(capsys, folders, "--collector", "pair_x:VSS"), "no closed Activ ring around it")


def test_collector_beside_the_ptap_ring_fails(folders, capsys):
    collector_case(folders, offset=60.0).write(folders[0])
    fails(*run(capsys, folders, "--collector", "pair_x:VSS"), "no closed Activ ring around it")


def test_collector_not_required_by_default(folders, capsys):
    collector_case(folders, label="VDD").write(folders[0])
    code, out = run(capsys, folders)
    assert code == 0, out


def test_collector_for_pmos_only_cell_fails(folders, capsys):
    pair_case(folders, "p").write(folders[0])
    fails(*run(capsys, folders, "--collector", "pair_x:VSS"), "no sg13_hv_nmos group")


@pytest.mark.parametrize("option, reason", [("pair_x", "expected CELL:NET"),
                                            ("pair_y:VSS", "no netlist for this cell")])
def test_collector_option_errors_fail(folders, capsys, option, reason):
    pair_case(folders).write(folders[0])
    fails(*run(capsys, folders, "--collector", option), reason)


# ----------------------------------------------------------------------------
# Several groups in one hierarchical netlist
# ----------------------------------------------------------------------------
BLOCK_SPICE = """\
* block_x: two n-wells and one ptap ring

.SUBCKT half
+ A B VDD
xm0
+ A A VDD VDD
+ sg13_hv_pmos
+ w='2u' l='1u' ng='1' m='1'
xm1
+ B A VDD VDD
+ sg13_hv_pmos
+ w='2u' l='1u' ng='1' m='1'
.ENDS

.SUBCKT block_x
+ A B VDDA VDDB VSS
xh0
+ A B VDDA
+ half
xh1
+ A B VDDB
+ half
xm2
+ B B VDDA VDDA
+ sg13_hv_pmos
+ w='2u' l='1u' ng='1' m='1'
xm3
+ A A VSS VSS
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1'
.ENDS
"""


def draw_device(sketch, x, polarity):
    sketch.box("Activ", x, 0.0, x + 3.0, 2.0)
    sketch.box("GatPoly", x + 1.0, -0.4, x + 2.0, 2.4)
    sketch.box("ThickGateOx", x + 0.5, -1.0, x + 2.5, 3.0)
    if polarity == "p":
        sketch.box("pSD", x - 0.2, -0.2, x + 3.2, 2.2)


def draw_block(gds, labels):
    sketch = Sketch("block_x")
    groups = [("p", 0.0, 3, labels[0]), ("p", 30.0, 2, labels[1]), ("n", 60.0, 2, "VSS")]
    for polarity, left, count, label in groups:
        for index in range(count):
            draw_device(sketch, left + 4.0 * index, polarity)
        kind = "ntap" if polarity == "p" else "ptap"
        draw_ring(sketch, (left - 1.5, -2.0, left + 4.0 * count + 0.5, 4.0), kind=kind, label=label)
    sketch.write(gds)


def test_several_groups_pass(folders, capsys):
    gds, netlists = folders
    (netlists / "block_x.spice").write_text(BLOCK_SPICE)
    draw_block(gds, ("VDDA", "VDDB"))
    code, out = run(capsys, folders)
    assert code == 0, out
    for expected in ("sg13_hv_pmos on VDDA, ntap ring 3/3 pass",
                     "sg13_hv_pmos on VDDB, ntap ring 2/2 pass",
                     "sg13_hv_nmos on VSS, ptap ring 2/2 pass"):
        assert expected in flat(out), out


def test_several_groups_with_swapped_rings_fail(folders, capsys):
    gds, netlists = folders
    (netlists / "block_x.spice").write_text(BLOCK_SPICE)
    draw_block(gds, ("VDDB", "VDDA"))
    fails(*run(capsys, folders), "gates in the ring, netlist has")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_gds_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "pair_x.spice").write_text(pair_spice("pair_x", PATTERN))
    fails(*run(capsys, folders), "GDS missing")


def test_random_bytes_gds_fails(folders, capsys):
    gds, netlists = folders
    (netlists / "pair_x.spice").write_text(pair_spice("pair_x", PATTERN))
    (gds / "pair_x.gds").write_bytes(random.Random(11).randbytes(4000))
    fails(*run(capsys, folders), "not a GDS stream")


def test_truncated_gds_fails(folders, capsys):
    path = pair_case(folders).write(folders[0])
    path.write_bytes(path.read_bytes()[:700])
    fails(*run(capsys, folders), "unreadable GDS")


def test_gds_with_other_cell_fails(folders, capsys):
    sketch = pair_case(folders)
    sketch.cell.name = "pair_y"
    sketch.write(folders[0])
    fails(*run(capsys, folders), "no cell named pair_x")


def test_missing_netlist_fails(folders, capsys):
    gds, netlists = folders
    pair_case(folders).write(gds)
    ring_case(folders).write(gds)
    (netlists / "pair_x.spice").unlink()
    fails(*run(capsys, folders), "pair_x.gds has no netlist")


def test_empty_netlist_folder_fails(folders, capsys):
    gds, netlists = folders
    pair_case(folders).write(gds)
    (netlists / "pair_x.spice").unlink()
    fails(*run(capsys, folders), "no netlists")


@pytest.mark.parametrize("folder", [0, 1])
def test_missing_folder_fails(folders, capsys, folder):
    pair_case(folders).write(folders[0])
    shutil.rmtree(folders[folder])
    fails(*run(capsys, folders), "folder missing")


GARBLED = {
    "resistor":      ("xm1_1", "R1 D1 S1 1k\nxm1_1"),
    "parameter":     (".SUBCKT pair_x", ".param wide=2u\n.SUBCKT pair_x"),
    "include":       (".SUBCKT pair_x", ".include models.lib\n.SUBCKT pair_x"),
    "lv device":     ("+ sg13_hv_nmos", "+ sg13_lv_nmos"),
    "three nets":    ("+ D1 G S1 B ", "+ D1 G S1 "),
    "no ends":       (".ENDS", ""),
    "ng not whole":  ("ng='1'", "ng='1.5'"),
    "unknown key":   ("ng='1'", "nf='1'"),
    "leading plus":  ("* pair_x:", "+ B\n* pair_x:"),
    "other name":    (".SUBCKT pair_x", ".SUBCKT pair_y"),
    "inline dollar": ("+ D1 G S1 B ", "+ D1 G S1 B $ bulk"),
}


@pytest.mark.parametrize("fault", sorted(GARBLED))
def test_garbled_netlist_fails(folders, capsys, fault):
    gds, netlists = folders
    pair_case(folders).write(gds)
    old, new = GARBLED[fault]
    path = netlists / "pair_x.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, out = run(capsys, folders)
    assert code != 0, out
    assert "pair_x  netlist" in out and "FAIL" in out, out


def test_binary_netlist_fails(folders, capsys):
    gds, netlists = folders
    pair_case(folders).write(gds)
    (netlists / "pair_x.spice").write_bytes(random.Random(5).randbytes(800))
    fails(*run(capsys, folders), "netlist")


def test_command_line_on_synthetic(folders):
    gds, netlists = folders
    pair_case(folders).write(gds)
    command = [sys.executable, "-m", "mamris.checks.rings", "--netlists", str(netlists), "--gds", str(gds)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    pair_case(folders, ring=None).write(gds)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout


# ----------------------------------------------------------------------------
# Built layouts, edited copies
# ----------------------------------------------------------------------------
PAIRS = sorted(tomllib.loads((ROOT / "tests" / "cases" / "pair_ratios.toml").read_text()))
RINGS = ["ring_n", "ring_p"]
RING_MOS = ["ring_n_pmos", "ring_p_nmos"]


# A missing build is a failure, not a skip.
@pytest.fixture
def built():
    assert BUILT.is_dir(), f"{BUILT} is missing: run 'make layouts' before the tests"


needs_build = pytest.mark.usefixtures("built")


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    from mamris.primitives import schematic

    folder = tmp_path_factory.mktemp("netlists")
    assert schematic.main(["--out", str(folder), *PAIRS, *RINGS, *RING_MOS]) == 0
    return folder


def ring_of(region_activ, region_poly):
    gates = region_activ & region_poly
    found = [polygon for polygon in region_activ.each()
             if polygon.holes() and kdb.Region(polygon).interacting(gates).is_empty()]
    assert len(found) == 1, f"expected one ring, found {len(found)}"
    return found[0]


def edit_built(cell, folder, action):
    """Copy of build/gds/CELL.gds with its ring deleted, cut or moved."""
    layout = kdb.Layout()
    layout.read(str(BUILT / f"{cell}.gds"))
    top = layout.cell(cell)
    layout.flatten(top.cell_index(), -1, True)
    index = {name: layout.layer(*LAYER[name]) for name in LAYER}
    shapes = {name: kdb.Region(top.shapes(index[name])).merged() for name in LAYER}

    ring = ring_of(shapes["Activ"], shapes["GatPoly"])
    ring_region = kdb.Region(ring)
    area = ring_region.sized(round(0.3 / layout.dbu))
    box = ring.bbox()
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0)))).bbox()
    middle = (hole.bottom + hole.top) // 2
    half_gap = round(0.25 / layout.dbu)
    slot = kdb.Region(kdb.Box(box.left, middle - half_gap, hole.left, middle + half_gap))

    if action == "delete":
        for name in ("Activ", "Cont", "Metal1"):
            shapes[name] -= area
    elif action in ("gap_activ", "gap_metal1"):
        name = "Activ" if action == "gap_activ" else "Metal1"
        shapes[name] -= slot
    elif action == "move":
        offset = kdb.Vector(0, round(20.0 / layout.dbu))
        for name in ("Activ", "Cont", "Metal1", "pSD", "NWell"):
            part = shapes[name] & area
            shapes[name] = shapes[name] - area + part.moved(offset)
        for name in ("Metal1.text", "Metal1.pin"):
            for shape in list(top.shapes(index[name]).each()):
                if shape.is_text() and any(polygon.inside(shape.text_pos) for polygon in area.each()):
                    shape.transform(kdb.Trans(offset))

    for name in ("Activ", "Cont", "Metal1", "pSD", "NWell"):
        top.shapes(index[name]).clear()
        top.shapes(index[name]).insert(shapes[name])
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def run_built(capsys, tmp_path, schematics, cell, action):
    gds = tmp_path / "gds"
    netlists = tmp_path / "netlists"
    gds.mkdir()
    netlists.mkdir()
    shutil.copy(schematics / f"{cell}.spice", netlists)
    if action is None:
        shutil.copy(BUILT / f"{cell}.gds", gds)
    else:
        edit_built(cell, gds, action)
    return run(capsys, (gds, netlists))


@needs_build
@pytest.mark.parametrize("cell", PAIRS + RINGS + RING_MOS)
def test_built_cell_passes(tmp_path, capsys, schematics, cell):
    code, out = run_built(capsys, tmp_path, schematics, cell, None)
    assert code == 0, out


@needs_build
@pytest.mark.parametrize("cell, subject", [
    ("ring_p_nmos", "sg13_hv_nmos on B, ptap ring 1/1 pass"),
    ("ring_n_pmos", "sg13_hv_pmos on B, ntap ring 1/1 pass"),
])
def test_built_device_in_ring_passes(tmp_path, capsys, schematics, cell, subject):
    code, out = run_built(capsys, tmp_path, schematics, cell, None)
    assert code == 0, out
    assert subject in flat(out), out


@needs_build
@pytest.mark.parametrize("action, reason", [
    ("delete",     "no closed Activ ring"),
    ("gap_activ",  "no closed Activ ring"),
    ("gap_metal1", "Metal1 not closed over the ring"),
])
@pytest.mark.parametrize("cell", PAIRS + RINGS + RING_MOS)
def test_built_cell_with_broken_ring_fails(tmp_path, capsys, schematics, cell, action, reason):
    fails(*run_built(capsys, tmp_path, schematics, cell, action), reason)


@needs_build
@pytest.mark.parametrize("cell", PAIRS + RING_MOS)
def test_built_cell_with_ring_moved_away_fails(tmp_path, capsys, schematics, cell):
    fails(*run_built(capsys, tmp_path, schematics, cell, "move"), "no closed Activ ring around it")
