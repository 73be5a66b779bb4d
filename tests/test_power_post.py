# ============================================================================
# test_power_post.py   Power, reverse charge and edge figures of pzrect
# ============================================================================

import math
import subprocess
import sys

import pytest

from benches import power_post
from benches.gate_figures import SENSES, release
from benches.power_post import (PMAX_W, RecordError, below, d2_late_s, eff_pct,
                                power_w, quiet_mask, quiet_mean, release_s, resets, reverse_pct,
                                settle_pct)
from benches.signoff_sim import ROOT
from conftest import level
from test_stress import write_raw

VRECT    = 1.4
RL       = 100e3
PERIOD_S = 5e-3
STEP_S   = 1e-6
EDGE_S   = 10e-9
RAMP_S   = 1e-6
GUARD_S  = 10e-6
PULSE_A  = 13.6e-6
IDLE_A   = -0.3e-6

# Off levels, and the gates at rest and fully on
G1_OFF, G1_REST, G1_ON = 1.0, 1.2, 0.2
G2_OFF, G2_REST, G2_ON = 0.4, 0.2, 1.2
OFF  = {"hi": G1_OFF, "lo": G2_OFF}
GATE = {"hi": (G1_REST, G1_ON), "lo": (G2_REST, G2_ON)}

# Deliveries (start, stop, amps, diode), reset edges at their ends, and
# CLK edges in the gaps between them
DELIVERIES = ((0.5e-3, 1.5e-3, PULSE_A, "hi"), (3.0e-3, 4.0e-3, PULSE_A, "lo"))
RISING     = (1.5e-3,)
FALLING    = (4.0e-3,)
CLK_EDGES  = (2.25e-3, 4.5e-3)
FORWARD_C  = sum(amps * (stop - start) for start, stop, amps, _ in DELIVERIES)


# ----------------------------------------------------------------------------
# Synthetic cycles
# ----------------------------------------------------------------------------
def square(rising, falling, edge, low=0.0, high=VRECT):
    """Between low and high, with edges of the given length starting at the given times."""
    edges = sorted([(time, True) for time in rising] + [(time, False) for time in falling])
    high_first = bool(edges) and not edges[0][1]
    corners = [(0.0, high if high_first else low)]
    for time, up in edges:
        corners += [(time, low if up else high), (time + edge, high if up else low)]
    return corners


def current(bumps, baseline):
    """baseline with rectangles of amps on top, edges centred on start and stop."""
    corners = [(0.0, baseline)]
    for start, stop, amps, _ in sorted(bumps):
        corners += [(start - EDGE_S / 2, baseline), (start + EDGE_S / 2, baseline + amps),
                    (stop - EDGE_S / 2, baseline + amps), (stop + EDGE_S / 2, baseline)]
    return corners


def gate(sense, windows):
    rest, on = GATE[sense]
    corners = [(0.0, rest)]
    for start, stop in sorted(windows):
        corners += [(start, rest), (start + RAMP_S, on), (stop - RAMP_S, on), (stop, rest)]
    return corners


def released(sense, edge, seconds):
    """Gate on from 1 us after edge, back through its off level seconds after it."""
    rest, on = GATE[sense]
    back = edge + seconds - RAMP_S * (OFF[sense] - on) / (rest - on)
    return [(0.0, rest), (edge, rest), (edge + RAMP_S, on), (back, on), (back + RAMP_S, rest)]


def dip(edge, seconds):
    """B under D2_LEVEL_V for exactly seconds, from 0.1 us after edge."""
    return [(edge, 0.0), (edge + 0.2e-6, -0.6), (edge + seconds, -0.6),
            (edge + seconds + 0.2e-6, 0.0)]


