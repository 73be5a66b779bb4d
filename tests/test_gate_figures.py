# ============================================================================
# test_gate_figures.py   Release, reversal and charge of the gate record
# ============================================================================

import subprocess
import sys

import pytest

from benches import gate_record_post
from benches.gate_figures import (RESET_S, RecordError, charge, conductions, read_levels,
                                  read_record, release, releases, reset_edges, sorted_conductions,
                                  worst_reversal)
from benches.gate_record_post import Record
from benches.signoff_sim import ROOT, Where, pick, simulate
from conftest import level

STUDY  = ROOT / "signoff" / "gate_record_study.toml"
VDD    = 1.4
EDGE_S = 10e-9
IDLE_A = -20e-9
RAMP_S = 5e-6

# Off levels, and the gates at rest and fully on
G1_OFF, G1_REST, G1_ON = 1.0, 1.2, 0.2
G2_OFF, G2_REST, G2_ON = 0.4, 0.2, 1.2
LEVELS = f"g1_off_v = {G1_OFF:.10e}\ng2_off_v = {G2_OFF:.10e}\n"


# ----------------------------------------------------------------------------
# Synthetic records in the wrdata form of gate_post.dat
# ----------------------------------------------------------------------------
def reset_wave(rising=(), falling=()):
    """A between 0 V and VDD, with 10 ns edges starting at the given times."""
    edges = sorted([(time, True) for time in rising] + [(time, False) for time in falling])
    high = bool(edges) and not edges[0][1]
    corners = [(0.0, VDD if high else 0.0)]
    for time, up in edges:
        corners += [(time, 0.0 if up else VDD), (time + EDGE_S, VDD if up else 0.0)]
    return corners


def current(*bumps):
    """Idle bias current with triangles (start, stop, peak): the current
    peaks RAMP_S after start and falls back to idle at stop."""
    corners = [(0.0, IDLE_A)]
    for start, stop, peak in sorted(bumps):
        corners += [(start, IDLE_A), (start + RAMP_S, peak), (stop, IDLE_A)]
    return corners


def triangle_charge(start, stop, peak, floor=1e-6):
    """Charge of one triangle of current above floor, counted at its full
    value while it exceeds floor."""
    width = (stop - start) * (peak - floor) / (peak - IDLE_A)
    return width * (peak - floor) / 2 + floor * width


def write(folder, a=None, i_hi=None, i_lo=None, g1=None, g2=None, stop=2.4e-3, step=1e-6,
          levels=LEVELS):
    """gate_post.dat on a grid and at every corner, and gate_off.txt."""
    waves = [a or reset_wave(), i_hi or current(), i_lo or current(),
             g1 or [(0.0, G1_REST)], g2 or [(0.0, G2_REST)]]
    times = {index * step for index in range(int(stop / step) + 1)} | {stop}
    for wave in waves:
        times.update(time for time, _ in wave if 0 <= time <= stop)
    times = sorted({round(time, 14) for time in times if time <= stop})

    lines = [" ".join(f"{time:.12e} {level(wave, time):.12e}" for wave in waves)
             for time in times]
    (folder / "gate_post.dat").write_text("\n".join(lines) + "\n")
    if levels is not None:
        (folder / "gate_off.txt").write_text(levels)
    return Record(folder)


# ----------------------------------------------------------------------------
# Gate waves
# ----------------------------------------------------------------------------
def released(rest, on, off, edges):
    """A gate that goes on 1 us after each edge and crosses its off level on
    the way back the given time after it, over a 2 us ramp centred there."""
    corners = [(0.0, rest)]
    for edge, seconds in edges:
        back = rest + (rest - on) * 0.6
        share = (off - on) / (back - on)
        leave = edge + seconds - 2e-6 * share
        corners += [(edge, rest), (edge + 1e-6, on), (leave, on), (leave + 2e-6, back),
                    (leave + 3e-6, rest)]
    return corners


