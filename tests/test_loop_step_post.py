# ============================================================================
# test_loop_step_post.py   Phase margin from synthetic steps of B
# ============================================================================

import math
import subprocess
import sys

import pytest

from benches import loop_step_post
from benches.loop_step_post import (RING_FLOOR, RecordError, damping, decrement, figures, lobes,
                                    overshoot, phase_margin, read_record)
from benches.signoff_sim import ROOT

POST = ROOT / "benches" / "loop_step_post.py"

STEP_S   = 1e-3
STOP_S   = 2e-3
SAMPLE_S = 1e-6
BEFORE_V = -0.0217
CHANGE_V = -350e-6
NATURAL_HZ = 10e3


# ----------------------------------------------------------------------------
# Synthetic steps
# ----------------------------------------------------------------------------
def second_order(zeta, natural_hz=NATURAL_HZ):
    """Unit step response of a second-order loop, time after the step."""
    omega = 2 * math.pi * natural_hz
    if zeta >= 1:
        return lambda time: 1 - (1 + omega * time) * math.exp(-omega * time)
    damped = omega * math.sqrt(1 - zeta ** 2)
    angle = math.acos(zeta)
    return lambda time: 1 - (math.exp(-zeta * omega * time) / math.sqrt(1 - zeta ** 2)
                             * math.sin(damped * time + angle))


def ringing(zeta, sine, bump=0.0, natural_hz=NATURAL_HZ):
    """Free ringing of a second-order loop after a step, with a fast bump added.

    sine sets the first excursion past the final value, and the bump, which
    peaks an eighth of a half period after the step, inflates it further.
    """
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta ** 2)
    tau = math.pi / damped / 8
    return lambda time: (1 - math.exp(-zeta * omega * time)
                         * (math.cos(damped * time) + sine * math.sin(damped * time))
                         + bump * time / tau * math.exp(1 - time / tau))


