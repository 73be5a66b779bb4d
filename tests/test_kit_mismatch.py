# ============================================================================
# test_kit_mismatch.py   Tests of the kit mismatch coefficient reader
# ============================================================================

import pytest

from mamris.study.kit_mismatch import KitError, LIBRARY, delvto_coefficient, vt_sigma_mv

LINES = """\
* ngspice mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
"""


def library(folder, text):
    path = folder / "sg13g2_moshv_mismatch.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def test_kit_coefficients():
    assert delvto_coefficient("n") == pytest.approx(0.007)
    assert delvto_coefficient("p") == pytest.approx(0.0045)


def test_written_coefficients(tmp_path):
    path = library(tmp_path, LINES)
    assert delvto_coefficient("n", path) == pytest.approx(0.007)
    assert delvto_coefficient("p", path) == pytest.approx(0.0045)


def test_library_is_found_under_the_kit_root(tmp_path, monkeypatch):
    path = tmp_path / LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(LINES.replace("0.007", "0.008"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert delvto_coefficient("n") == pytest.approx(0.008)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        delvto_coefficient("n")


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="is missing"):
        delvto_coefficient("n")


def test_unknown_polarity_fails(tmp_path):
    with pytest.raises(KitError, match="polarity"):
        delvto_coefficient("x", library(tmp_path, LINES))


# ----------------------------------------------------------------------------
# Missing or garbled lines
# ----------------------------------------------------------------------------
def test_missing_line_fails(tmp_path):
    path = library(tmp_path, LINES.replace("sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_nmos_delvt_mm"))
    with pytest.raises(KitError, match="0 lines"):
        delvto_coefficient("n", path)


@pytest.mark.parametrize("first, second", [("0.007", "0.008"), ("0.008", "0.007")])
def test_two_lines_fail(tmp_path, first, second):
    text = f".param sg13g2_hv_nmos_delvto_mm = {first}\n.param sg13g2_hv_nmos_delvto_mm = {second}\n"
    with pytest.raises(KitError, match="2 lines"):
        delvto_coefficient("n", library(tmp_path, text))


@pytest.mark.parametrize("value, message", [
    ("7m",            "not a plain number"),
    ("",              "not a plain number"),
    ("0.007 0.001",   "not a plain number"),
    ("{0.007*2}",     "not a plain number"),
    ("nan",           "not a positive number"),
    ("inf",           "not a positive number"),
    ("0",             "not a positive number"),
    ("-0.007",        "not a positive number"),
])
def test_garbled_value_fails(tmp_path, value, message):
    text = LINES.replace("= 0.007", f"= {value}")
    with pytest.raises(KitError, match=message):
        delvto_coefficient("n", library(tmp_path, text))


# ----------------------------------------------------------------------------
# Sigma of VT
# ----------------------------------------------------------------------------
def test_vt_sigma():
    assert vt_sigma_mv(0.007, 4, 4.0, 4.0) == pytest.approx(0.875)
    assert vt_sigma_mv(0.007, 1, 1.0, 1.0) == pytest.approx(7.0)
