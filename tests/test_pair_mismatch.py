# ============================================================================
# test_pair_mismatch.py   Tests of the pair mismatch study
# ============================================================================

import math

import pytest

from benches.signoff_sim import SimError, read_values
from mamris.primitives.params import PairParams
from mamris.study import pair_mismatch
from mamris.study.pair_mismatch import (DECK, StudyError, bench_cell, candidate_deck,
                                        candidates, defines, margin, offsets, slope_factor,
                                        summary, table)

HEADER = "row,where,value,unit,netlist\n"
CANDIDATE = PairParams("cand_n64_4x4", "n", 4.0, 4.0, 6, 4)


def mismatch_table(folder, values, unit="mV"):
    """values.csv with one mismatch row, values by (temp, sample)."""
    lines = [f"candidate_offset_mismatch,tt temp={temp:.1f} sample {sample},{value},{unit},schematic"
             for (temp, sample), value in values.items()]
    path = folder / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return read_values(path)


def full(samples=3):
    return {(temp, sample): 10.0 + sample + (temp < 0) for temp in (27, -40)
            for sample in range(1, samples + 1)}


# ----------------------------------------------------------------------------
# Candidates and decks
# ----------------------------------------------------------------------------
def test_candidates():
    names = [params.name for params in candidates()]
    assert len(names) == len(set(names)) == 18
    assert CANDIDATE in candidates()
    assert pair_mismatch.candidate_name(8, 6, 2.0, 2.0) == "cand_n86_2x2"
    assert pair_mismatch.candidate_name(3, 2, 2.5, 6.0) == "cand_n32_2p5x6"


def test_bench_deck_names_the_sized_d2_pair():
    assert bench_cell(DECK.read_text()) == "pair_d2"


def test_candidate_deck_swaps_only_the_cell():
    text = DECK.read_text()
    swapped = candidate_deck(text, "cand_n43_2x2")
    assert bench_cell(swapped) == "cand_n43_2x2"
    assert swapped.replace("cand_n43_2x2", "pair_d2") == text


@pytest.mark.parametrize("text", ["title\nR1 a 0 1k\n.end\n",
                                  "title\nXdut a b c pair_n64\nXdut d e f pair_n21\n.end\n"])
def test_deck_without_one_dut_fails(text):
    with pytest.raises(StudyError, match="Xdut lines, expected one"):
        candidate_deck(text, "cand_n43_2x2")


def test_folder_outside_project_fails(tmp_path):
    with pytest.raises(StudyError, match="outside the project"):
        defines(tmp_path, CANDIDATE)


def test_folder_inside_project():
    found = defines(pair_mismatch.FOLDER, CANDIDATE)
    assert found == {"candidate": "cand_n64_4x4", "folder": "build/study/pair_mismatch"}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[9.0, 7.5, 8.0, 7.75], [7.75, 8.0, 7.5, 9.0]])
def test_least_is_the_smallest_in_either_order(values):
    assert summary(values)["least"] == 7.5


def test_summary_figures():
    found = summary([9.0, 7.0, 8.0])
    assert found["mean"] == pytest.approx(8.0)
    assert found["sigma"] == pytest.approx(1.0)


def test_margin_formula():
    assert margin({"mean": 10.0, "sigma": 2.0}) == pytest.approx(10.0 - 7.0 * 1.41421356, abs=1e-6)
    assert margin({"mean": 8.13, "sigma": 1.00}) == pytest.approx(3.180, abs=1e-3)


@pytest.mark.parametrize("values", [[], [8.0], [8.0, "8.5"], [8.0, None], [8.0, math.nan],
                                    [8.0, math.inf], [-math.inf, 8.0]])
def test_bad_values_fail(values):
    with pytest.raises(StudyError):
        summary(values)