def reversing(rest, on, start, reverse, drift=0.3):
    """A gate on from start + RAMP_S, drifting towards off by drift, moving
    back towards on by reverse, then off again at start + 300 us."""
    towards = 1 if rest > on else -1
    low = on + towards * drift
    return [(start, rest), (start + RAMP_S, on), (start + 100e-6, low),
            (start + 110e-6, low - towards * reverse), (start + 200e-6, low + towards * 0.1),
            (start + 300e-6, rest)]


def g1_reversing(*bumps):
    return [(0.0, G1_REST)] + [corner for start, reverse in bumps
                               for corner in reversing(G1_REST, G1_ON, start, reverse)]


def g2_reversing(*bumps):
    return [(0.0, G2_REST)] + [corner for start, reverse in bumps
                               for corner in reversing(G2_REST, G2_ON, start, reverse)]


# ----------------------------------------------------------------------------
# Reset edges
# ----------------------------------------------------------------------------
def test_reset_edges_and_their_diodes(tmp_path):
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3], falling=[1.5e-3]))
    edges = reset_edges(record.time, record.a)
    assert [sense for _, sense in edges] == ["hi", "lo"]
    assert [time for time, _ in edges] == pytest.approx([0.5e-3 + EDGE_S / 2, 1.5e-3 + EDGE_S / 2],
                                                        abs=1e-12)


def test_record_without_a_reset_edge_fails(tmp_path):
    record = write(tmp_path)
    with pytest.raises(RecordError, match="no reset edge"):
        reset_edges(record.time, record.a)
    with pytest.raises(RecordError, match="no reset edge"):
        release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")


def test_release_needs_an_edge_of_its_own_sign(tmp_path):
    record = write(tmp_path, a=reset_wave(falling=[1.5e-3]))
    with pytest.raises(RecordError, match="none of them a positive reset"):
        release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")


def test_unknown_sense_fails(tmp_path):
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3]))
    with pytest.raises(ValueError, match="sense"):
        release(record.time, record.a, record.gate["hi"], G1_OFF, "up")


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------
def test_known_release_of_g1(tmp_path):
    edge = 0.5e-3
    record = write(tmp_path, a=reset_wave(rising=[edge]),
                   g1=released(G1_REST, G1_ON, G1_OFF, [(edge, 30e-6)]))
    found = release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
    assert 1e6 * found == pytest.approx(30.0, abs=0.01)


def test_known_release_of_g2(tmp_path):
    edge = 1.5e-3
    record = write(tmp_path, a=reset_wave(falling=[edge]),
                   g2=released(G2_REST, G2_ON, G2_OFF, [(edge, 45e-6)]))
    found = release(record.time, record.a, record.gate["lo"], G2_OFF, "lo")
    assert 1e6 * found == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("first_us, second_us", [(30.0, 80.0), (80.0, 30.0)])
def test_release_is_the_longest(tmp_path, first_us, second_us):
    rising = [0.5e-3, 1.5e-3]
    gate = released(G1_REST, G1_ON, G1_OFF, [(rising[0], 1e-6 * first_us),
                                             (rising[1], 1e-6 * second_us)])
    record = write(tmp_path, a=reset_wave(rising=rising, falling=[1.0e-3, 2.0e-3]), g1=gate)
    found = releases(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
    assert [1e6 * seconds for _, seconds in found] == pytest.approx([first_us, second_us], abs=0.01)
    assert 1e6 * release(record.time, record.a, record.gate["hi"], G1_OFF, "hi") == \
        pytest.approx(80.0, abs=0.01)


def test_gate_that_never_returns_reports_the_time_to_the_next_edge(tmp_path):
    # G2 goes on after the falling edge at 0.5 ms and stays on past the
    # rising edge at 0.8 ms
    gate = [(0.0, G2_REST), (0.5e-3, G2_REST), (0.501e-3, G2_ON)]
    record = write(tmp_path, a=reset_wave(falling=[0.5e-3], rising=[0.8e-3]), g2=gate)
    found = release(record.time, record.a, record.gate["lo"], G2_OFF, "lo")
    assert 1e6 * found == pytest.approx(300.0, abs=0.01)
    assert 1e6 * found > 100.0


def test_gate_that_never_returns_reports_the_time_to_the_end(tmp_path):
    gate = [(0.0, G1_REST), (0.5e-3, G1_REST), (0.501e-3, G1_ON)]
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3]), g1=gate, stop=0.9e-3)
    found = release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
    assert 1e6 * found == pytest.approx(400.0 - 1e6 * EDGE_S / 2, abs=0.01)


