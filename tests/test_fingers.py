# ============================================================================
# test_fingers.py   Tests of the finger count and order check
# ============================================================================

import random
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from conftest import ROOT, Sketch, draw_pair_cell
from mamris.checks import fingers

CASES = ROOT / "tests" / "cases" / "pair_ratios.toml"
MIRRORS = ROOT / "tests" / "cases" / "mirror_orders.toml"
BUILT = ROOT / "build" / "gds"


def write_cases(folder, text, name="cases.toml"):
    path = folder / name
    path.write_text(text)
    return path


def run(capsys, cases, gds, mirrors=None):
    argv = ["--cases", str(cases), "--gds", str(gds)]
    if mirrors is not None:
        argv += ["--mirrors", str(mirrors)]
    code = fingers.main(argv)
    return code, capsys.readouterr().out


def case_text(a, b, pattern, polarity="n", cell="pair_x"):
    return (f'{cell} = {{ polarity = "{polarity}", fingers_1 = {a}, fingers_2 = {b}, '
            f'pattern = "{pattern}" }}\n')


def case_43(polarity="n"):
    return case_text(4, 3, "D1212121D", polarity)


def built_gds():
    """Folder of the built layouts; a missing build is a failure, not a skip."""
    assert BUILT.is_dir(), f"{BUILT} is missing: run 'make layouts' before the tests"
    return BUILT


# ----------------------------------------------------------------------------
# Passing pairs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, expected, polarity, a, b", [
    ("D1212121D",   "D1212121D",   "n", 4, 3),
    ("D1212121D",   "D1212121D",   "p", 4, 3),
    ("D121D",       "D121D",       "n", 2, 1),
    ("DD1212121DD", "DD1212121DD", "n", 4, 3),
    ("g1212121g",   "D1212121D",   "n", 4, 3),
])
def test_correct_pair_passes(tmp_path, capsys, pattern, expected, polarity, a, b):
    draw_pair_cell(tmp_path, "pair_x", pattern, polarity).write(tmp_path)
    cases = write_cases(tmp_path, case_text(a, b, expected, polarity))
    code, out = run(capsys, cases, tmp_path)
    assert code == 0, out
    assert f"found {a}:{b}".replace(" ", "") in out.replace(" ", "")


# ----------------------------------------------------------------------------
# Drift by one finger
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, found", [
    ("D12121211D",  "5:3"),
    ("D121212D",    "3:3"),
    ("D12121212D",  "4:4"),
    ("D121211D",    "4:2"),
    ("D1211121D",   "5:2"),
    ("D1212122D",   "3:4"),
    ("Dg212121D",   "3:3"),
])
def test_drift_by_one_fails(tmp_path, capsys, pattern, found):
    draw_pair_cell(tmp_path, "pair_x", pattern).write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0
    assert "FAIL" in out and f"side 1:2 is {found}" in out


def test_swapped_sides_fail(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D212D").write(tmp_path)
    cases = write_cases(tmp_path, case_text(2, 1, "D121D"))
    code, out = run(capsys, cases, tmp_path)
    assert code != 0 and "side 1:2 is 1:2" in out


# ----------------------------------------------------------------------------
# Order along the row
# ----------------------------------------------------------------------------
# Two inner fingers of different sides swapped: the ratio holds, so only the
# order can see it.  The first three are the orders of the random fault draw.
@pytest.mark.parametrize("drawn, expected, polarity, a, b", [
    ("D112D",        "D121D",        "p", 2, 1),
    ("D2212111D",    "D1212121D",    "p", 4, 3),
    ("D1221121D",    "D1212121D",    "p", 4, 3),
    ("D1212121D",    "D2121211D",    "n", 4, 3),
    ("D1211212121D", "D1212112121D", "n", 6, 4),
])
def test_swapped_inner_fingers_fail(tmp_path, capsys, drawn, expected, polarity, a, b):
    draw_pair_cell(tmp_path, "pair_x", drawn, polarity).write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_text(a, b, expected, polarity)), tmp_path)
    assert code != 0
    assert f"order along the row is {drawn}, expected {expected}" in out
    assert "side 1:2 is" not in out