class Cycle:
    """One transducer cycle sampled on a 1 us grid and at every corner.

    A gate is on from GUARD_S before to GUARD_S after every bump of its own
    diode.  A bump without a diode opens no gate.
    """

    def __init__(self, bumps=DELIVERIES, baseline=IDLE_A, rising=RISING, falling=FALLING,
                 clk_edges=CLK_EDGES, b=None, g1=None, g2=None, clk=None, stop=PERIOD_S):
        windows = {sense: [(start - GUARD_S, end + GUARD_S) for start, end, _, owner in bumps
                           if owner == sense] for sense in SENSES}
        waves = {"a":       square(rising, falling, EDGE_S),
                 "b":       b or [(0.0, 0.0)],
                 "forward": current(bumps, baseline),
                 "g1":      g1 or gate("hi", windows["hi"]),
                 "g2":      g2 or gate("lo", windows["lo"]),
                 "clk":     clk or square(clk_edges[0::2], clk_edges[1::2], RAMP_S)}

        times = {index * STEP_S for index in range(round(stop / STEP_S) + 1)}
        for wave in waves.values():
            times.update(time for time, _ in wave if 0 <= time <= stop)
        self.time = sorted({round(time, 14) for time in times})
        for name, wave in waves.items():
            setattr(self, name, [level(wave, time) for time in self.time])
        self.gates = {"hi": self.g1, "lo": self.g2}

    def mask(self):
        return quiet_mask(self.time, self.g1, self.g2, self.clk, VRECT, OFF)

    def baseline(self):
        return quiet_mean(self.time, self.forward, self.mask())

    def at(self, moment):
        return self.time.index(min(self.time, key=lambda time: abs(time - moment)))


def reset_edge(start):
    return start + EDGE_S / 2


# ----------------------------------------------------------------------------
# Power and efficiency
# ----------------------------------------------------------------------------
def test_power_of_a_constant_source():
    time = [1e-6 * index for index in range(101)]
    assert power_w(time, [VRECT] * 101, [12e-6] * 101) == pytest.approx(VRECT * 12e-6, rel=1e-12)


def test_pmax_is_the_hand_value():
    voc = power_post.IP / (2 * math.pi * power_post.FREQ * power_post.CP)
    hand = 2 * power_post.CP * power_post.FREQ * voc ** 2
    assert 1e6 * PMAX_W == pytest.approx(20.52, abs=0.01)
    assert PMAX_W == pytest.approx(hand, rel=1e-12)
    assert eff_pct(PMAX_W) == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("share", [0.7499, 0.7501])
def test_efficiency_near_75_percent(share):
    assert eff_pct(share * PMAX_W) == pytest.approx(100 * share, rel=1e-12)


@pytest.mark.parametrize("volts, amps", [([VRECT] * 3, [1e-6] * 4), ([VRECT] * 4, [1e-6] * 3)])
def test_power_of_mismatched_waves_fails(volts, amps):
    with pytest.raises(RecordError, match="points against"):
        power_w([0.0, 1e-6, 2e-6], volts, amps)


def test_power_of_one_point_fails():
    with pytest.raises(RecordError, match="at least 2"):
        power_w([0.0], [VRECT], [1e-6])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settle_of_a_known_power():
    # V^2/RL is 19.6 uW
    assert settle_pct(20e-6, VRECT, RL) == pytest.approx(100 * 0.4 / 19.6, rel=1e-12)
    assert settle_pct(20e-6, VRECT, RL) == pytest.approx(2.0408, abs=1e-4)


@pytest.mark.parametrize("share, inside", [(1.0199, True), (1.0201, False),
                                           (0.9801, True), (0.9799, False)])
def test_settle_near_2_percent(share, inside):
    found = settle_pct(share * VRECT ** 2 / RL, VRECT, RL)
    assert found == pytest.approx(100 * abs(share - 1), rel=1e-9)
    assert (found <= 2.0) == inside


@pytest.mark.parametrize("vrect, rl", [(0.0, RL), (-VRECT, RL), (VRECT, 0.0), (VRECT, -RL)])
def test_settle_needs_positive_vrect_and_load(vrect, rl):
    with pytest.raises(RecordError, match="must be positive"):
        settle_pct(20e-6, vrect, rl)


# ----------------------------------------------------------------------------
# Quiet windows and baseline
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("moment, quiet", [
    (0.2e-3, True), (1.0e-3, False), (1.505e-3, False), (1.52e-3, True), (2.27e-3, False),
    (2.31e-3, True), (3.5e-3, False), (4.52e-3, False), (4.8e-3, True)])
def test_quiet_mask_of_a_cycle(moment, quiet):
    cycle = Cycle()
    assert cycle.mask()[cycle.at(moment)] == quiet