@pytest.mark.parametrize("dip_v, leaves", [(G1_OFF + 1e-3, False), (G1_OFF - 1e-3, True)])
def test_gate_that_never_leaves_releases_in_zero(tmp_path, dip_v, leaves):
    # G1 dips to just above or just below its off level for 10 us
    edge = 0.5e-3
    gate = [(0.0, G1_REST), (edge, G1_REST), (edge + 5e-6, dip_v), (edge + 15e-6, dip_v),
            (edge + 20e-6, G1_REST)]
    record = write(tmp_path, a=reset_wave(rising=[edge]), g1=gate)
    found = 1e6 * release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
    if leaves:
        assert 15.0 < found < 20.0
    else:
        assert found == 0.0


@pytest.mark.parametrize("tail_us, fails", [(199.0, True), (201.0, False)])
def test_release_needs_200_us_after_every_edge(tmp_path, tail_us, fails):
    edge = 0.5e-3
    stop = edge + EDGE_S / 2 + 1e-6 * tail_us
    record = write(tmp_path, a=reset_wave(rising=[edge]), stop=stop,
                   g1=released(G1_REST, G1_ON, G1_OFF, [(edge, 30e-6)]))
    if fails:
        with pytest.raises(RecordError, match="under 200 us"):
            release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
    else:
        found = release(record.time, record.a, record.gate["hi"], G1_OFF, "hi")
        assert 1e6 * found == pytest.approx(30.0, abs=0.01)


def test_release_of_g1_leaves_the_negative_edges_out(tmp_path):
    # G1 stays on after the falling edge, which D2 carries
    gate = [(0.0, G1_REST), (1.0e-3, G1_REST), (1.001e-3, G1_ON)]
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3], falling=[1.0e-3]), g1=gate)
    assert release(record.time, record.a, record.gate["hi"], G1_OFF, "hi") == 0.0


# ----------------------------------------------------------------------------
# Gate reversal
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reverse_mv", [60.0, 40.0])
def test_known_reversal_of_g2(tmp_path, reverse_mv):
    # 60 mV lies over the 50 mV limit, 40 mV under it
    start = 0.8e-3
    record = write(tmp_path, i_lo=current((start, start + 300e-6, 50e-6)),
                   g2=g2_reversing((start, 1e-3 * reverse_mv)))
    volts, _ = worst_reversal(record.time, record.current["lo"], record.gate["lo"], "lo")
    assert 1e3 * volts == pytest.approx(reverse_mv, abs=1e-6)


@pytest.mark.parametrize("reverse_mv", [60.0, 40.0])
def test_known_reversal_of_g1(tmp_path, reverse_mv):
    start = 0.1e-3
    record = write(tmp_path, i_hi=current((start, start + 300e-6, 50e-6)),
                   g1=g1_reversing((start, 1e-3 * reverse_mv)))
    volts, _ = worst_reversal(record.time, record.current["hi"], record.gate["hi"], "hi")
    assert 1e3 * volts == pytest.approx(reverse_mv, abs=1e-6)


def test_reversal_of_the_wrong_sense_is_not_counted(tmp_path):
    # a gate that only moves towards off while the current falls
    start = 0.8e-3
    gate = [(0.0, G2_REST), (start, G2_REST), (start + RAMP_S, G2_ON),
            (start + 300e-6, G2_REST)]
    record = write(tmp_path, i_lo=current((start, start + 300e-6, 50e-6)), g2=gate)
    volts, _ = worst_reversal(record.time, record.current["lo"], record.gate["lo"], "lo")
    assert volts == 0.0


