# ============================================================================
# test_loop_post.py   Loop margins from synthetic loop gain records
# ============================================================================

import math
import subprocess
import sys

import pytest

from benches import loop_post
from benches.loop_post import RecordError, bode, margins, read_record
from benches.signoff_sim import ROOT

POST = ROOT / "benches" / "loop_post.py"

# 50 points a decade from 1 Hz to 10 MHz, as the loop bench writes them
FREQUENCIES = [10 ** (index / 50) for index in range(351)]


# ----------------------------------------------------------------------------
# Synthetic loops
# ----------------------------------------------------------------------------
class Loop:
    """T = gain x product of (1 + j f / corner) ** power, power < 0 for poles."""

    def __init__(self, gain, factors):
        self.gain = gain
        self.factors = factors

    def at(self, frequency):
        value = complex(self.gain)
        for corner, power in self.factors:
            value *= complex(1, frequency / corner) ** power
        return value

    def magnitude_db(self, frequency):
        return 20 * math.log10(self.gain) + sum(
            10 * power * math.log10(1 + (frequency / corner) ** 2) for corner, power in self.factors)

    def phase_deg(self, frequency):
        return sum(power * math.degrees(math.atan(frequency / corner))
                   for corner, power in self.factors)

    def write(self, path):
        lines = []
        for frequency in FREQUENCIES:
            value = self.at(frequency)
            lines.append(f" {frequency:.10e}  {value.real:.10e} {value.imag:.10e} ")
        path.write_text("\n".join(lines) + "\n")
        return path


def roots(function, low=1.0, high=1e7, per_decade=2000):
    """Every sign change of function on a fine log grid, found by bisection."""
    count = int(per_decade * math.log10(high / low))
    grid = [low * (high / low) ** (index / count) for index in range(count + 1)]
    found = []
    for left, right in zip(grid, grid[1:]):
        if (function(left) > 0) != (function(right) > 0):
            for _ in range(60):
                middle = math.sqrt(left * right)
                if (function(left) > 0) != (function(middle) > 0):
                    right = middle
                else:
                    left = middle
            found.append(math.sqrt(left * right))
    return found


def expected_pm(loop):
    return min(180 + loop.phase_deg(frequency) for frequency in roots(loop.magnitude_db))


def expected_gm(loop):
    return min(-loop.magnitude_db(frequency)
               for frequency in roots(lambda frequency: loop.phase_deg(frequency) + 180))


def two_pole(phase_margin, gain=1000.0, first=10.0):
    """T0 / ((1 + s/p1)(1 + s/p2)) with p2 set for the given phase margin.

    With a = fc/p1, b = fc/p2 and theta = 180 - PM, |T| = 1 and
    atan a + atan b = theta give a + b = T0 sin theta and
    ab = 1 - T0 cos theta.
    """
    theta = math.radians(180 - phase_margin)
    total = gain * math.sin(theta)
    product = 1 - gain * math.cos(theta)
    root = math.sqrt(total ** 2 - 4 * product)
    a, b = (total + root) / 2, (total - root) / 2
    crossover = a * first
    return Loop(gain, [(first, -1), (crossover / b, -1)]), crossover


def three_pole(gain_margin, pole=1e3):
    """K / (1 + s/p)^3, whose phase is -180 at p sqrt 3, where |T| = K / 8."""
    return Loop(8 * 10 ** (-gain_margin / 20), [(pole, -3)])


def margins_of(loop, path):
    return margins(*read_record(loop.write(path)))


# ----------------------------------------------------------------------------
# Margins of one loop
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("target", [30.0, 60.0])
def test_two_pole_phase_margin(tmp_path, target):
    loop, crossover = two_pole(target)
    assert expected_pm(loop) == pytest.approx(target, abs=1e-6)
    found = margins_of(loop, tmp_path / "t.dat")
    assert found["pm"] == pytest.approx(target, abs=1.0)
    assert found["fc"] == pytest.approx(crossover, rel=0.01)
    assert found["t0"] == pytest.approx(loop.magnitude_db(1.0), abs=1e-6)


@pytest.mark.parametrize("target", [6.0, 20.0])
def test_three_pole_gain_margin(tmp_path, target):
    found = margins_of(three_pole(target), tmp_path / "t.dat")
    assert found["gm"] == pytest.approx(target, abs=0.2)


@pytest.mark.parametrize("target, passes", [(44.9, False), (45.1, True)])
def test_phase_margin_just_past_the_limit(tmp_path, target, passes):
    found = margins_of(two_pole(target)[0], tmp_path / "t.dat")
    assert found["pm"] == pytest.approx(target, abs=0.05)
    assert (found["pm"] >= 45) == passes


@pytest.mark.parametrize("target, passes", [(9.9, False), (10.1, True)])
def test_gain_margin_just_past_the_limit(tmp_path, target, passes):
    found = margins_of(three_pole(target), tmp_path / "t.dat")
    assert found["gm"] == pytest.approx(target, abs=0.05)
    assert (found["gm"] >= 10) == passes