@pytest.mark.parametrize("baseline", [-300e-9, -260e-9, 260e-9, -220e-9, -40e-9])
def test_baseline_between_deliveries(baseline):
    cycle = Cycle(baseline=baseline)
    found = cycle.baseline()
    assert found == pytest.approx(baseline, rel=1e-9)
    assert reverse_pct(cycle.time, cycle.forward, found) < 0.01


def test_quiet_mask_needs_a_supply():
    cycle = Cycle()
    with pytest.raises(RecordError, match="the supply is"):
        quiet_mask(cycle.time, cycle.g1, cycle.g2, cycle.clk, 0.0, OFF)


def test_record_without_a_quiet_window_fails():
    cycle = Cycle(g1=[(0.0, G1_ON)])
    with pytest.raises(RecordError, match="under 100 us"):
        cycle.baseline()


@pytest.mark.parametrize("quiet_us, passes", [(99.0, False), (101.0, True)])
def test_baseline_needs_100_us_of_quiet(quiet_us, passes):
    # G1 is off from 400 us for quiet_us and on elsewhere
    time = [STEP_S * index for index in range(1001)]
    start, stop = 400e-6, 400e-6 + 1e-6 * quiet_us
    g1 = [G1_REST if start - 1e-12 <= moment <= stop + 1e-12 else G1_ON for moment in time]
    mask = quiet_mask(time, g1, [G2_REST] * len(time), [0.0] * len(time), VRECT, OFF)
    forward = [IDLE_A] * len(time)
    if passes:
        assert quiet_mean(time, forward, mask) == pytest.approx(IDLE_A, rel=1e-9)
    else:
        with pytest.raises(RecordError, match="under 100 us"):
            quiet_mean(time, forward, mask)


@pytest.mark.parametrize("sense, offset_v, passes", [("hi", 1e-3, True), ("hi", -1e-3, False),
                                                     ("lo", -1e-3, True), ("lo", 1e-3, False)])
def test_gate_at_rest_must_be_past_its_off_level(sense, offset_v, passes):
    # the gate under test rests 1 mV past or short of its off level
    held = {sense: [(0.0, OFF[sense] + offset_v)]}
    bumps = [bump for bump in DELIVERIES if bump[3] != sense]
    cycle = Cycle(bumps=bumps, g1=held.get("hi"), g2=held.get("lo"))
    if passes:
        assert cycle.baseline() == pytest.approx(IDLE_A, rel=1e-9)
    else:
        with pytest.raises(RecordError, match="under 100 us"):
            cycle.baseline()


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False), (0.91, True),
                                           (0.89, False)])
def test_clk_must_sit_at_a_rail(share, passes):
    cycle = Cycle(clk=[(0.0, share * VRECT)])
    if passes:
        assert cycle.baseline() == pytest.approx(IDLE_A, rel=1e-9)
    else:
        with pytest.raises(RecordError, match="under 100 us"):
            cycle.baseline()


@pytest.mark.parametrize("delay_us, counted", [(40.0, False), (60.0, True)])
def test_clk_settles_for_50_us(delay_us, counted):
    # a 10 uA, 5 us glitch with both gates off, delay_us after CLK passes mid-rail
    start = CLK_EDGES[0] + RAMP_S / 2 + 1e-6 * delay_us
    cycle = Cycle(bumps=DELIVERIES + ((start, start + 5e-6, 10e-6, None),))
    found = cycle.baseline()
    if counted:
        assert found > IDLE_A + 5e-9
    else:
        assert found == pytest.approx(IDLE_A, rel=1e-9)


def test_clk_sample_on_mid_rail_is_an_edge():
    cycle = Cycle(clk=[(0.0, 0.0), (CLK_EDGES[0], 0.0), (CLK_EDGES[0] + STEP_S, VRECT / 2),
                       (CLK_EDGES[0] + 2 * STEP_S, VRECT)],
                  bumps=DELIVERIES + ((CLK_EDGES[0] + 20e-6, CLK_EDGES[0] + 25e-6, 10e-6, None),))
    assert VRECT / 2 in cycle.clk
    assert cycle.baseline() == pytest.approx(IDLE_A, rel=1e-9)