def test_missing_dummy_fails_order(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D1212121").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "order along the row is D1212121, expected D1212121D" in out


def test_label_off_metal_fails(tmp_path, capsys):
    sketch = draw_pair_cell(tmp_path, "pair_x", "D1212121D")
    sketch.label("Metal2.text", "S1", 0.0, 20.0)
    sketch.write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "label S1 at (0.00, 20.00) on no metal" in out


def test_finger_on_neither_side_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D1212121xD").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "on neither side" in out


def test_shorted_sides_fail(tmp_path, capsys):
    sketch = draw_pair_cell(tmp_path, "pair_x", "D1212121D")
    sketch.box("Metal2", 1.0, 4.0, 1.4, 5.0)
    sketch.write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "D1 and S1 on one net" in out


def test_wrong_polarity_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D1212121D", "n").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43("p")), tmp_path)
    assert code != 0 and "9 sg13_hv_nmos gates" in out


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, capsys):
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "GDS missing" in out


def test_missing_gds_folder_fails(tmp_path, capsys):
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path / "absent")
    assert code != 0 and "folder missing" in out


def test_random_bytes_gds_fails(tmp_path, capsys):
    (tmp_path / "pair_x.gds").write_bytes(random.Random(7).randbytes(4000))
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "not a GDS stream" in out


def test_truncated_gds_fails(tmp_path, capsys):
    path = draw_pair_cell(tmp_path, "pair_x", "D1212121D").write(tmp_path)
    path.write_bytes(path.read_bytes()[:600])
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "unreadable GDS" in out


def test_cell_missing_from_gds_fails(tmp_path, capsys):
    sketch = draw_pair_cell(tmp_path, "other", "D1212121D")
    sketch.cell_name = "pair_x"
    sketch.write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "no cell named pair_x" in out


def test_pair_missing_from_cases_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D1212121D").write(tmp_path)
    draw_pair_cell(tmp_path, "pair_y", "D121D").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "pair_y.gds is not in" in out


GOOD = 'polarity = "n", fingers_1 = 4, fingers_2 = 3, pattern = "D1212121D"'


@pytest.mark.parametrize("text", [
    "",
    "pair_x = { " + GOOD + "\n",
    'pair_x = { polarity = "n", fingers_1 = 4, pattern = "D1212121D" }\n',
    'pair_x = { polarity = "n", fingers_1 = 4, fingers_2 = 3 }\n',
    "pair_x = { " + GOOD + ", dummies = 1 }\n",
    "pair_x = { " + GOOD.replace('"n"', '"x"') + " }\n",
    "pair_x = { " + GOOD.replace("fingers_1 = 4", "fingers_1 = 0") + " }\n",
    "pair_x = { " + GOOD.replace("fingers_2 = 3", "fingers_2 = true") + " }\n",
    "pair_x = { " + GOOD.replace("fingers_1 = 4", "fingers_1 = 4.0") + " }\n",
    "pair_x = { " + GOOD.replace("D1212121D", "D1212121X") + " }\n",
    "pair_x = { " + GOOD.replace("D1212121D", "D12121212D") + " }\n",
    "pair_x = { " + GOOD.replace("D1212121D", "") + " }\n",
    "pair_x = { " + GOOD.replace('"D1212121D"', "1212121") + " }\n",
    "pair_x = 4\n",
])
def test_garbled_cases_fail(tmp_path, capsys, text):
    draw_pair_cell(tmp_path, "pair_x", "D1212121D").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, text), tmp_path)
    assert code != 0 and "FAIL" in out


def test_binary_cases_fail(tmp_path, capsys):
    path = tmp_path / "cases.toml"
    path.write_bytes(random.Random(3).randbytes(500))
    code, out = run(capsys, path, tmp_path)
    assert code != 0 and "FAIL" in out


