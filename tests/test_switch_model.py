# ============================================================================
# test_switch_model.py   Switch-level model against eq. (6)
# ============================================================================

import math

import pytest

from benches.signoff_sim import SimError, read_values, simulate
from mamris.study import switch_model
from mamris.study.plot_switch_model import PlotError, read_sweep
from mamris.study.sizing import power_eq6, vrect_at
from mamris.study.switch_model import (COLUMNS, FIGURES, LIMIT_PCT, LOADS, NO_RP_LIMIT_PCT,
                                       NO_RP_LOADS, PLAN_VRECT, RP_OPEN, Comparison, StudyError,
                                       check, compare, plan_lines, read_points, table, worst)

PLAN_TOLERANCE_PCT = 2.0


# ----------------------------------------------------------------------------
# Synthetic values.csv
# ----------------------------------------------------------------------------
def good_figures(rl, scale=1.0):
    """Figures of a converged point whose power is scale times eq. (6)."""
    return {"vrect": f"{vrect_at(rl):.6f}", "pout_uw": f"{1e6 * power_eq6(rl) * scale:.6f}",
            "residual": "0.02", "steps": "3", "converged": "1"}


def write_values(path, points):
    lines = ["row,where,value,unit,netlist"]
    for field, name, unit in FIGURES:
        for rl, figures in points.items():
            if field in figures:
                lines.append(f"{name},tt rl={rl:g},{figures[field]},{unit},schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def rows_of(tmp_path, points):
    return read_values(write_values(tmp_path / "values.csv", points))


# ----------------------------------------------------------------------------
# Reading the rows
# ----------------------------------------------------------------------------
def test_read_points_gives_every_figure(tmp_path):
    rows = rows_of(tmp_path, {rl: good_figures(rl) for rl in (15e3, 100e3)})
    points = read_points(rows, [15e3, 100e3])
    assert [point.rl for point in points] == [15e3, 100e3]
    assert math.isclose(points[1].vrect, vrect_at(100e3), rel_tol=1e-6)
    assert math.isclose(points[1].pout_uw, 1e6 * power_eq6(100e3), rel_tol=1e-6)
    assert (points[1].steps, points[1].converged) == (3, 1)


def test_missing_point_fails(tmp_path):
    rows = rows_of(tmp_path, {rl: good_figures(rl) for rl in (15e3, 100e3)})
    with pytest.raises(StudyError, match="RL 20 kOhm: row loadline_vrect has no value"):
        read_points(rows, [15e3, 20e3, 100e3])


@pytest.mark.parametrize("field", [field for field, _, _ in FIGURES])
def test_missing_figure_fails(tmp_path, field):
    figures = good_figures(100e3)
    del figures[field]
    rows = rows_of(tmp_path, {15e3: good_figures(15e3), 100e3: figures})
    with pytest.raises(StudyError, match="RL 100 kOhm"):
        read_points(rows, [15e3, 100e3])


@pytest.mark.parametrize("text", ["1.2.3", "nan", "inf", "", "fast"])
def test_garbled_value_fails(tmp_path, text):
    figures = good_figures(100e3)
    figures["pout_uw"] = text
    with pytest.raises(SimError):
        rows_of(tmp_path, {100e3: figures})


def test_garbled_value_in_a_row_fails(tmp_path):
    rows = rows_of(tmp_path, {100e3: good_figures(100e3)})
    row = rows["loadline_vrect"]
    row.values = {where: "1.38" for where in row.values}
    with pytest.raises(StudyError, match="not a number"):
        read_points(rows, [100e3])


@pytest.mark.parametrize("changes, message", [
    ({"converged": "0", "residual": "7.7", "steps": "10"}, "did not converge in 10 steps"),
    ({"converged": "0.5"},                                  "not 0 or 1"),
    ({"steps": "2.5"},                                      "not a whole count"),
    ({"steps": "0"},                                        "not a whole count"),
    ({"vrect": "-1.38"},                                    "must both be positive"),
    ({"pout_uw": "0"},                                      "must both be positive"),
])
def test_unconverged_or_impossible_point_fails(tmp_path, changes, message):
    rows = rows_of(tmp_path, {100e3: {**good_figures(100e3), **changes}})
    with pytest.raises(StudyError, match=message):
        read_points(rows, [100e3])


# ----------------------------------------------------------------------------
# Comparison, worst point and limit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("scale, passes", [
    (0.9001, True),
    (0.8999, False),
    (1.0999, True),
    (1.1001, False),
])
def test_limit_just_inside_and_just_past(tmp_path, scale, passes):
    points = {15e3: good_figures(15e3), 200e3: good_figures(200e3, scale)}
    comparisons = compare(read_points(rows_of(tmp_path, points), [15e3, 200e3]))
    assert math.isclose(comparisons[1].deviation_pct, 100 * (scale - 1), abs_tol=1e-3)
    if passes:
        assert check(comparisons, LIMIT_PCT).rl == 200e3
    else:
        with pytest.raises(StudyError, match="RL 200 kOhm.*past 10 %"):
            check(comparisons, LIMIT_PCT)


