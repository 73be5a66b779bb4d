# ============================================================================
# test_fingers.py   Tests of the finger count check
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


def case_43(polarity="n"):
    return f'pair_x = {{ polarity = "{polarity}", fingers_a = 4, fingers_b = 3 }}\n'


# ----------------------------------------------------------------------------
# Passing pairs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, polarity, a, b", [
    ("DABABABAD",   "n", 4, 3),
    ("DABABABAD",   "p", 4, 3),
    ("DABAD",       "n", 2, 1),
    ("DDABABABADD", "n", 4, 3),
    ("gABABABAg",   "n", 4, 3),
])
def test_correct_pair_passes(tmp_path, capsys, pattern, polarity, a, b):
    draw_pair_cell(tmp_path, "pair_x", pattern, polarity).write(tmp_path)
    cases = write_cases(tmp_path, f'pair_x = {{ polarity = "{polarity}", fingers_a = {a}, fingers_b = {b} }}\n')
    code, out = run(capsys, cases, tmp_path)
    assert code == 0, out
    assert f"found {a}:{b}".replace(" ", "") in out.replace(" ", "")


# ----------------------------------------------------------------------------
# Drift by one finger
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, found", [
    ("DABABABAAD",  "5:3"),
    ("DABABABD",    "3:3"),
    ("DABABABABD",  "4:4"),
    ("DABABAAD",    "4:2"),
    ("DABAAABAD",   "5:2"),
    ("DABABABBD",   "3:4"),
    ("DgBABABAD",   "3:3"),
])
def test_drift_by_one_fails(tmp_path, capsys, pattern, found):
    draw_pair_cell(tmp_path, "pair_x", pattern).write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0
    assert "FAIL" in out and f"side A:B is {found}" in out


def test_swapped_sides_fail(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "DBABD").write(tmp_path)
    cases = write_cases(tmp_path, 'pair_x = { polarity = "n", fingers_a = 2, fingers_b = 1 }\n')
    code, out = run(capsys, cases, tmp_path)
    assert code != 0 and "side A:B is 1:2" in out


def test_finger_on_neither_side_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "DABABABAxD").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "on neither side" in out


def test_shorted_sides_fail(tmp_path, capsys):
    sketch = draw_pair_cell(tmp_path, "pair_x", "DABABABAD")
    sketch.box("Metal2", 1.0, 4.0, 1.4, 5.0)
    sketch.write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "D1 and S1 on one net" in out


def test_wrong_polarity_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "DABABABAD", "n").write(tmp_path)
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
    path = draw_pair_cell(tmp_path, "pair_x", "DABABABAD").write(tmp_path)
    path.write_bytes(path.read_bytes()[:600])
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "unreadable GDS" in out


def test_cell_missing_from_gds_fails(tmp_path, capsys):
    sketch = draw_pair_cell(tmp_path, "other", "DABABABAD")
    sketch.cell_name = "pair_x"
    sketch.write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "no cell named pair_x" in out


def test_pair_missing_from_cases_fails(tmp_path, capsys):
    draw_pair_cell(tmp_path, "pair_x", "DABABABAD").write(tmp_path)
    draw_pair_cell(tmp_path, "pair_y", "DABAD").write(tmp_path)
    code, out = run(capsys, write_cases(tmp_path, case_43()), tmp_path)
    assert code != 0 and "pair_y.gds is not in" in out


@pytest.mark.parametrize("text", [
    "",
    "pair_x = { polarity = \"n\", fingers_a = 4, fingers_b = 3\n",
    "pair_x = { polarity = \"n\", fingers_a = 4 }\n",
    "pair_x = { polarity = \"n\", fingers_a = 4, fingers_b = 3, dummies = 1 }\n",
    "pair_x = { polarity = \"x\", fingers_a = 4, fingers_b = 3 }\n",
    "pair_x = { polarity = \"n\", fingers_a = 0, fingers_b = 3 }\n",
    "pair_x = { polarity = \"n\", fingers_a = 4, fingers_b = true }\n",
    "pair_x = { polarity = \"n\", fingers_a = 4.0, fingers_b = 3 }\n",
    "pair_x = 4\n",
])
def test_garbled_cases_fail(tmp_path, capsys, text):
    draw_pair_cell(tmp_path, "pair_x", "DABABABAD").write(tmp_path)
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
    cases = {case.cell: case.ratio for case in fingers.read_cases(CASES)}
    assert cases == {"pair_n43": "4:3", "pair_n21": "2:1", "pair_p43": "4:3",
                     "pair_p21_long": "2:1", "pair_n64": "6:4"}


def test_command_line_on_synthetic(tmp_path):
    draw_pair_cell(tmp_path, "pair_x", "DABABABAD").write(tmp_path)
    cases = write_cases(tmp_path, case_43())
    command = [sys.executable, "-m", "mamris.checks.fingers", "--cases", str(cases), "--gds", str(tmp_path)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stdout + good.stderr
    draw_pair_cell(tmp_path, "pair_x", "DABABAAD").write(tmp_path)
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout


@pytest.mark.skipif(not BUILT.is_dir(), reason="build/gds absent, run make layouts")
def test_built_pairs_match_cases(capsys):
    code, out = run(capsys, CASES, BUILT)
    assert code == 0, out


def drifted_cases():
    """Every committed ratio moved by one finger, where both sides keep one."""
    for cell, entry in sorted(tomllib.loads(CASES.read_text()).items()):
        for da, db in [(1, 0), (-1, 0), (0, 1), (0, -1), (1, -1), (-1, 1)]:
            a, b = entry["fingers_a"] + da, entry["fingers_b"] + db
            if min(a, b) >= 1:
                yield pytest.param(cell, entry["polarity"], a, b, id=f"{cell}-{a}:{b}")


@pytest.mark.skipif(not BUILT.is_dir(), reason="build/gds absent, run make layouts")
@pytest.mark.parametrize("cell, polarity, a, b", list(drifted_cases()))
def test_built_pair_against_drifted_cases_fails(tmp_path, capsys, cell, polarity, a, b):
    shutil.copy(BUILT / f"{cell}.gds", tmp_path)
    cases = write_cases(tmp_path, f'{cell} = {{ polarity = "{polarity}", fingers_a = {a}, fingers_b = {b} }}\n')
    code, out = run(capsys, cases, tmp_path)
    assert code != 0 and f"expected {a}:{b}" in out, out