def test_table_rows():
    values = {27: [10.0, 11.0, 12.0], -40: [8.0, 9.0, 10.0]}
    lines = table([(CANDIDATE, values)])
    assert lines[0].split() == ["ratio", "finger", "mean27", "sigma27", "least27",
                                "mean-40", "sigma-40", "least-40", "margin"]
    assert lines[1].split() == ["6:4", "4x4", "11.00", "1.00", "10.00",
                                "9.00", "1.00", "8.00", f"{9.0 - 3.5 * math.sqrt(2):.2f}"]


# ----------------------------------------------------------------------------
# Values table of a candidate
# ----------------------------------------------------------------------------
def test_offsets_by_temperature(tmp_path):
    found = offsets(mismatch_table(tmp_path, full()), [27, -40], 3)
    assert found == {27: [11.0, 12.0, 13.0], -40: [12.0, 13.0, 14.0]}


def test_sample_missing_fails(tmp_path):
    values = full()
    del values[(-40, 2)]
    with pytest.raises(SimError, match=r"missing \[2\]"):
        offsets(mismatch_table(tmp_path, values), [27, -40], 3)


def test_temperature_missing_fails(tmp_path):
    values = {key: value for key, value in full().items() if key[0] == 27}
    with pytest.raises(SimError, match=r"temp=-40: .*missing \[1, 2, 3\]"):
        offsets(mismatch_table(tmp_path, values), [27, -40], 3)


def test_non_number_fails(tmp_path):
    values = full()
    values[(27, 2)] = "ten"
    with pytest.raises(SimError, match="not a number"):
        mismatch_table(tmp_path, values)


def test_wrong_unit_fails(tmp_path):
    with pytest.raises(SimError, match="expected mV"):
        offsets(mismatch_table(tmp_path, full(), unit="V"), [27, -40], 3)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    with pytest.raises(SimError, match="no row candidate_offset_mismatch"):
        offsets(read_values(path), [27, -40], 3)


# ----------------------------------------------------------------------------
# Slope factor
# ----------------------------------------------------------------------------
def slope_table(folder, gate, source):
    lines = []
    for row, values, unit in (("candidate_gate", gate, "V"), ("candidate_source", source, "V")):
        for vset, value in values.items():
            lines.append(f"{row},tt temp=27.0 vset={vset:g},{value},{unit},schematic")
    path = folder / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return read_values(path)


def test_slope_factor_from_outer_points(tmp_path):
    rows = slope_table(tmp_path, {0.14: 0.62974, 0.15: 0.64296, 0.16: 0.65615},
                       {0.14: 0.14004, 0.15: 0.15003, 0.16: 0.16003})
    assert slope_factor(rows, 27) == pytest.approx((0.65615 - 0.62974) / (0.16003 - 0.14004))


def test_slope_point_missing_fails(tmp_path):
    rows = slope_table(tmp_path, {0.14: 0.62974, 0.15: 0.64296},
                       {0.14: 0.14004, 0.15: 0.15003, 0.16: 0.16003})
    with pytest.raises(SimError, match="no value at tt temp=27 vset=0.16"):
        slope_factor(rows, 27)


def test_source_that_does_not_move_fails(tmp_path):
    rows = slope_table(tmp_path, {0.14: 0.62974, 0.16: 0.65615}, {0.14: 0.15, 0.16: 0.15})
    with pytest.raises(StudyError, match="S2 moves by"):
        slope_factor(rows, 27)


def test_gate_that_falls_fails(tmp_path):
    rows = slope_table(tmp_path, {0.14: 0.65615, 0.16: 0.62974}, {0.14: 0.14004, 0.16: 0.16003})
    with pytest.raises(StudyError, match="not positive"):
        slope_factor(rows, 27)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_more_than_two_jobs_refused():
    with pytest.raises(SystemExit):
        pair_mismatch.main(["--jobs", "3"])


def test_study_outside_project_fails(tmp_path, capsys):
    assert pair_mismatch.main(["--out", str(tmp_path)]) == 1
    assert "outside the project" in capsys.readouterr().err