def comparison(rl, deviation_pct):
    return Comparison(rl, 1.0, 1.0, 1.0, 1.0, deviation_pct)


@pytest.mark.parametrize("given, expected", [
    ([(200e3, -8.9), (15e3, 3.0)],   200e3),
    ([(50e3, 5.0), (200e3, -4.0)],   50e3),
    ([(80e3, -0.5), (120e3, -0.7)],  120e3),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_same_in_either_order(given, expected, reverse):
    items = [comparison(rl, deviation) for rl, deviation in given]
    if reverse:
        items.reverse()
    assert worst(items).rl == expected


@pytest.mark.parametrize("items", [[], [comparison(100e3, float("nan"))],
                                   [comparison(100e3, 1.0), comparison(120e3, "2")]])
def test_worst_refuses_missing_or_garbled(items):
    with pytest.raises(StudyError):
        worst(items)


# ----------------------------------------------------------------------------
# Simulated sweep with RP, ideal values
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def with_rp(tmp_path_factory):
    return switch_model.sweep(tmp_path_factory.mktemp("swmodel_rp"), LOADS, jobs=2)


def test_sweep_covers_15_to_200_kohm():
    assert len(LOADS) == 38
    assert (LOADS[0], LOADS[-1]) == (15e3, 200e3)
    assert all(math.isclose(high - low, 5e3) for low, high in zip(LOADS, LOADS[1:]))


def test_model_agrees_with_eq6_within_10_pct(with_rp):
    print("\n" + "\n".join(table(with_rp)))
    assert [item.rl for item in with_rp] == LOADS
    found = check(with_rp, LIMIT_PCT)
    print(f"worst {found.deviation_pct:+.2f} % at {found.rl / 1e3:g} kOhm")


def test_vrect_beside_the_plan(with_rp):
    print("\n" + "\n".join(plan_lines(with_rp)))
    by_load = {item.rl: item.vrect_model for item in with_rp}
    for rl, planned in PLAN_VRECT.items():
        assert abs(by_load[rl] - planned) / planned < PLAN_TOLERANCE_PCT / 100, (
            f"RL {rl / 1e3:g} kOhm: VRECT {by_load[rl]:.4f} V against the plan's {planned} V")


# ----------------------------------------------------------------------------
# Simulated sweep without RP, and a search cut short
# ----------------------------------------------------------------------------
def test_model_without_rp_agrees_with_eq6_within_3_pct(tmp_path):
    found = switch_model.sweep(tmp_path, NO_RP_LOADS, jobs=2, rp=RP_OPEN)
    print("\n" + "\n".join(table(found)))
    check(found, NO_RP_LIMIT_PCT)


def test_search_cut_short_fails(tmp_path):
    rows = simulate(switch_model.CONFIG, switch_model.BENCH, tmp_path, corner="tt",
                    schematic=True, samples=0, at={"rl": [200e3], "max_steps": [1]})
    with pytest.raises(StudyError, match="did not converge in 1 steps"):
        read_points(rows, [200e3], max_steps=1)


# ----------------------------------------------------------------------------
# Sweep file of the plot
# ----------------------------------------------------------------------------
def write_sweep(path, comparisons):
    switch_model.write_csv(comparisons, path)
    return path


def test_plot_reads_what_the_study_writes(tmp_path):
    items = [Comparison(80e3, 1.2349, 1.2732, 19.062, 20.264, -5.93),
             Comparison(200e3, 1.8339, 1.9099, 16.821, 18.238, -7.77)]
    rows = read_sweep(write_sweep(tmp_path / "sweep.csv", items))
    assert [row["rl_ohm"] for row in rows] == [80e3, 200e3]
    assert rows[1]["deviation_pct"] == -7.77


@pytest.mark.parametrize("text, message", [
    (None,                                                  "is missing"),
    ("",                                                    "first line"),
    ("rl,vrect\n1,2\n",                                     "first line"),
    (",".join(COLUMNS) + "\n",                              "holds no point"),
    (",".join(COLUMNS) + "\n80000,1.23,1.27,19.0,20.2\n",   "expected 6 fields"),
    (",".join(COLUMNS) + "\n80000,1.23,1.27,19.0,x,-5\n",   "not a number"),
    (",".join(COLUMNS) + "\n80000,1.23,1.27,19.0,nan,-5\n", "not finite"),
])
def test_plot_refuses_missing_or_garbled_sweep(tmp_path, text, message):
    path = tmp_path / "sweep.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_sweep(path)