def test_reversal_before_the_current_maximum_is_not_counted(tmp_path):
    # G2 moves back by 80 mV before the current peaks 100 us in
    start = 0.8e-3
    bump = [(start, IDLE_A), (start + 100e-6, 50e-6), (start + 300e-6, IDLE_A)]
    gate = [(0.0, G2_REST), (start, G2_REST), (start + RAMP_S, G2_ON),
            (start + 50e-6, G2_ON - 0.1), (start + 60e-6, G2_ON - 0.02),
            (start + 300e-6, G2_REST)]
    record = write(tmp_path, i_lo=bump, g2=gate)
    volts, _ = worst_reversal(record.time, record.current["lo"], record.gate["lo"], "lo")
    assert volts == 0.0


def test_gate_still_rising_after_the_current_peak_is_turn_on(tmp_path):
    # reset conduction: the current peaks 10 us in, G2 rises 140 mV more
    start = 0.8e-3
    bump = [(start, IDLE_A), (start + 10e-6, 50e-6), (start + 300e-6, IDLE_A)]
    gate = [(0.0, G2_REST), (start, G2_REST), (start + 10e-6, G2_ON - 0.14),
            (start + 20e-6, G2_ON), (start + 300e-6, G2_REST)]
    record = write(tmp_path, i_lo=bump, g2=gate)
    volts, _ = worst_reversal(record.time, record.current["lo"], record.gate["lo"], "lo")
    assert volts == 0.0


@pytest.mark.parametrize("dip_mv, reverse_mv", [(9.0, 0.0), (11.0, 60.0)])
def test_turn_on_ends_at_the_first_retreat_over_10_mv(tmp_path, dip_mv, reverse_mv):
    # G1 reaches on as the current peaks, retreats by dip_mv, then moves
    # 60 mV back towards on: a 9 mV retreat is still turn-on, 11 mV ends it
    start = 0.1e-3
    bump = [(start, IDLE_A), (start + 10e-6, 50e-6), (start + 300e-6, IDLE_A)]
    gate = [(0.0, G1_REST), (start, G1_REST), (start + 10e-6, G1_ON),
            (start + 20e-6, G1_ON + 1e-3 * dip_mv), (start + 30e-6, G1_ON + 1e-3 * dip_mv - 0.06),
            (start + 300e-6, G1_REST)]
    record = write(tmp_path, i_hi=bump, g1=gate)
    volts, _ = worst_reversal(record.time, record.current["hi"], record.gate["hi"], "hi")
    assert 1e3 * volts == pytest.approx(reverse_mv, abs=1e-6)


@pytest.mark.parametrize("offset_us, reverse_mv", [(-2.0, 70.0), (0.0, 35.0), (2.0, 0.0)])
def test_reversal_ends_where_the_current_falls_to_1_ua(tmp_path, offset_us, reverse_mv):
    # a 70 mV ramp back towards on over 1 us, centred 2 us before, on or
    # 2 us after the point where the current falls through 1 uA
    start, stop, peak = 0.8e-3, 1.1e-3, 50e-6
    end = stop - (stop - start - RAMP_S) * (1e-6 - IDLE_A) / (peak - IDLE_A)
    step = end + 1e-6 * offset_us
    gate = [(0.0, G2_REST), (start, G2_REST), (start + RAMP_S, G2_ON), (step - 0.5e-6, 0.7),
            (step + 0.5e-6, 0.77), (stop + 20e-6, G2_REST)]
    record = write(tmp_path, i_lo=current((start, stop, peak)), g2=gate)
    volts, _ = worst_reversal(record.time, record.current["lo"], record.gate["lo"], "lo")
    assert 1e3 * volts == pytest.approx(reverse_mv, abs=1e-6)