# ----------------------------------------------------------------------------
# Reverse charge
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("percent", [0.99, 1.01])
def test_reverse_charge_near_1_percent(percent):
    # a rectangle of reverse current for 0.5 ms after D1's delivery, G1 still on
    depth = percent / 100 * FORWARD_C / 0.5e-3
    cycle = Cycle(bumps=DELIVERIES + ((1.6e-3, 2.1e-3, -depth, "hi"),))
    found = reverse_pct(cycle.time, cycle.forward, cycle.baseline())
    assert found == pytest.approx(percent, rel=1e-6)
    assert (found <= 1.0) == (percent < 1.0)


def test_reverse_charge_of_1_ua_for_half_a_millisecond():
    cycle = Cycle(bumps=DELIVERIES + ((1.6e-3, 2.1e-3, -1e-6, "hi"),))
    found = reverse_pct(cycle.time, cycle.forward, cycle.baseline())
    assert found == pytest.approx(100 * 1e-6 * 0.5e-3 / (13.6e-6 * 2e-3), rel=0.01)


def test_record_without_forward_charge_fails():
    cycle = Cycle(bumps=())
    with pytest.raises(RecordError, match="no forward charge"):
        reverse_pct(cycle.time, cycle.forward, IDLE_A)


# ----------------------------------------------------------------------------
# Resets
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rising, falling, count", [
    ((1.5e-3,), (4.0e-3,), 2), ((1.5e-3,), (), 1), ((1.5e-3, 3.0e-3), (2.0e-3,), 3),
    ((1.0e-3, 3.0e-3), (2.0e-3, 4.0e-3), 4)])
def test_resets_count_passes_of_mid_rail(rising, falling, count):
    cycle = Cycle(rising=rising, falling=falling)
    assert resets(cycle.time, cycle.a, VRECT) == count


def test_resets_are_per_cycle():
    cycle = Cycle(rising=(1.0e-3, 3.0e-3), falling=(2.0e-3, 4.0e-3))
    assert resets(cycle.time, cycle.a, VRECT, cycles=2) == 2


@pytest.mark.parametrize("low, high, count", [(-0.5, VRECT + 0.5, 2), (-0.8, 0.6, 0),
                                               (0.8, VRECT + 0.5, 0)])
def test_resets_use_vrect_not_the_swing_of_a(low, high, count):
    # A swings between low and high, so it passes its own mid level at every edge
    cycle = Cycle()
    swing = [low + (high - low) * value / VRECT for value in cycle.a]
    assert resets(cycle.time, swing, VRECT) == count


@pytest.mark.parametrize("peak_v, count", [(0.69, 0), (0.71, 2)])
def test_excursion_near_mid_rail(peak_v, count):
    time = [1e-6 * index for index in range(5)]
    a = [0.0, 0.0, peak_v, 0.0, 0.0]
    assert resets(time, a, VRECT) == count


def test_touch_of_mid_rail_keeps_the_count_even():
    # A starts and ends low, so it must pass mid-rail an even number of times
    time = [1e-6 * index for index in range(7)]
    a = [0.0, VRECT / 2, 0.0, VRECT, VRECT, 0.0, 0.0]
    assert resets(time, a, VRECT) % 2 == 0


@pytest.mark.parametrize("cycles", [0, -1])
def test_resets_need_a_positive_cycle_count(cycles):
    cycle = Cycle()
    with pytest.raises(RecordError, match="cycles"):
        resets(cycle.time, cycle.a, VRECT, cycles=cycles)


def test_resets_of_mismatched_waves_fail():
    with pytest.raises(RecordError, match="points against"):
        resets([0.0, 1e-6, 2e-6], [0.0, VRECT], VRECT)


# ----------------------------------------------------------------------------
# Time below a level
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, start, stop, seconds", [
    ([0.0, -1.0], 0.0, 1e-6, 0.7e-6),
    ([-1.0, 0.0], 0.0, 1e-6, 0.7e-6),
    ([0.0, -1.0], 0.5e-6, 1e-6, 0.5e-6),
    ([0.0, -1.0], 0.0, 0.5e-6, 0.2e-6),
    ([0.0, -1.0], -1e-6, 2e-6, 0.7e-6),
    ([0.0, -0.3], 0.0, 1e-6, 0.0),
    ([0.0, -1.0], 2e-6, 3e-6, 0.0)])
def test_time_below_on_a_ramp(values, start, stop, seconds):
    assert below([0.0, 1e-6], values, -0.3, start, stop) == pytest.approx(seconds, abs=1e-18)