def lobe_train(amplitudes, half_period=50e-6):
    """Half sine lobes of the given sizes about the final value, then flat."""
    def response(time):
        index = int(time // half_period)
        if index >= len(amplitudes):
            return 1.0
        return 1 + amplitudes[index] * math.sin(math.pi * (time / half_period - index))
    return response


def first_order(tau=20e-6):
    return lambda time: 1 - math.exp(-time / tau)


def record(path, response, before=BEFORE_V, change=CHANGE_V, drift=0.0):
    """B and EDGE every SAMPLE_S, the step at STEP_S; drift in V/s before it."""
    lines = []
    for index in range(int(round(STOP_S / SAMPLE_S)) + 1):
        time = index * SAMPLE_S
        if time <= STEP_S:
            b, edge = before + drift * (time - STEP_S), 0.0
        else:
            b, edge = before + change * response(time - STEP_S), 1.0
        lines.append(f" {time:.10e}  {b:.10e}  {time:.10e}  {edge:.10e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def textbook_overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def textbook_sine(zeta):
    return zeta / math.sqrt(1 - zeta ** 2)


def printed(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# ----------------------------------------------------------------------------
# Overshoot and margin
# ----------------------------------------------------------------------------
def test_zeta_one_half_gives_the_textbook_margin(tmp_path):
    values = printed(figures(read_record(record(tmp_path / "s.dat", second_order(0.5))), "x"))
    assert values["step_x_os_pct"] == pytest.approx(100 * textbook_overshoot(0.5), abs=0.01)
    assert values["step_x_zeta"] == pytest.approx(0.5, abs=0.001)
    assert values["step_x_pm_deg"] == pytest.approx(51.8, abs=1.0)
    assert values["step_x_overshoot"] == 1
    assert values["step_x_change_uv"] == pytest.approx(-350.0, abs=1e-3)


@pytest.mark.parametrize("zeta, margin", [(0.3, 33.3), (0.7, 65.2)])
def test_margin_against_hand_values(zeta, margin):
    assert damping(textbook_overshoot(zeta)) == pytest.approx(zeta, abs=1e-9)
    assert phase_margin(zeta) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("response", [first_order(), second_order(1.0)])
def test_no_overshoot_reports_the_bound(tmp_path, response):
    values = printed(figures(read_record(record(tmp_path / "s.dat", response)), "x"))
    assert values["step_x_overshoot"] == 0
    assert values["step_x_os_pct"] == 0
    assert values["step_x_zeta"] == 1
    assert values["step_x_pm_deg"] == pytest.approx(76.3, abs=0.05)


@pytest.mark.parametrize("fraction, counted", [(0.9e-3, False), (1.1e-3, True)])
def test_overshoot_floor(tmp_path, fraction, counted):
    # the damping ratio whose overshoot is the given fraction
    zeta = damping(fraction)
    found, _ = overshoot(*read_record(record(tmp_path / "s.dat", second_order(zeta))))
    if counted:
        assert found == pytest.approx(fraction, rel=1e-3)
    else:
        assert found == 0.0


@pytest.mark.parametrize("change", [CHANGE_V, -CHANGE_V])
def test_either_direction_of_the_step(tmp_path, change):
    path = record(tmp_path / "s.dat", second_order(0.5), change=change)
    found, measured = overshoot(*read_record(path))
    assert found == pytest.approx(textbook_overshoot(0.5), abs=1e-4)
    assert measured == pytest.approx(change, rel=1e-6)


def test_undamped_overshoot_fails():
    with pytest.raises(RecordError, match="not that of a damped"):
        damping(1.0)


# ----------------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("sine, bump", [(None, 0.0), (6.0, 0.0), (None, 1.5), (None, 3.0)])
def test_ringing_gives_the_margin_whatever_the_first_excursion(tmp_path, zeta, sine, bump):
    sine = textbook_sine(zeta) if sine is None else sine
    columns = read_record(record(tmp_path / "s.dat", ringing(zeta, sine, bump)))
    first = lobes(*columns)[1] / CHANGE_V
    if (sine, bump) != (textbook_sine(zeta), 0.0):
        assert abs(first) > 1.5 * textbook_overshoot(zeta)
    ratio = decrement(*columns)
    assert ratio == pytest.approx(textbook_overshoot(zeta), rel=0.01)
    assert phase_margin(damping(ratio)) == pytest.approx(phase_margin(zeta), abs=1.0)


@pytest.mark.parametrize("zeta, margin", [(0.3, 33.3), (0.6, 59.2)])
def test_ringing_figures_of_a_textbook_step(tmp_path, zeta, margin):
    values = printed(figures(read_record(record(tmp_path / "s.dat", second_order(zeta))), "x"))
    assert values["step_x_rings"] == 1
    assert values["step_x_ring_zeta"] == pytest.approx(zeta, abs=0.005)
    assert values["step_x_ring_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert values["step_x_pm_deg"] == pytest.approx(margin, abs=0.5)


def test_inflated_first_excursion_moves_only_the_overshoot_figure(tmp_path):
    path = record(tmp_path / "s.dat", ringing(0.6, textbook_sine(0.6), bump=1.5))
    values = printed(figures(read_record(path), "x"))
    assert values["step_x_ring_pm_deg"] == pytest.approx(59.2, abs=1.0)
    assert values["step_x_pm_deg"] < 59.2 - 15


@pytest.mark.parametrize("change", [CHANGE_V, -CHANGE_V])
def test_ringing_in_either_direction_of_the_step(tmp_path, change):
    path = record(tmp_path / "s.dat", ringing(0.3, 3.0), change=change)
    assert decrement(*read_record(path)) == pytest.approx(textbook_overshoot(0.3), rel=0.01)


@pytest.mark.parametrize("response", [first_order(), second_order(1.0),
                                      lobe_train([0.2, -0.01, 0.5 * RING_FLOOR])])
def test_no_ringing_reports_the_bound(tmp_path, response):
    values = printed(figures(read_record(record(tmp_path / "s.dat", response)), "x"))
    assert values["step_x_rings"] == 0
    assert values["step_x_ring_zeta"] == 1
    assert values["step_x_ring_pm_deg"] == pytest.approx(76.3, abs=0.05)


@pytest.mark.parametrize("third, rings", [(0.9 * RING_FLOOR, False), (1.1 * RING_FLOOR, True)])
def test_ring_floor(tmp_path, third, rings):
    # a textbook step whose third extreme past the final value is the given share
    zeta = damping(third ** (1 / 3))
    ratio = decrement(*read_record(record(tmp_path / "s.dat", second_order(zeta))))
    if rings:
        assert ratio == pytest.approx(third ** (1 / 3), rel=1e-3)
    else:
        assert ratio is None


def test_swing_under_the_floor_does_not_split_a_lobe(tmp_path):
    response = lobe_train([0.3, -0.5 * RING_FLOOR, 0.2, -0.1, 0.05])
    found = lobes(*read_record(record(tmp_path / "s.dat", response)))
    assert [value / CHANGE_V for value in found] == pytest.approx([-1, 0.3, -0.1, 0.05], abs=1e-6)


def test_growing_ringing_fails(tmp_path):
    path = record(tmp_path / "s.dat", lobe_train([0.3, -0.05, 0.1]))
    with pytest.raises(RecordError, match="grows by 2.000"):
        decrement(*read_record(path))


@pytest.mark.parametrize("arguments, message", [
    ({"response": lambda time: 0.0},                              "does not move"),
    ({"response": second_order(0.5), "drift": 2.0},                "before the step"),
    ({"response": second_order(0.01, natural_hz=3e3)},             "at the end"),
])
def test_unusable_step_fails_the_ringing(tmp_path, arguments, message):
    with pytest.raises(RecordError, match=message):
        decrement(*read_record(record(tmp_path / "s.dat", **arguments)))


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------
def good_text(tmp_path):
    return record(tmp_path / "good.dat", second_order(0.5)).read_text()


def swap_line(text, index, line):
    lines = text.splitlines()
    lines[index] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: swap_line(text, 5, "5e-06 -0.0217 5e-06"),                 "expected 4 columns"),
    (lambda text: swap_line(text, 5, "5e-06 -0.0217 5e-06 0 0 0"),           "expected 4 columns"),
    (lambda text: swap_line(text, 5, "5e-06 -0.0217 5e-06 zero"),            "not all numbers"),
    (lambda text: swap_line(text, 5, "5e-06 nan 5e-06 0"),                   "not finite"),
    (lambda text: swap_line(text, 5, "5e-06 -0.0217 6e-06 0"),               "time columns differ"),
    (lambda text: swap_line(text, 5, "3e-06 -0.0217 3e-06 0"),               "does not rise"),
    (lambda text: "".join(text.splitlines(keepends=True)[:9]),                "9 points"),
    (lambda text: "",                                                         "0 points"),
])
def test_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "bad.dat"
    path.write_text(change(good_text(tmp_path)))
    with pytest.raises(RecordError, match=message):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_record(tmp_path / "none.dat")


@pytest.mark.parametrize("arguments, message", [
    ({"response": lambda time: 0.0},                              "does not move"),
    ({"response": second_order(0.5), "drift": 2.0},                "before the step"),
    ({"response": second_order(0.01, natural_hz=3e3)},             "at the end"),
])
def test_unusable_step_fails(tmp_path, arguments, message):
    with pytest.raises(RecordError, match=message):
        overshoot(*read_record(record(tmp_path / "s.dat", **arguments)))


def test_record_without_its_step_fails(tmp_path):
    path = record(tmp_path / "s.dat", second_order(0.5))
    text = "".join(line.rsplit(" ", 2)[0] + "  0.0 \n" for line in path.read_text().splitlines())
    path.write_text(text)
    with pytest.raises(RecordError, match="never happens"):
        overshoot(*read_record(path))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------
def test_post_script_prints_every_figure(tmp_path):
    record(tmp_path / "step_lo_1u.dat", ringing(0.3, 3.0), before=-0.0086, change=-58e-6)
    record(tmp_path / "step_lo_10u.dat", first_order())
    record(tmp_path / "step_hi_10u.dat", second_order(0.7), before=1.4175, change=280e-6)
    record(tmp_path / "step_hi_1u.dat", second_order(0.5), before=1.4113, change=44e-6)
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout.splitlines())
    assert len(values) == 32
    assert values["step_lo_10u_overshoot"] == 0
    assert values["step_lo_10u_pm_deg"] == pytest.approx(76.3, abs=0.05)
    assert values["step_lo_10u_rings"] == 0
    assert values["step_hi_10u_pm_deg"] == pytest.approx(65.2, abs=0.5)
    assert values["step_hi_1u_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert values["step_hi_1u_ring_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert values["step_hi_1u_change_uv"] == pytest.approx(44.0, abs=1e-3)
    assert values["step_lo_1u_rings"] == 1
    assert values["step_lo_1u_ring_pm_deg"] == pytest.approx(33.3, abs=1.0)
    assert values["step_lo_1u_change_uv"] == pytest.approx(-58.0, abs=1e-3)


def test_post_script_exits_non_zero_on_a_missing_record(tmp_path, capsys):
    record(tmp_path / "step_lo_1u.dat", first_order())
    record(tmp_path / "step_lo_10u.dat", first_order())
    record(tmp_path / "step_hi_10u.dat", first_order())
    assert loop_step_post.main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "step_hi_1u" in captured.err and "is missing" in captured.err
    assert "step_lo_10u_ring_pm_deg" in captured.out
    assert "step_hi_1u_ring_pm_deg" not in captured.out

    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_post_script_exits_non_zero_on_a_garbled_record(tmp_path, capsys):
    for name in ("lo_1u", "lo_10u", "hi_10u"):
        record(tmp_path / f"step_{name}.dat", ringing(0.3, 3.0))
    path = record(tmp_path / "step_hi_1u.dat", ringing(0.3, 3.0))
    path.write_text(swap_line(path.read_text(), 1500, "1.5e-03 -0.0217 1.5e-03 one"))
    assert loop_step_post.main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "step_hi_1u" in captured.err and "not all numbers" in captured.err
    assert "step_lo_1u_ring_pm_deg" in captured.out
    assert "step_hi_1u_rings" not in captured.out