@pytest.mark.parametrize("reverses_mv", [(30.0, 55.0), (55.0, 30.0)])
def test_reversal_is_the_worst_of_two_deliveries(tmp_path, reverses_mv):
    starts = (0.3e-3, 1.3e-3)
    record = write(tmp_path, i_hi=current(*[(start, start + 300e-6, 50e-6) for start in starts]),
                   g1=g1_reversing(*[(start, 1e-3 * mv) for start, mv in zip(starts, reverses_mv)]))
    volts, worst = worst_reversal(record.time, record.current["hi"], record.gate["hi"], "hi")
    assert 1e3 * volts == pytest.approx(55.0, abs=1e-6)
    assert worst.start == pytest.approx(starts[reverses_mv.index(55.0)], abs=1e-6)


@pytest.mark.parametrize("g1_mv, g2_mv", [(35.0, 65.0), (65.0, 35.0)])
def test_reversal_is_the_worst_of_the_two_diodes(tmp_path, capsys, g1_mv, g2_mv):
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3], falling=[1.5e-3]),
                   i_hi=current((0.1e-3, 0.4e-3, 50e-6)), g1=g1_reversing((0.1e-3, 1e-3 * g1_mv)),
                   i_lo=current((0.9e-3, 1.2e-3, 50e-6)), g2=g2_reversing((0.9e-3, 1e-3 * g2_mv)))
    assert gate_record_post.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["g1_reversal_mv"]) == pytest.approx(g1_mv, abs=1e-3)
    assert float(figures["g2_reversal_mv"]) == pytest.approx(g2_mv, abs=1e-3)
    assert float(figures["reversal_mv"]) == pytest.approx(65.0, abs=1e-3)


def test_diode_that_never_delivers_fails(tmp_path):
    record = write(tmp_path, i_hi=current((0.1e-3, 0.4e-3, 1e-6 - 1e-9)))
    with pytest.raises(RecordError, match="never delivers"):
        worst_reversal(record.time, record.current["hi"], record.gate["hi"], "hi")


def test_just_over_1_ua_is_a_delivery(tmp_path):
    record = write(tmp_path, i_hi=current((0.1e-3, 0.4e-3, 1e-6 + 1e-9)))
    assert len(conductions(record.time, record.current["hi"])) == 1


def test_conduction_cut_by_the_record_is_left_out(tmp_path):
    # one conduction runs from the start, one to the end, one lies inside
    bumps = [(0.0, 0.2e-3, 50e-6), (0.6e-3, 0.9e-3, 50e-6)]
    wave = current(*bumps)[1:] + [(2.3e-3, IDLE_A), (2.35e-3, 50e-6)]
    wave[0] = (0.0, 50e-6)
    record = write(tmp_path, i_hi=wave)
    found = conductions(record.time, record.current["hi"])
    assert [stretch.complete for stretch in found] == [False, True, False]
    _, worst = worst_reversal(record.time, record.current["hi"], record.gate["hi"], "hi")
    assert worst.start == pytest.approx(0.6e-3, abs=1e-6)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------
def test_charge_of_a_known_delivery(tmp_path):
    bump = (0.1e-3, 0.4e-3, 50e-6)
    record = write(tmp_path, i_hi=current(bump))
    (stretch,) = conductions(record.time, record.current["hi"])
    assert charge(record.time, record.current["hi"], stretch) == \
        pytest.approx(triangle_charge(*bump), rel=1e-9)


def test_mean_delivery_charge(tmp_path):
    bumps = [(0.1e-3, 0.4e-3, 40e-6), (0.6e-3, 0.9e-3, 60e-6)]
    record = write(tmp_path, a=reset_wave(rising=[1.0e-3]), i_hi=current(*bumps))
    expected = sum(triangle_charge(*bump) for bump in bumps) / 2
    assert gate_record_post.delivery_nc(record, "hi") == pytest.approx(1e9 * expected, rel=1e-9)
    assert gate_record_post.deliveries(record, "hi") == 2