def test_time_below_over_a_triangle():
    found = below([0.0, 1e-6, 2e-6], [0.0, -0.6, 0.0], -0.3, 0.0, 2e-6)
    assert found == pytest.approx(1e-6, abs=1e-18)


@pytest.mark.parametrize("rising_us, falling_us", [(0.6, 0.9), (0.9, 0.6)])
def test_d2_late_is_the_longest_stretch(rising_us, falling_us):
    b = [(0.0, 0.0)] + dip(reset_edge(RISING[0]), 1e-6 * rising_us) \
        + dip(reset_edge(FALLING[0]), 1e-6 * falling_us)
    cycle = Cycle(b=b)
    assert 1e6 * d2_late_s(cycle.time, cycle.a, cycle.b) == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("late_us", [0.99, 1.01])
def test_d2_late_near_1_us(late_us):
    cycle = Cycle(b=[(0.0, 0.0)] + dip(reset_edge(FALLING[0]), 1e-6 * late_us))
    assert 1e6 * d2_late_s(cycle.time, cycle.a, cycle.b) == pytest.approx(late_us, abs=1e-6)


def test_d2_late_counts_from_1_us_before_the_edge():
    # B is under -0.3 V from 1.6 us before the only edge to 0.6 us after it.  An
    # earlier edge would count the part before this one in its own window.
    edge = reset_edge(FALLING[0])
    cycle = Cycle(rising=(), b=[(0.0, 0.0)] + dip(edge - 1.7e-6, 2.2e-6))
    assert 1e6 * d2_late_s(cycle.time, cycle.a, cycle.b) == pytest.approx(1.6, abs=1e-6)


def test_d2_late_needs_a_reset_edge():
    cycle = Cycle(rising=(), falling=())
    with pytest.raises(RecordError, match="no reset edge"):
        d2_late_s(cycle.time, cycle.a, cycle.b)


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("hi_us, lo_us", [(30.0, 80.0), (80.0, 30.0), (101.0, 30.0),
                                          (30.0, 99.0)])
def test_release_is_the_longer_of_the_two_diodes(hi_us, lo_us):
    cycle = Cycle(bumps=(), g1=released("hi", reset_edge(RISING[0]), 1e-6 * hi_us),
                  g2=released("lo", reset_edge(FALLING[0]), 1e-6 * lo_us))
    each = {sense: release(cycle.time, cycle.a, cycle.gates[sense], OFF[sense], sense)
            for sense in SENSES}
    assert 1e6 * each["hi"] == pytest.approx(hi_us, abs=1e-6)
    assert 1e6 * each["lo"] == pytest.approx(lo_us, abs=1e-6)
    found = release_s(cycle.time, cycle.a, cycle.gates, OFF)
    assert 1e6 * found == pytest.approx(max(hi_us, lo_us), abs=1e-6)


# ----------------------------------------------------------------------------
# Post script over a whole record
# ----------------------------------------------------------------------------
I_SUP   = 0.8 * PMAX_W / VRECT
NAMES   = [name for name, _, _ in power_post.FIGURES] + ["vmax_v"]

CELLS = """\
.subckt pzrect a b vrect vdd vss
xm1 b g2 vss vss sg13_hv_nmos w=1u l=1u
xm2 b g1 vrect vrect sg13_hv_pmos w=1u l=1u
.ends
"""

# B falls to -0.9 V while G1 holds VRECT, so xm2 sees 2.3 V from B to G1
RAW = {"time":      [0.0, 1e-6],
       "v(a)":      [0.0, 0.0],
       "v(b)":      [VRECT, -0.9],
       "v(vrect)":  [VRECT, VRECT],
       "v(vdd)":    [VRECT, VRECT],
       "v(xpz.g1)": [VRECT, VRECT],
       "v(xpz.g2)": [0.0, 0.0]}