def test_missing_cases_fail(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.toml", tmp_path)
    assert code != 0 and "cases file missing" in out


# ----------------------------------------------------------------------------
# Committed cases and built layouts
# ----------------------------------------------------------------------------
def test_committed_cases_read():
    cases = {case.cell: (case.ratio, case.pattern) for case in fingers.read_cases(CASES)}
    assert cases == {"pair_n43":      ("4:3", "D1212121D"),
                     "pair_n21":      ("2:1", "D121D"),
                     "pair_p43":      ("4:3", "D1212121D"),
                     "pair_p21_long": ("2:1", "D121D"),
                     "pair_n64":      ("6:4", "D1212112121D"),
                     "pair_d2":       ("8:6", "D12121211212121D"),
                     "pair_d1":       ("6:4", "D1212112121D")}


def test_command_line_on_synthetic(tmp_path):
    draw_pair_cell(tmp_path, "pair_x", "D1212121D").write(tmp_path)
    cases = write_cases(tmp_path, case_43())
    command = [sys.executable, "-m", "mamris.checks.fingers", "--cases", str(cases), "--gds", str(tmp_path)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    draw_pair_cell(tmp_path, "pair_x", "D121211D").write(tmp_path)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout


def test_built_pairs_and_mirrors_match_cases(capsys):
    code, out = run(capsys, CASES, built_gds(), MIRRORS)
    assert code == 0, out
    assert "fingers: 13 cells, 0 failed" in out


def drifted_cases():
    """Every committed ratio moved by one finger, where both sides keep one."""
    for cell, entry in sorted(tomllib.loads(CASES.read_text()).items()):
        for da, db in [(1, 0), (-1, 0), (0, 1), (0, -1), (1, -1), (-1, 1)]:
            a, b = entry["fingers_1"] + da, entry["fingers_2"] + db
            if min(a, b) >= 1:
                yield pytest.param(cell, entry["polarity"], a, b, id=f"{cell}-{a}:{b}")


@pytest.mark.parametrize("cell, polarity, a, b", list(drifted_cases()))
def test_built_pair_against_drifted_cases_fails(tmp_path, capsys, cell, polarity, a, b):
    shutil.copy(built_gds() / f"{cell}.gds", tmp_path)
    pattern = "D" + "1" * a + "2" * b + "D"
    cases = write_cases(tmp_path, case_text(a, b, pattern, polarity, cell))
    code, out = run(capsys, cases, tmp_path)
    assert code != 0 and f"expected {a}:{b}" in out, out


# ----------------------------------------------------------------------------
# Synthetic mirror rows
# ----------------------------------------------------------------------------
# Unit kinds: S/D nets and gate net.  "f" has its gate on no net.
UNIT = {
    "1": ("S", "IN",  "IN"),
    "2": ("S", "OUT", "IN"),
    "D": ("B", "B",   "B_gate"),
    "f": ("S", "OUT", None),
}
MIRROR_RAIL = {"S": 4.0, "IN": 5.0, "OUT": 6.0, "B": 8.0, "IN_gate": -3.0, "B_gate": -4.0}
PITCH = 4.0


def draw_mirror_cell(folder, cell, pattern, polarity="n"):
    """Mirror units on one row, the gate rail tied to the IN rail past the row end."""
    sketch = Sketch(cell)
    right = PITCH * len(pattern) - 0.8
    link = right + 0.5

    for index, kind in enumerate(pattern):
        x = PITCH * index
        source, drain, gate = UNIT[kind]
        sketch.box("Activ", x, 0, x + 3.0, 2.0)
        sketch.box("GatPoly", x + 1.0, -1.6, x + 2.0, 2.4)
        if gate is not None:
            rail = MIRROR_RAIL["IN_gate" if gate == "IN" else gate]
            sketch.square("Cont", x + 1.5, -1.2, 0.16)
            sketch.box("Metal1", x + 1.3, rail - 0.3, x + 1.7, -1.0)
            sketch.square("Via1", x + 1.5, rail, 0.19)
        for place, net in ((x + 0.5, source), (x + 2.5, drain)):
            sketch.square("Cont", place, 1.0, 0.16)
            sketch.box("Metal1", place - 0.2, 0.8, place + 0.2, MIRROR_RAIL[net] + 0.3)
            sketch.square("Via1", place, MIRROR_RAIL[net], 0.19)
        if polarity == "p":
            sketch.box("pSD", x - 0.2, -0.2, x + 3.2, 2.2)

    # rails, and the links of the gate rails to IN and B
    for net, y in MIRROR_RAIL.items():
        left = -1.0 if net in ("B", "B_gate") else -0.3
        end = link + 0.3 if net in ("IN", "IN_gate") else right
        sketch.box("Metal2", left, y - 0.2, end, y + 0.2)
        if net in ("S", "IN", "OUT", "B"):
            sketch.label("Metal2.text", net, 0.0, y)
    for x, low, high in ((-0.7, "B_gate", "B"), (link, "IN_gate", "IN")):
        sketch.box("Metal1", x - 0.2, MIRROR_RAIL[low] - 0.3, x + 0.2, MIRROR_RAIL[high] + 0.3)
        sketch.square("Via1", x, MIRROR_RAIL[low], 0.19)
        sketch.square("Via1", x, MIRROR_RAIL[high], 0.19)
    sketch.box("ThickGateOx", -0.5, -2.0, right + 0.3, 3.0)
    if polarity == "p":
        sketch.box("NWell", -1.2, -4.6, right + 0.5, 8.6)
    return sketch


def mirror_text(units_in, units_out, pattern, polarity="n", cell="mirror_x"):
    return (f'{cell} = {{ polarity = "{polarity}", units_in = {units_in}, '
            f'units_out = {units_out}, pattern = "{pattern}" }}\n')


def mirror_run(capsys, folder, text, pairs):
    pairs = write_cases(folder, pairs)
    mirrors = write_cases(folder, text, "mirrors.toml")
    return run(capsys, pairs, folder, mirrors)


@pytest.fixture
def mirror_folder(tmp_path):
    """A folder whose only pair is drawn, so that a mirror alone decides the verdict."""
    draw_pair_cell(tmp_path, "pair_z", "D121D").write(tmp_path)
    return tmp_path


def pair_case():
    return case_text(2, 1, "D121D", cell="pair_z")


# ----------------------------------------------------------------------------
# Passing mirrors
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("drawn, expected, polarity, units_in, units_out", [
    ("D22122D",   "D22122D",   "n", 1, 4),
    ("D22122D",   "D22122D",   "p", 1, 4),
    ("D2122212D", "D2122212D", "n", 2, 5),
    ("D2122212D", "D2122212D", "p", 2, 5),
    ("D12D",      "D12D",      "n", 1, 1),
])
def test_correct_mirror_passes(mirror_folder, capsys, drawn, expected, polarity, units_in, units_out):
    draw_mirror_cell(mirror_folder, "mirror_x", drawn, polarity).write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(units_in, units_out, expected, polarity),
                           pair_case())
    assert code == 0, out
    assert f"order {drawn}" in out and "mirror image" not in out


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_one_to_one_mirror_image_passes(mirror_folder, capsys, polarity):
    draw_mirror_cell(mirror_folder, "mirror_x", "D21D", polarity).write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 1, "D12D", polarity), pair_case())
    assert code == 0, out
    assert "order D21D, mirror image" in out