def test_loop_under_unity_reports_180(tmp_path):
    loop = Loop(0.5, [(1e3, -2)])
    found = margins_of(loop, tmp_path / "t.dat")
    assert found["pm"] == 180.0
    assert found["fc"] == 0.0
    assert found["t0"] == pytest.approx(-6.02, abs=0.01)
    # two poles never reach -180, so the top frequency bounds the margin
    assert found["gm"] == pytest.approx(-loop.magnitude_db(1e7), abs=1e-6)


# Double pole, triple zero and triple pole: |T| falls under unity, rises
# over it and falls again.  The worst crossing is the third in the first
# loop and the first in the second.
THREE_CROSSINGS = [Loop(10.0, [(100.0, -2), (1e3, 3), (1e5, -3)]),
                   Loop(10.0, [(100.0, -1), (3e2, -1), (1e3, 2), (1e4, 1), (3e5, -2)])]


@pytest.mark.parametrize("loop", THREE_CROSSINGS)
def test_three_unity_crossings_report_the_least(tmp_path, loop):
    crossings = roots(loop.magnitude_db)
    assert len(crossings) == 3
    margins_found = [180 + loop.phase_deg(frequency) for frequency in crossings]
    found = margins_of(loop, tmp_path / "t.dat")
    assert found["pm"] == pytest.approx(min(margins_found), abs=1.0)
    assert found["fc"] == pytest.approx(crossings[0], rel=0.01)


def test_three_crossing_loops_differ_in_their_worst_crossing():
    worst = []
    for loop in THREE_CROSSINGS:
        margins_found = [180 + loop.phase_deg(frequency) for frequency in roots(loop.magnitude_db)]
        worst.append(margins_found.index(min(margins_found)))
    assert worst == [2, 0]


# Triple pole, zeros and poles again: the phase passes -180 three times.
# The least margin is at the first pass in one loop and at the last in the
# other, where five zeros lift |T| again before the last pass.
PHASE_PASSES = [Loop(3.0, [(1e2, -3), (1e3, 2), (2e4, -2)]),
                Loop(1.0, [(10.0, -3), (300.0, 5), (1e5, -5)])]


@pytest.mark.parametrize("loop", PHASE_PASSES)
def test_phase_passes_report_the_least_gain_margin(tmp_path, loop):
    passes = roots(lambda frequency: loop.phase_deg(frequency) + 180)
    assert len(passes) == 3
    found = margins_of(loop, tmp_path / "t.dat")
    assert found["gm"] == pytest.approx(expected_gm(loop), abs=0.2)


def test_phase_pass_loops_differ_in_their_worst_pass():
    worst = []
    for loop in PHASE_PASSES:
        passes = roots(lambda frequency: loop.phase_deg(frequency) + 180)
        values = [-loop.magnitude_db(frequency) for frequency in passes]
        worst.append(values.index(min(values)))
    assert worst == [0, 2]


def test_phase_unwraps_from_the_first_point():
    gains = [complex(-1, 0), complex(-1, -0.1), complex(-1, 0.1), complex(1, 0.1)]
    _, phases = bode(gains)
    assert phases[0] == 180.0
    assert phases[1] == pytest.approx(180 + math.degrees(math.atan(0.1)))
    assert phases[2] == pytest.approx(180 - math.degrees(math.atan(0.1)))
    assert phases[3] == pytest.approx(math.degrees(math.atan(0.1)))


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------
def good_text():
    return "".join(f"{frequency:.6e} {10 / (1 + frequency / 100):.6e} 0\n"
                   for frequency in FREQUENCIES[:20]) + "1e7 1e-3 0\n"