@pytest.mark.parametrize("delay_us, reset", [(-0.005, True), (19.0, True), (21.0, False),
                                             (-21.0, False)])
def test_conduction_near_a_reset_edge_is_reset_conduction(tmp_path, delay_us, reset):
    # the crossing of 1 uA lies about 0.1 ns after the start of the bump
    edge = 1.0e-3 + EDGE_S / 2
    start = edge + 1e-6 * delay_us
    bumps = [(0.1e-3, 0.4e-3, 50e-6), (start, start + 50e-6, 10e-3)]
    record = write(tmp_path, a=reset_wave(rising=[1.0e-3]), i_hi=current(*bumps))
    deliveries, resets, others = sorted_conductions(record.time, record.current["hi"], record.a,
                                                    "hi")
    assert len(deliveries) == (1 if reset else 2)
    assert len(resets) == 1 and len(resets[0][1]) == (1 if reset else 0)
    assert others == []


def test_reset_charge_per_edge(tmp_path):
    # the first positive reset carries a bump, the second none, and the
    # negative reset between them a small one that neither figure holds
    rising, falling = [0.5e-3, 1.5e-3], [1.0e-3, 2.0e-3]
    bumps = [(0.2e-3, 0.4e-3, 50e-6), (0.5e-3 + 1e-6, 0.5e-3 + 40e-6, 20e-3),
             (1.0e-3 + 1e-6, 1.0e-3 + 10e-6, 3e-6)]
    record = write(tmp_path, a=reset_wave(rising=rising, falling=falling), i_hi=current(*bumps))
    assert gate_record_post.reset_nc(record, "hi") == \
        pytest.approx(1e9 * triangle_charge(*bumps[1]) / 2, rel=1e-9)
    assert gate_record_post.delivery_nc(record, "hi") == \
        pytest.approx(1e9 * triangle_charge(*bumps[0]), rel=1e-9)
    _, _, others = sorted_conductions(record.time, record.current["hi"], record.a, "hi")
    assert len(others) == 1


def test_reset_charge_needs_an_edge_of_its_own_sign(tmp_path):
    record = write(tmp_path, a=reset_wave(falling=[1.0e-3]),
                   i_hi=current((0.2e-3, 0.4e-3, 50e-6)))
    with pytest.raises(RecordError, match="no positive reset edge"):
        gate_record_post.reset_nc(record, "hi")


def test_delivery_charge_needs_a_delivery(tmp_path):
    # the only conduction is the reset conduction
    record = write(tmp_path, a=reset_wave(rising=[0.5e-3]),
                   i_hi=current((0.5e-3 + 1e-6, 0.5e-3 + 40e-6, 20e-3)))
    with pytest.raises(RecordError, match="0 complete deliveries"):
        gate_record_post.delivery_nc(record, "hi")


# ----------------------------------------------------------------------------
# Post script over a whole record
# ----------------------------------------------------------------------------
NAMES = ["release_us", "release_hi_us", "release_lo_us", "reversal_mv", "g1_reversal_mv",
         "g2_reversal_mv", "q_hi_nc", "q_lo_nc", "q_reset_hi_nc", "q_reset_lo_nc",
         "deliveries_hi", "deliveries_lo"]


def whole(tmp_path, hi_us=30.0, lo_us=40.0, g1_mv=20.0, g2_mv=10.0):
    """D1 delivers and carries the positive reset at 0.6 ms, D2 delivers and
    carries the negative reset at 1.6 ms."""
    rise, fall = 0.6e-3, 1.6e-3
    hi = [(0.1e-3, 0.4e-3, 50e-6), (rise + 1e-6, rise + 15e-6, 20e-3)]
    lo = [(1.1e-3, 1.4e-3, 40e-6), (fall + 1e-6, fall + 15e-6, 30e-3)]
    g1 = g1_reversing((0.1e-3, 1e-3 * g1_mv)) + \
        released(G1_REST, G1_ON, G1_OFF, [(rise + EDGE_S / 2, 1e-6 * hi_us)])[1:]
    g2 = g2_reversing((1.1e-3, 1e-3 * g2_mv)) + \
        released(G2_REST, G2_ON, G2_OFF, [(fall + EDGE_S / 2, 1e-6 * lo_us)])[1:]
    record = write(tmp_path, a=reset_wave(rising=[rise], falling=[fall]),
                   i_hi=current(*hi), i_lo=current(*lo), g1=g1, g2=g2)
    return record, hi, lo