def whole(folder, cycle=None):
    """power_post.dat, power_levels.txt, the netlists and the raw file of a run."""
    cycle = cycle or Cycle(b=[(0.0, 0.0)] + dip(reset_edge(RISING[0]), 0.6e-6)
                           + dip(reset_edge(FALLING[0]), 0.9e-6))
    count = len(cycle.time)
    columns = {"a": cycle.a, "b": cycle.b, "vsup": [VRECT] * count, "i_sup": [I_SUP] * count,
               "i_rect": [-value for value in cycle.forward], "g1": cycle.g1, "g2": cycle.g2,
               "clk": cycle.clk}
    lines = [" ".join(f"{time:.12e} {columns[name][index]:.12e}" for name in power_post.VECTORS)
             for index, time in enumerate(cycle.time)]
    (folder / power_post.RECORD).write_text("\n".join(lines) + "\n")
    (folder / power_post.LEVELS).write_text(
        f"rl = {RL:.10e}\nvrect_v = {VRECT:.10e}\ng1_off_v = {G1_OFF:.10e}\n"
        f"g2_off_v = {G2_OFF:.10e}\n")
    (folder / power_post.CELLS).write_text(CELLS)
    (folder / power_post.DECK).write_text((ROOT / "benches" / "power.sp").read_text())
    write_raw(folder / power_post.RAW, RAW)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_stress_of_the_run(tmp_path):
    whole(tmp_path)
    volts, device, first, second = power_post.stress(tmp_path)
    assert volts == pytest.approx(2.3, abs=1e-12)
    assert (device, first, second) == ("xpz.xm2", "b", "xpz.g1")


@pytest.mark.parametrize("name", [power_post.CELLS, power_post.DECK])
def test_stress_without_a_netlist_fails(tmp_path, name):
    whole(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(RecordError, match=f"{name} is missing"):
        power_post.stress(tmp_path)


def test_figures_of_a_whole_record(tmp_path, capsys):
    whole(tmp_path)
    assert power_post.main(tmp_path) == 0
    output = capsys.readouterr()
    found = figures(output.out)
    assert list(found) == NAMES
    assert found["eff_pct"] == pytest.approx(80.0, abs=1e-3)
    assert found["pout_uw"] == pytest.approx(1e6 * 0.8 * PMAX_W, abs=1e-4)
    assert found["settle_pct"] == pytest.approx(settle_pct(0.8 * PMAX_W, VRECT, RL), abs=1e-3)
    assert found["iq_rect_ua"] == pytest.approx(0.3, abs=1e-5)
    assert found["reverse_pct"] < 0.01
    assert found["resets"] == 2
    assert found["d2_late_us"] == pytest.approx(0.9, abs=1e-4)
    assert found["release_us"] == pytest.approx(1e6 * (GUARD_S - 0.2 * RAMP_S - EDGE_S / 2),
                                                abs=1e-3)
    assert found["vmax_v"] == pytest.approx(2.3, abs=1e-5)
    assert "vmax across xpz.xm2 between b and xpz.g1" in output.err
    assert not (tmp_path / power_post.RAW).exists()


def test_undefined_figures_are_left_out(tmp_path, capsys):
    whole(tmp_path, Cycle(g1=[(0.0, G1_ON)]))
    assert power_post.main(tmp_path) == 0
    output = capsys.readouterr()
    assert list(figures(output.out)) == [name for name in NAMES
                                         if name not in ("iq_rect_ua", "reverse_pct")]
    assert "power_post: iq_rect_ua: " in output.err
    assert "power_post: reverse_pct: " in output.err


def test_vmax_is_left_out_without_a_raw(tmp_path, capsys):
    whole(tmp_path)
    (tmp_path / power_post.RAW).unlink()
    assert power_post.main(tmp_path) == 0
    output = capsys.readouterr()
    assert "vmax_v" not in figures(output.out)
    assert "power_post: vmax_v: " in output.err


@pytest.mark.parametrize("name, message", [(power_post.RECORD, "power_post.dat is missing"),
                                           (power_post.LEVELS, "power_levels.txt is missing")])
def test_missing_record_fails(tmp_path, capsys, name, message):
    whole(tmp_path)
    (tmp_path / name).unlink()
    assert power_post.main(tmp_path) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert output.out == ""


def test_garbled_record_fails(tmp_path, capsys):
    whole(tmp_path)
    path = tmp_path / power_post.RECORD
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:]) + "\n")
    assert power_post.main(tmp_path) == 1
    assert "expected 16 columns, got 15" in capsys.readouterr().err
    assert not (tmp_path / power_post.RAW).exists()


def test_post_script_runs_as_a_file(tmp_path):
    whole(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == NAMES