@pytest.mark.parametrize("text, message", [
    (good_text().replace("0\n", "0 0\n", 1),                 "expected 3 columns"),
    (good_text().replace("0\n", "\n", 1),                    "expected 3 columns"),
    (good_text().replace("e+00", "x+00", 1),                 "not all numbers"),
    (good_text().replace(" 0\n", " nan\n", 1),               "not finite"),
    (good_text().replace(" 0\n", " inf\n", 1),               "not finite"),
    ("1.0 1.0 0\n" + good_text(),                            "does not rise"),
    ("0 1.0 0\n" + good_text(),                              "not positive"),
    (good_text().replace("1e7 1e-3 0", "1e7 0 0"),           "T is zero"),
    ("".join(good_text().splitlines(keepends=True)[-9:]),    "9 points"),
    ("",                                                     "0 points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path)


def test_good_record_of_the_garbled_cases_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(good_text())
    frequencies, gains = read_record(path)
    assert len(frequencies) == 21
    assert gains[-1] == complex(1e-3, 0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_record(tmp_path / "none.dat")


@pytest.mark.parametrize("gain, passes", [(1.01, False), (0.99, True)])
def test_unity_at_the_top_frequency(tmp_path, gain, passes):
    # a single pole whose |T| reaches the top frequency at the given gain
    loop = Loop(gain * 1e5, [(1e2, -1)])
    if passes:
        assert margins_of(loop, tmp_path / "t.dat")["gm"] > 0
    else:
        with pytest.raises(RecordError, match="undecided"):
            margins_of(loop, tmp_path / "t.dat")


# ----------------------------------------------------------------------------
# Figures of a run folder
# ----------------------------------------------------------------------------
def write_folder(folder, loops):
    for name, loop in loops.items():
        loop.write(folder / f"loop_{name}.dat")


def printed(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run_main(folder, capsys):
    status = loop_post.main(folder)
    captured = capsys.readouterr()
    return status, printed(captured.out), captured.err


# Three-pole loops: a higher gain gives both a lower phase margin and a
# lower gain margin.
GAINS = {"1u": 4.0, "10u": 2.0, "45u": 3.0}


@pytest.mark.parametrize("worst", ["1u", "45u"])
@pytest.mark.parametrize("diode", ["lo", "hi"])
def test_least_over_currents_and_diodes(tmp_path, capsys, worst, diode):
    other = {"lo": "hi", "hi": "lo"}[diode]
    gains = {f"{other}_{current}": 2.0 for current in GAINS}
    gains.update({f"{diode}_{current}": 2.5 for current in GAINS})
    gains[f"{diode}_{worst}"] = 4.0
    write_folder(tmp_path, {name: Loop(gain, [(1e3, -3)]) for name, gain in gains.items()})

    status, values, errors = run_main(tmp_path, capsys)
    assert status == 0, errors
    worst_pm = values[f"pm_{diode}_{worst}_deg"]
    worst_gm = values[f"gm_{diode}_{worst}_db"]
    assert worst_gm == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)
    assert all(values[f"pm_{diode}_{current}_deg"] > worst_pm + 5 for current in GAINS if current != worst)
    assert values[f"pm_{diode}_deg"] == worst_pm
    assert values[f"gm_{diode}_db"] == worst_gm
    assert values["pm_deg"] == worst_pm
    assert values["gm_db"] == worst_gm
    assert values[f"pm_{other}_deg"] > worst_pm + 5
    assert values[f"gm_{other}_db"] == pytest.approx(20 * math.log10(8 / 2.0), abs=0.05)


def test_a_failed_record_leaves_out_its_least(tmp_path, capsys):
    write_folder(tmp_path, {f"{diode}_{current}": Loop(gain, [(1e3, -3)])
                            for diode in ("lo", "hi") for current, gain in GAINS.items()})
    (tmp_path / "loop_lo_10u.dat").unlink()

    status, values, errors = run_main(tmp_path, capsys)
    assert status == 1
    assert "lo_10u" in errors and "is missing" in errors
    assert "pm_lo_1u_deg" in values and "pm_lo_10u_deg" not in values
    assert "pm_hi_deg" in values and "gm_hi_db" in values
    for name in ("pm_lo_deg", "gm_lo_db", "pm_deg", "gm_db"):
        assert name not in values


def test_undecided_loop_fails_the_run(tmp_path, capsys):
    write_folder(tmp_path, {f"{diode}_{current}": Loop(gain, [(1e3, -3)])
                            for diode in ("lo", "hi") for current, gain in GAINS.items()})
    Loop(1e6, [(10.0, -1)]).write(tmp_path / "loop_hi_45u.dat")

    status, values, errors = run_main(tmp_path, capsys)
    assert status == 1
    assert "undecided" in errors
    assert "pm_hi_45u_deg" not in values and "pm_deg" not in values


def test_post_script_prints_every_figure(tmp_path):
    loops = {f"{diode}_{current}": Loop(gain, [(1e3, -3)])
             for diode in ("lo", "hi") for current, gain in GAINS.items()}
    loops["hi_1u"] = two_pole(60.0)[0]
    loops["lo_45u"] = Loop(0.5, [(1e3, -2)])
    write_folder(tmp_path, loops)

    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    names = [f"{figure}_{diode}_{current}_{unit}" for diode in ("lo", "hi")
             for figure, unit in (("pm", "deg"), ("gm", "db"), ("fc", "hz"), ("t0", "db"))
             for current in ("1u", "10u", "45u")]
    names += ["pm_lo_deg", "pm_hi_deg", "gm_lo_db", "gm_hi_db", "pm_deg", "gm_db"]
    assert list(values) == names
    assert values["pm_hi_1u_deg"] == pytest.approx(60.0, abs=1.0)
    assert values["pm_lo_45u_deg"] == 180.0
    assert values["fc_lo_45u_hz"] == 0.0
    assert values["pm_deg"] == min(values[name] for name in names if name.startswith("pm_") and "u_" in name)


def test_post_script_exits_non_zero_without_records(tmp_path):
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert result.stdout.strip() == ""