def test_post_script_prints_every_figure(tmp_path, capsys):
    _, hi, lo = whole(tmp_path)
    assert gate_record_post.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert figures["release_hi_us"] == pytest.approx(30.0, abs=0.01)
    assert figures["release_lo_us"] == pytest.approx(40.0, abs=0.01)
    assert figures["release_us"] == pytest.approx(40.0, abs=0.01)
    assert figures["g1_reversal_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["g2_reversal_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["reversal_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["q_hi_nc"] == pytest.approx(1e9 * triangle_charge(*hi[0]), abs=1e-4)
    assert figures["q_lo_nc"] == pytest.approx(1e9 * triangle_charge(*lo[0]), abs=1e-4)
    assert figures["q_reset_hi_nc"] == pytest.approx(1e9 * triangle_charge(*hi[1]), abs=1e-4)
    assert figures["q_reset_lo_nc"] == pytest.approx(1e9 * triangle_charge(*lo[1]), abs=1e-4)
    assert figures["deliveries_hi"] == figures["deliveries_lo"] == 1


@pytest.mark.parametrize("hi_us, lo_us", [(30.0, 80.0), (80.0, 30.0)])
def test_release_figure_is_the_longer_diode(tmp_path, capsys, hi_us, lo_us):
    whole(tmp_path, hi_us=hi_us, lo_us=lo_us)
    assert gate_record_post.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["release_us"]) == pytest.approx(80.0, abs=0.01)


def test_post_script_fails_on_one_figure(tmp_path, capsys):
    # no negative reset edge: the D2 release and reset charge cannot be taken
    whole(tmp_path)
    rows = (tmp_path / "gate_post.dat").read_text().splitlines()
    flat = [row.split() for row in rows]
    for fields in flat:
        if float(fields[0]) > 1.2e-3:
            fields[1] = f"{VDD:.12e}"
    (tmp_path / "gate_post.dat").write_text("\n".join(" ".join(fields) for fields in flat) + "\n")
    assert gate_record_post.main(tmp_path) == 1
    captured = capsys.readouterr()
    assert "release_lo_us: A has 1 reset edges, none of them a negative reset" in captured.err
    assert "q_reset_lo_nc" in captured.err
    printed = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert printed == [name for name in NAMES
                       if name not in ("release_us", "release_lo_us", "q_reset_lo_nc")]


# ----------------------------------------------------------------------------
# Reading the files
# ----------------------------------------------------------------------------
ROW = "0 0 0 -2e-8 0 -2e-8 0 1.2 0 0.2"


@pytest.mark.parametrize("text, message", [
    (ROW + "\n1e-6 0 1e-6 0 1e-6 0 1e-6 1.2 1e-6\n",             "expected 10 columns"),
    (ROW + "\n1e-6 0 1e-6 0 1e-6 0 1e-6 1.2 1e-6 0.2 1e-6\n",    "expected 10 columns"),
    (ROW + "\n1e-6 0 1e-6 0 1e-6 x 1e-6 1.2 1e-6 0.2\n",         "not all numbers"),
    (ROW + "\n1e-6 0 1e-6 0 1e-6 nan 1e-6 1.2 1e-6 0.2\n",       "not finite"),
    (ROW + "\n1e-6 0 1e-6 0 2e-6 0 1e-6 1.2 1e-6 0.2\n",         "time columns differ"),
    (ROW + "\n1e-6 0 1e-6 0 1e-6 0 1e-6 1.2 1.1e-6 0.2\n",       "time columns differ"),
    (ROW + "\n" + ROW + "\n",                                    "does not rise"),
    (ROW + "\n",                                                 "1 points"),
    ("",                                                         "0 points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "gate_post.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path, 5)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="gate_post.dat is missing"):
        Record(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,                                              "gate_off.txt is missing"),
    ("g1_off_v = 9.8949680000e-01\n",                   "does not give g2_off_v"),
    ("g2_off_v = 4.1684420000e-01\n",                   "does not give g1_off_v"),
    ("",                                                "does not give g1_off_v, g2_off_v"),
    (LEVELS + "Error: no such vector g2_off_v\n",       "is not 'name = number'"),
    ("g1_off_v = 0.98x\ng2_off_v = 0.41\n",             "'0.98x' is not a number"),
    ("g1_off_v = nan\ng2_off_v = 0.41\n",               "is not finite"),
    (LEVELS + "g1_off_v = 0.9\n",                       "g1_off_v is given twice"),
])
def test_garbled_levels_fail(tmp_path, text, message):
    path = tmp_path / "gate_off.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_levels(path, ("g1_off_v", "g2_off_v"))


