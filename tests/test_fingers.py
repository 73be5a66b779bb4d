# ============================================================================
# test_fingers.py   Tests of the finger count and order check
# ============================================================================

import random
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, draw_pair_cell
from mamris.checks import fingers

CASES = ROOT / "tests" / "cases" / "pair_ratios.toml"
BUILT = ROOT / "build" / "gds"


def write_cases(folder, text):
    path = folder / "cases.toml"
    path.write_text(text)
    return path


def run(capsys, cases, gds):
    code = fingers.main(["--cases", str(cases), "--gds", str(gds)])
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


def test_built_pairs_match_cases(capsys):
    code, out = run(capsys, CASES, built_gds())
    assert code == 0, out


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
