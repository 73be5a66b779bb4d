# ============================================================================
# test_mirror_sizing.py   Tests of the mirror sizing study
# ============================================================================

import math

import pytest

from benches.signoff_sim import SimError, read_values
from mamris.primitives import catalog
from mamris.study import mirror_sizing
from mamris.study.mirror_sizing import (StudyError, candidate_mirrors, defines, ends_error,
                                        gm_over_id, inversion_coefficient, signed_errors, steps,
                                        summary, worst_error)

HEADER = "row,where,value,unit,netlist\n"
N11 = catalog.find("mirror_n11")
P11 = catalog.find("mirror_p11")
N25 = catalog.find("mirror_n25")


def values_csv(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return read_values(path)


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def test_candidates_keep_the_catalog_ratios():
    found = candidate_mirrors(2.0, 6.0)
    assert [params.name for params in found] == [params.name for params in catalog.MIRRORS]
    assert {(params.width, params.length) for params in found} == {(2.0, 6.0)}
    assert [(p.units_in, p.units_out) for p in found] == [(p.units_in, p.units_out) for p in catalog.MIRRORS]


def test_candidate_netlists_are_written(tmp_path):
    mirror_sizing.write_candidate(tmp_path, 3.0, 8.0)
    assert sorted(path.stem for path in tmp_path.iterdir()) == sorted(p.name for p in catalog.MIRRORS)
    assert "w='3u' l='8u'" in (tmp_path / "mirror_p25.spice").read_text()


def test_folder_outside_project_fails(tmp_path):
    with pytest.raises(StudyError, match="outside the project"):
        defines(tmp_path)


def test_folder_inside_project():
    assert defines(mirror_sizing.FOLDER / "4x8") == {"folder": "build/study/mirror_sizing/4x8"}


# ----------------------------------------------------------------------------
# Worst ratio error
# ----------------------------------------------------------------------------
def corner_lines(values):
    return [f"candidate_err_{cell},{corner},{value},%,schematic" for (cell, corner), value in values.items()]


@pytest.mark.parametrize("n11, n25", [(1.2, 0.9), (0.9, 1.2)])
def test_worst_error_is_the_greatest_in_either_order(tmp_path, n11, n25):
    values = {("n11", "tt"): n11, ("n25", "tt"): n25, ("n14", "tt"): 0.5,
              ("n11", "ss_hot"): 0.3, ("n25", "ss_hot"): 0.4, ("n14", "ss_hot"): 0.2,
              ("p11", "tt"): 7.0, ("p14", "tt"): 0.1, ("p25", "tt"): 0.2}
    rows = values_csv(tmp_path, corner_lines(values))
    assert worst_error(rows, "n") == {"tt": 1.2, "ss_hot": 0.4}
    assert worst_error(rows, "p") == {"tt": 7.0}


def test_worst_error_without_rows_fails(tmp_path):
    rows = values_csv(tmp_path, corner_lines({("n11", "tt"): 1.0}))
    with pytest.raises(SimError, match="no row candidate_err_p11"):
        worst_error(rows, "p")


def test_worst_error_with_a_missing_corner_fails(tmp_path):
    values = {("p11", "tt"): 1.0, ("p11", "ss_hot"): 1.0, ("p14", "tt"): 1.0, ("p25", "tt"): 1.0}
    rows = values_csv(tmp_path, corner_lines(values))
    with pytest.raises(StudyError, match="mirror_p14 has corners"):
        worst_error(rows, "p")


def test_worst_error_of_a_garbled_value_fails(tmp_path):
    with pytest.raises(SimError, match="is not a number"):
        values_csv(tmp_path, ["candidate_err_n11,tt,1.0.2,%,schematic"])


# ----------------------------------------------------------------------------
# Ratio error at the ends of the range
# ----------------------------------------------------------------------------
def ends_lines(cell, currents):
    return [f"ends_iout_{cell},tt vout={vout},{current},nA,schematic" for vout, current in currents.items()]


@pytest.mark.parametrize("low, high", [(49.0, 50.5), (50.5, 49.0)])
def test_ends_error_is_the_greatest_in_either_order(tmp_path, low, high):
    rows = values_csv(tmp_path, ends_lines("n11", {0.3: low, 1.1: high}))
    assert ends_error(rows, N11, (0.3, 1.1)) == pytest.approx(2.0)


def test_ends_error_uses_the_ratio(tmp_path):
    rows = values_csv(tmp_path, ends_lines("n25", {0.3: 125.0, 1.1: 127.5}))
    assert ends_error(rows, N25, (0.3, 1.1)) == pytest.approx(2.0)


def test_ends_error_of_a_reversed_current_is_large(tmp_path):
    rows = values_csv(tmp_path, ends_lines("n11", {0.3: -50.0, 1.1: -50.0}))
    assert ends_error(rows, N11, (0.3, 1.1)) == pytest.approx(200.0)


def test_ends_error_with_a_missing_end_fails(tmp_path):
    rows = values_csv(tmp_path, ends_lines("n11", {0.3: 50.0}))
    with pytest.raises(SimError, match="no value at tt vout=1.1"):
        ends_error(rows, N11, (0.3, 1.1))


def test_ends_error_without_voltages_fails(tmp_path):
    rows = values_csv(tmp_path, ends_lines("n11", {0.3: 50.0}))
    with pytest.raises(StudyError, match="no output voltage"):
        ends_error(rows, N11, ())


# ----------------------------------------------------------------------------
# Inversion
# ----------------------------------------------------------------------------
def slope_lines(cell, voltages):
    return [f"ends_vin_{cell},tt iref_na={current:g},{voltage},V,schematic"
            for current, voltage in voltages.items()]


def test_steps_are_written_as_signoff_prints_them():
    assert steps(50.0) == [47.5, 52.5]
    assert steps(0.5) == [0.475, 0.525]


@pytest.mark.parametrize("params, low, high", [(N11, 0.500, 0.502), (P11, 0.900, 0.898)])
def test_gm_over_id(tmp_path, params, low, high):
    rows = values_csv(tmp_path, slope_lines(mirror_sizing.short(params), {47.5: low, 52.5: high}))
    assert gm_over_id(rows, params, 50.0) == pytest.approx(math.log(1.05 / 0.95) / 0.002)


@pytest.mark.parametrize("params, low, high", [(N11, 0.502, 0.500), (P11, 0.898, 0.900), (N11, 0.5, 0.5)])
def test_gm_over_id_with_the_wrong_sense_fails(tmp_path, params, low, high):
    rows = values_csv(tmp_path, slope_lines(mirror_sizing.short(params), {47.5: low, 52.5: high}))
    with pytest.raises(StudyError, match="moves by"):
        gm_over_id(rows, params, 50.0)


def test_gm_over_id_with_a_missing_current_fails(tmp_path):
    rows = values_csv(tmp_path, slope_lines("n11", {47.5: 0.5}))
    with pytest.raises(SimError, match="no value at tt iref_na=52.5"):
        gm_over_id(rows, N11, 50.0)


@pytest.mark.parametrize("ratio, coefficient", [(1.0, 0.0), (2 / 3, 0.75), (0.5, 2.0)])
def test_inversion_coefficient(ratio, coefficient):
    assert inversion_coefficient(ratio) == pytest.approx(coefficient)


@pytest.mark.parametrize("ratio", [1.0001, 0.0, -0.5, float("nan")])
def test_inversion_coefficient_out_of_range_fails(ratio):
    with pytest.raises(StudyError, match="outside 0 to 1"):
        inversion_coefficient(ratio)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------
def sample_lines(cell, currents):
    return [f"ends_iout_{cell}_mismatch,tt sample {number},{current},nA,schematic"
            for number, current in enumerate(currents, start=1)]


def test_signed_errors(tmp_path):
    rows = values_csv(tmp_path, sample_lines("n25", [125.0, 130.0, 120.0]))
    assert signed_errors(rows, N25, samples=3) == pytest.approx([0.0, 4.0, -4.0])


def test_signed_errors_with_a_missing_sample_fails(tmp_path):
    rows = values_csv(tmp_path, sample_lines("n11", [50.0, 51.0]))
    with pytest.raises(SimError, match=r"missing \[3\]"):
        signed_errors(rows, N11, samples=3)


def test_summary():
    found = summary([1.0, -1.0, 3.0])
    assert found["mean"] == pytest.approx(1.0)
    assert found["sigma"] == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, "2"]])
def test_summary_of_bad_values_fails(values):
    with pytest.raises(StudyError):
        summary(values)