def test_pair_mirror_image_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "D211D").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_text(2, 1, "D112D")), tmp_path)
    assert code != 0 and "order along the row is D211D, expected D112D" in out


# ----------------------------------------------------------------------------
# Order and count of the units
# ----------------------------------------------------------------------------
# The first two are the survivors of the random fault draw (seed 52117).
@pytest.mark.parametrize("drawn, expected, polarity, units_in, units_out", [
    ("D12222D",   "D22122D",   "n", 1, 4),
    ("D21222D",   "D22122D",   "p", 1, 4),
    ("D22212D",   "D22122D",   "n", 1, 4),
    ("D1222212D", "D2122212D", "n", 2, 5),
    ("D2212212D", "D2122212D", "p", 2, 5),
])
def test_swapped_units_fail(mirror_folder, capsys, drawn, expected, polarity, units_in, units_out):
    draw_mirror_cell(mirror_folder, "mirror_x", drawn, polarity).write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(units_in, units_out, expected, polarity),
                           pair_case())
    assert code != 0
    assert f"order along the row is {drawn}, expected {expected}" in out
    assert "IN:OUT is" not in out


def test_one_to_one_order_names_both_readings(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D1D2").write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 1, "D12D"), pair_case())
    assert code != 0
    assert "order along the row is D1D2, expected D12D or its mirror image D21D" in out


@pytest.mark.parametrize("drawn, found", [
    ("D2212D",    "1:3"),
    ("D221222D",  "1:5"),
    ("D221122D",  "2:4"),
    ("D2222D",    "0:4"),
    ("D22f22D",   "0:4"),
])
def test_mirror_count_change_fails(mirror_folder, capsys, drawn, found):
    draw_mirror_cell(mirror_folder, "mirror_x", drawn).write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and f"IN:OUT is {found}, expected 1:4" in out


def test_unit_gate_off_in_fails(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22f22D").write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and "on neither side (gate on unlabelled, expected IN)" in out


def test_in_and_out_shorted_fail(mirror_folder, capsys):
    sketch = draw_mirror_cell(mirror_folder, "mirror_x", "D22122D")
    sketch.box("Metal1", 9.0, 4.8, 9.4, 6.2)
    sketch.square("Via1", 9.2, MIRROR_RAIL["OUT"], 0.19)
    sketch.square("Via1", 9.2, MIRROR_RAIL["IN"], 0.19)
    sketch.write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and "IN and OUT on one net" in out


def test_wrong_mirror_polarity_fails(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D", "n").write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D", "p"), pair_case())
    assert code != 0 and "7 sg13_hv_nmos gates" in out


# ----------------------------------------------------------------------------
# Missing and garbled mirror inputs
# ----------------------------------------------------------------------------
def test_missing_mirror_gds_fails(mirror_folder, capsys):
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and "mirror_x.gds: GDS missing" in out


def test_mirror_cell_missing_from_gds_fails(mirror_folder, capsys):
    sketch = draw_mirror_cell(mirror_folder, "other", "D22122D")
    sketch.cell_name = "mirror_x"
    sketch.write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and "no cell named mirror_x" in out


def test_mirror_missing_from_cases_fails(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    draw_mirror_cell(mirror_folder, "mirror_y", "D12D").write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pair_case())
    assert code != 0 and "mirror_y.gds is not in" in out


def test_mirror_without_mirror_cases_fails(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    code, out = run(capsys, write_cases(mirror_folder, pair_case()), mirror_folder)
    assert code != 0 and "mirror_x.gds is not in a mirror cases file" in out


def test_missing_mirror_cases_fail(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    pairs = write_cases(mirror_folder, pair_case())
    code, out = run(capsys, pairs, mirror_folder, mirror_folder / "absent.toml")
    assert code != 0 and "absent.toml: cases file missing" in out


def test_cell_in_both_cases_files_fails(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    pairs = pair_case() + case_text(1, 4, "D22122D", cell="mirror_x")
    code, out = mirror_run(capsys, mirror_folder, mirror_text(1, 4, "D22122D"), pairs)
    assert code != 0 and "listed in both cases files: mirror_x" in out


MIRROR_GOOD = 'polarity = "n", units_in = 1, units_out = 4, pattern = "D22122D"'


@pytest.mark.parametrize("text", [
    "",
    "mirror_x = { " + MIRROR_GOOD + "\n",
    'mirror_x = { polarity = "n", units_in = 1, pattern = "D22122D" }\n',
    'mirror_x = { polarity = "n", units_in = 1, units_out = 4 }\n',
    'mirror_x = { polarity = "n", fingers_1 = 1, fingers_2 = 4, pattern = "D22122D" }\n',
    "mirror_x = { " + MIRROR_GOOD + ", dummies = 1 }\n",
    "mirror_x = { " + MIRROR_GOOD.replace('"n"', '"x"') + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("units_in = 1", "units_in = 0") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("units_out = 4", "units_out = true") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("units_out = 4", "units_out = 4.0") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("D22122D", "DIOOOOD") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("D22122D", "D2212D") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("D22122D", "D221122D") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace("D22122D", "") + " }\n",
    "mirror_x = { " + MIRROR_GOOD.replace('"D22122D"', "22122") + " }\n",
    "mirror_x = 4\n",
    "1mirror = { " + MIRROR_GOOD + " }\n",
])
def test_garbled_mirror_cases_fail(mirror_folder, capsys, text):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    code, out = mirror_run(capsys, mirror_folder, text, pair_case())
    assert code != 0 and "fingers: FAIL" in out


def test_binary_mirror_cases_fail(mirror_folder, capsys):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    path = mirror_folder / "mirrors.toml"
    path.write_bytes(random.Random(5).randbytes(500))
    code, out = run(capsys, write_cases(mirror_folder, pair_case()), mirror_folder, path)
    assert code != 0 and "fingers: FAIL" in out


# ----------------------------------------------------------------------------
# Committed mirror cases and built mirrors
# ----------------------------------------------------------------------------
def test_committed_mirror_cases_read():
    cases = {case.cell: (case.polarity, case.ratio, case.pattern)
             for case in fingers.read_cases(MIRRORS, fingers.MIRROR)}
    assert cases == {"mirror_n11": ("n", "1:1", "D12D"),
                     "mirror_n14": ("n", "1:4", "D22122D"),
                     "mirror_n25": ("n", "2:5", "D2122212D"),
                     "mirror_p11": ("p", "1:1", "D12D"),
                     "mirror_p14": ("p", "1:4", "D22122D"),
                     "mirror_p25": ("p", "2:5", "D2122212D")}


def centroids(pattern):
    places = {side: [index for index, unit in enumerate(pattern) if unit == side] for side in "12"}
    return {side: sum(spots) / len(spots) for side, spots in places.items()}


# One unit a side cannot share a centroid, so the 1:1 rows are left out.
@pytest.mark.parametrize("case", [case for case in fingers.read_cases(MIRRORS, fingers.MIRROR)
                                  if case.counts != (1, 1)], ids=lambda case: case.cell)
def test_committed_mirror_order_is_centroid_matched(case):
    found = centroids(case.pattern)
    assert found["1"] == found["2"], found


@pytest.mark.parametrize("case", fingers.read_cases(MIRRORS, fingers.MIRROR), ids=lambda case: case.cell)
def test_built_mirror_matches_cases(case):
    result = fingers.check_cell(case, built_gds())
    assert result.passed, result.problems
    assert result.notes == [f"order {case.pattern}"]


@pytest.mark.parametrize("cell", ["mirror_n11", "mirror_p11"])
def test_built_one_to_one_mirror_image_passes(tmp_path, cell):
    layout = kdb.Layout()
    layout.read(str(built_gds() / f"{cell}.gds"))
    top = layout.cell(cell)
    top.transform(kdb.Trans(kdb.Trans.M90))
    layout.write(str(tmp_path / f"{cell}.gds"))
    case = {case.cell: case for case in fingers.read_cases(MIRRORS, fingers.MIRROR)}[cell]
    result = fingers.check_cell(case, tmp_path)
    assert result.passed, result.problems
    assert result.notes == ["order D21D, mirror image"]


@pytest.mark.parametrize("cell, polarity, units_in, units_out, wrong", [
    ("mirror_n14", "n", 1, 4, "D12222D"),
    ("mirror_p14", "p", 1, 4, "D21222D"),
    ("mirror_n25", "n", 2, 5, "D1222212D"),
    ("mirror_p25", "p", 2, 5, "D2212212D"),
])
def test_built_mirror_against_other_order_fails(mirror_folder, capsys, cell, polarity, units_in,
                                                units_out, wrong):
    shutil.copy(built_gds() / f"{cell}.gds", mirror_folder)
    text = mirror_text(units_in, units_out, wrong, polarity, cell)
    code, out = mirror_run(capsys, mirror_folder, text, pair_case())
    assert code != 0 and "fingers: 2 cells, 1 failed" in out, out
    assert "order along the row is" in out and f"expected {wrong}" in out, out


def test_command_line_with_mirrors(mirror_folder):
    draw_mirror_cell(mirror_folder, "mirror_x", "D22122D").write(mirror_folder)
    pairs = write_cases(mirror_folder, pair_case())
    mirrors = write_cases(mirror_folder, mirror_text(1, 4, "D22122D"), "mirrors.toml")
    command = [sys.executable, "-m", "mamris.checks.fingers", "--cases", str(pairs),
               "--mirrors", str(mirrors), "--gds", str(mirror_folder)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    draw_mirror_cell(mirror_folder, "mirror_x", "D12222D").write(mirror_folder)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "order along the row is D12222D" in bad.stdout