def test_levels_of_the_deck_read(tmp_path):
    path = tmp_path / "gate_off.txt"
    path.write_text("g1_off_v = 9.8949680000e-01\ng2_off_v = 4.1684420000e-01\n")
    assert read_levels(path, ("g1_off_v", "g2_off_v")) == \
        {"g1_off_v": 0.9894968, "g2_off_v": 0.4168442}


def test_record_without_levels_fails(tmp_path):
    with pytest.raises(RecordError, match="gate_off.txt is missing"):
        write(tmp_path, levels=None)


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "gate_record_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""}, cwd=ROOT,
                          capture_output=True, text=True)


def test_post_script_exits_non_zero_without_a_record(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "gate_post.dat is missing" in result.stderr
    assert result.stdout == ""


def test_post_script_exits_non_zero_on_a_garbled_level(tmp_path):
    whole(tmp_path)
    (tmp_path / "gate_off.txt").write_text("g1_off_v = 9.8949680000e-01\n")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "does not give g2_off_v" in result.stderr
    assert result.stdout == ""


def test_post_script_runs_as_a_file(tmp_path):
    whole(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES


# ----------------------------------------------------------------------------
# Gate record bench (tt, 27 C, 1.4 V)
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_rows(tmp_path_factory):
    return simulate(STUDY, "gate_record", tmp_path_factory.mktemp("gate_record"), corner="tt",
                    schematic=True, samples=0, at={"vdd": [1.4]})


def bench_figure(rows, name, unit):
    return pick(rows, name, unit, "schematic").value(Where.of("tt", vdd=1.4))


def test_bench_figures_agree(bench_rows):
    figure = {name: bench_figure(bench_rows, name, unit) for name, unit in [
        ("release", "us"), ("release_hi", "us"), ("release_lo", "us"), ("reversal", "mV"),
        ("reversal_g1", "mV"), ("reversal_g2", "mV"), ("deliveries_hi", "count"),
        ("deliveries_lo", "count"), ("charge_hi", "nC"), ("charge_lo", "nC")]}
    print(figure)
    assert figure["release"] == max(figure["release_hi"], figure["release_lo"])
    assert figure["reversal"] == max(figure["reversal_g1"], figure["reversal_g2"])
    assert figure["deliveries_hi"] >= 1 and figure["deliveries_lo"] >= 1
    assert figure["charge_hi"] > 0 and figure["charge_lo"] > 0


def test_bench_release_within_100_us(bench_rows):
    assert bench_figure(bench_rows, "release", "us") <= 100.0


def test_bench_reversal_within_50_mv(bench_rows):
    assert bench_figure(bench_rows, "reversal", "mV") <= 50.0
