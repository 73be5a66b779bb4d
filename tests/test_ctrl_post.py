# ============================================================================
# test_ctrl_post.py   Dead time and clock figures of the control record
# ============================================================================

import subprocess
import sys

import pytest

from benches import ctrl_post
from benches.ctrl_post import (INCLUDE, PERIOD_S, Record, RecordError, clk_droop_mv, clk_edges,
                               clk_lead_ms, clk_leads, clk_span_ms, deadtime_ns, gate_edge_ns,
                               read_record, reversals)
from benches.signoff_sim import ROOT, Where, pick, simulate
from conftest import level

VDD    = 1.2
RAMP_S = 100e-6
EDGE_S = 10e-9
STUDY  = ROOT / "signoff" / "deadtime_study.toml"


# ----------------------------------------------------------------------------
# Synthetic records in the wrdata form
# ----------------------------------------------------------------------------
# Gate and clock waves are given as (time, fraction of VDD) corners and
# follow the supply, which ramps from 0 V over 100 us.
def supply(vdd=VDD):
    return [(0.0, 0.0), (RAMP_S, vdd)]


def write(path, clk, pclk, nclk, vdd=None, stop=1e-3, step=1e-6):
    """CLK, PCLK, NCLK and VDD sampled on a grid and at every corner."""
    vdd = vdd or supply()
    times = {index * step for index in range(int(round(stop / step)) + 1)}
    for wave in (clk, pclk, nclk, vdd):
        times.update(time for time, _ in wave if 0 <= time <= stop)
    times = {round(time, 14) for time in times}

    lines = []
    for time in sorted(times):
        rail = level(vdd, time)
        values = [rail * level(wave, time) for wave in (clk, pclk, nclk)] + [rail]
        lines.append(" ".join(f"{time:.12e} {value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def toggles(edges, high_first):
    """A unit wave with 10 ns edges starting at each time."""
    high = high_first
    corners = [(0.0, 1.0 if high else 0.0)]
    for time in edges:
        corners += [(time, 1.0 if high else 0.0), (time + EDGE_S, 0.0 if high else 1.0)]
        high = not high
    return corners


def edge_start(fraction, cross, falling):
    """Start of a 10 ns edge that passes fraction x VDD at time cross."""
    return cross - ((1 - fraction) if falling else fraction) * EDGE_S


def gates(clk_times, gaps):
    """CLK, PCLK and NCLK for CLK edges at clk_times (rising first), each
    make edge placed gap after the other gate's break edge."""
    pclk, nclk = [], []
    for index, (clk, gap) in enumerate(zip(clk_times, gaps)):
        if index % 2 == 0:
            nclk.append(edge_start(0.1, clk, falling=True))
            pclk.append(edge_start(0.9, clk + gap, falling=True))
        else:
            pclk.append(edge_start(0.9, clk, falling=False))
            nclk.append(edge_start(0.1, clk + gap, falling=False))
    return toggles(clk_times, False), toggles(pclk, True), toggles(nclk, True)


def record_of(path):
    return Record(read_record(path))


# ----------------------------------------------------------------------------
# Dead time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gap_ns", [20.0, -20.0])
@pytest.mark.parametrize("direction", ["clk_rising", "clk_falling"])
def test_known_gap(tmp_path, gap_ns, direction):
    # the falling case has a rising edge first, with a wide 40 ns gap
    if direction == "clk_rising":
        waves = gates([300e-6], [gap_ns * 1e-9])
    else:
        waves = gates([300e-6, 600e-6], [40e-9, gap_ns * 1e-9])
    path = write(tmp_path / "ctrl.dat", *waves)
    assert deadtime_ns(record_of(path)) == pytest.approx(gap_ns, abs=1.0)


@pytest.mark.parametrize("gaps_ns", [(15.0, 25.0), (25.0, 15.0)])
def test_smallest_of_two_gaps(tmp_path, gaps_ns):
    waves = gates([300e-6, 600e-6], [gap * 1e-9 for gap in gaps_ns])
    path = write(tmp_path / "ctrl.dat", *waves)
    assert deadtime_ns(record_of(path)) == pytest.approx(15.0, abs=1.0)


def test_overlap_before_settling_is_left_out(tmp_path):
    # 50 ns of overlap at 50 us, in the VDD ramp
    waves = gates([50e-6, 300e-6, 600e-6], [-50e-9, 20e-9, 30e-9])
    path = write(tmp_path / "ctrl.dat", *waves)
    assert deadtime_ns(record_of(path)) == pytest.approx(20.0, abs=1.0)


def stalled_nclk(tmp_path, bottom):
    """NCLK falls only to bottom x VDD, and PCLK makes 30 ns after NCLK starts."""
    start = 300e-6
    clk = toggles([start], False)
    nclk = [(0.0, 1.0), (start, 1.0), (start + EDGE_S, bottom)]
    pclk = toggles([edge_start(0.9, start + 30e-9, falling=True)], True)
    return write(tmp_path / "ctrl.dat", clk, pclk, nclk)


def test_nclk_just_short_of_its_off_level_gives_no_edge(tmp_path):
    with pytest.raises(RecordError, match="nclk never breaks"):
        deadtime_ns(record_of(stalled_nclk(tmp_path, 0.1 + 1e-3)))


def test_nclk_just_past_its_off_level_gives_an_edge(tmp_path):
    # NCLK passes 0.1 VDD at the end of its edge, 20 ns before PCLK makes
    found = deadtime_ns(record_of(stalled_nclk(tmp_path, 0.1 - 1e-3)))
    assert found == pytest.approx(20.0, abs=1.0)


def stalled_pclk(tmp_path, top):
    """After a clean rising CLK edge, PCLK rises only to top x VDD on the
    falling one, and NCLK makes 20 ns after PCLK would have broken."""
    clk = toggles([300e-6, 600e-6], False)
    nclk = toggles([edge_start(0.1, 300e-6, True), edge_start(0.1, 600e-6 + 20e-9, False)], True)
    pclk = [(0.0, 1.0), (300e-6 + 20e-9, 1.0), (300e-6 + 30e-9, 0.0),
            (600e-6 - EDGE_S, 0.0), (600e-6, top)]
    return write(tmp_path / "ctrl.dat", clk, pclk, nclk)


def test_pclk_just_short_of_its_off_level_gives_no_edge(tmp_path):
    with pytest.raises(RecordError, match="pclk never breaks"):
        deadtime_ns(record_of(stalled_pclk(tmp_path, 0.9 - 1e-3)))


def test_pclk_just_past_its_off_level_gives_an_edge(tmp_path):
    found = deadtime_ns(record_of(stalled_pclk(tmp_path, 0.9 + 1e-3)))
    assert found == pytest.approx(20.0, abs=1.0)


def test_no_edge_fails(tmp_path):
    path = write(tmp_path / "ctrl.dat", toggles([], False), toggles([], True), toggles([], True))
    with pytest.raises(RecordError, match="neither switch gate"):
        deadtime_ns(record_of(path))


def test_supply_that_never_comes_up_fails(tmp_path):
    path = write(tmp_path / "ctrl.dat", *gates([300e-6], [20e-9]), vdd=supply(0.0))
    with pytest.raises(RecordError, match="never comes up"):
        record_of(path)


# ----------------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------------
GOOD = "0 0 0 1.2 0 1.2 0 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n"


@pytest.mark.parametrize("text, message", [
    ("0 0 0 1.2 0 1.2 0\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",           "expected 8 columns"),
    ("0 0 0 1.2 0 1.2 0 1.2 0\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",     "expected 8 columns"),
    ("0 0 0 1.2 0 x 0 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",         "not all numbers"),
    ("0 0 0 nan 0 1.2 0 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",       "not finite"),
    ("0 0 0 inf 0 1.2 0 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",       "not finite"),
    ("0 0 1e-9 1.2 0 1.2 0 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n",    "time columns differ"),
    ("1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n", "does not rise"),
    ("1e-6 0 1e-6 1.2 1e-6 1.2 1e-6 1.2\n0 0 0 1.2 0 1.2 0 1.2\n",       "does not rise"),
    ("0 0 0 1.2 0 1.2 0 1.2\n",                                          "1 points"),
    ("",                                                                 "0 points"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "ctrl.dat"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path)


def test_good_record_reads(tmp_path):
    path = tmp_path / "ctrl.dat"
    path.write_text(GOOD)
    assert read_record(path) == [[0.0, 1e-6], [0.0, 0.0], [1.2, 1.2], [1.2, 1.2], [1.2, 1.2]]


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_record(tmp_path / "ctrl.dat")


def test_post_script_exits_non_zero_without_a_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert result.stdout == ""


def test_post_script_exits_non_zero_on_a_garbled_record(tmp_path):
    (tmp_path / "ctrl.dat").write_text(GOOD + "2e-6 0 2e-6 1.2 2e-6 1.2 2e-6\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "expected 8 columns" in result.stderr


# ----------------------------------------------------------------------------
# Clock figures
# ----------------------------------------------------------------------------
def clock(tmp_path, clk_times, stop, sags=()):
    """Gates with 20 ns gaps, and CLK sagging by (start, end, volts) triangles
    away from the rail it holds."""
    clk, pclk, nclk = gates(clk_times, [20e-9] * len(clk_times))
    for start, end, depth in sags:
        middle = (start + end) / 2
        rail = 1.0 if level(clk, middle) > 0.5 else 0.0
        bottom = rail - depth / VDD if rail else depth / VDD
        clk = sorted(clk + [(start, rail), (middle, bottom), (end, rail)])
    return record_of(write(tmp_path / "ctrl.dat", clk, pclk, nclk, stop=stop, step=5e-6))


def test_post_script_prints_every_figure(tmp_path, capsys):
    clock(tmp_path, [2e-3, 4.5e-3], 6e-3)
    assert ctrl_post.main(tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["deadtime_ns", "gate_edge_ns", "clk_edges", "clk_droop_mv", "clk_span_ms",
         "clk_lead_rise_ms", "clk_lead_fall_ms", "clk_lead_ms"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(20.0, abs=1.0)


def test_post_script_leaves_out_an_undefined_figure(tmp_path, capsys):
    # one CLK edge: the span cannot be taken and is left out, so its row
    # fails as not measured, and the other figures print
    clock(tmp_path, [2e-3], 6e-3)
    assert ctrl_post.main(tmp_path) == 0
    captured = capsys.readouterr()
    assert "clk_span_ms" in captured.err
    assert "clk_span_ms" not in captured.out
    assert "deadtime_ns = " in captured.out


def test_post_script_without_clk_edges_prints_zero_edges(tmp_path, capsys):
    clock(tmp_path, [], 6e-3)
    assert ctrl_post.main(tmp_path) == 0
    captured = capsys.readouterr()
    assert "clk_edges = 0" in captured.out
    for name in ("clk_span_ms", "clk_lead_ms"):
        assert name in captured.err
        assert name not in captured.out


@pytest.mark.parametrize("clk_times, count", [([2e-3, 4.5e-3], 2), ([1.5e-3, 3e-3, 4.5e-3], 3)])
def test_clk_edges_in_the_last_period(tmp_path, clk_times, count):
    # a further edge at 0.3 ms lies before the window
    record = clock(tmp_path, [0.3e-3] + clk_times, 1.3e-3 + PERIOD_S)
    assert clk_edges(record) == count


@pytest.mark.parametrize("extra_s, fails", [(-10e-6, True), (10e-6, False)])
def test_clk_edges_needs_one_period_after_settling(tmp_path, extra_s, fails):
    # VDD settles on the first grid point past 99 %, at 100 us
    record = clock(tmp_path, [1e-3, 3e-3], RAMP_S + PERIOD_S + extra_s)
    if fails:
        with pytest.raises(RecordError, match="under one period"):
            clk_edges(record)
    else:
        assert clk_edges(record) == 2


def test_clk_droop_of_a_known_sag(tmp_path):
    record = clock(tmp_path, [1e-3, 2e-3], 3e-3, sags=[(1.4e-3, 1.6e-3, 0.05)])
    assert clk_droop_mv(record) == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("depths", [(0.03, 0.08), (0.08, 0.03)])
def test_clk_droop_picks_the_larger_sag(tmp_path, depths):
    # the first sag is on the low rail, the second on the high rail
    sags = [(0.4e-3, 0.6e-3, depths[0]), (1.4e-3, 1.6e-3, depths[1])]
    record = clock(tmp_path, [1e-3, 2e-3], 3e-3, sags=sags)
    assert clk_droop_mv(record) == pytest.approx(80.0, abs=0.5)


def test_clk_droop_leaves_out_the_edges(tmp_path):
    record = clock(tmp_path, [1e-3, 2e-3], 3e-3)
    assert clk_droop_mv(record) == pytest.approx(0.0, abs=0.01)


# Sags of 40 mV, 2 us wide, whose deepest point lies 11 us (counted) or
# 9 us (left out) from a CLK edge, before it or after it
@pytest.mark.parametrize("middle_s, droop_mv", [
    (2e-3 - 11e-6, 40.0), (2e-3 - 9e-6, 0.0), (1e-3 + 11e-6, 40.0), (1e-3 + 9e-6, 0.0),
])
def test_clk_droop_guard_around_the_edges(tmp_path, middle_s, droop_mv):
    sags = [(middle_s - 1e-6, middle_s + 1e-6, 0.04)]
    record = clock(tmp_path, [1e-3, 2e-3], 3e-3, sags=sags)
    assert clk_droop_mv(record) == pytest.approx(droop_mv, abs=0.5)


# CLK edges 19 us apart leave a stretch shorter than the two 10 us guards
@pytest.mark.parametrize("apart_s, fails", [(19e-6, True), (21e-6, False)])
def test_clk_droop_of_crossings_closer_than_twice_the_guard(tmp_path, apart_s, fails):
    record = clock(tmp_path, [1e-3, 1e-3 + apart_s, 2e-3], 3e-3)
    if fails:
        with pytest.raises(RecordError, match="under twice the guard"):
            clk_droop_mv(record)
    else:
        assert clk_droop_mv(record) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("clk_times", [[1e-3, 1.7e-3, 3.5e-3], [1e-3, 2.8e-3, 3.5e-3]])
def test_clk_span_picks_the_shorter_interval(tmp_path, clk_times):
    record = clock(tmp_path, clk_times, 4e-3)
    assert clk_span_ms(record) == pytest.approx(0.7, abs=1e-4)


def test_clk_span_needs_two_crossings(tmp_path):
    record = clock(tmp_path, [1e-3], 3e-3)
    with pytest.raises(RecordError, match="1 times"):
        clk_span_ms(record)


# ----------------------------------------------------------------------------
# Dead time against PULSE gates on the real switches (tt, 27 C)
# ----------------------------------------------------------------------------
GAPS_S = [20e-9, -20e-9]


@pytest.fixture(scope="module")
def pulse_rows(tmp_path_factory):
    return simulate(STUDY, "deadtime_pulse", tmp_path_factory.mktemp("deadtime"), corner="tt",
                    schematic=True, samples=0, at={"gap": GAPS_S}, jobs=2)


@pytest.mark.parametrize("gap_s", GAPS_S)
def test_deadtime_against_pulse_gates(pulse_rows, gap_s):
    found = pick(pulse_rows, "pulse_deadtime", "ns", "schematic").value(Where.of("tt", gap=gap_s))
    print(f"PULSE gap {1e9 * gap_s:+.0f} ns: deadtime_ns {found:+.3f}")
    assert found == pytest.approx(1e9 * gap_s, abs=1.0)


def test_clock_figures_of_the_pulse_deck(pulse_rows):
    where = Where.of("tt", gap=GAPS_S[0])
    assert pick(pulse_rows, "pulse_clk_edges", "count", "schematic").value(where) == 2
    assert pick(pulse_rows, "pulse_clk_span", "ms", "schematic").value(where) == \
        pytest.approx(2.5, abs=1e-3)


def test_gate_edge_of_the_pulse_deck(pulse_rows):
    # the PULSE edges are 10 ns, so 10 % to 90 % takes 8 ns
    for gap_s in GAPS_S:
        found = pick(pulse_rows, "pulse_gate_edge", "ns", "schematic").value(Where.of("tt", gap=gap_s))
        assert found == pytest.approx(8.0, abs=1.0)


# ----------------------------------------------------------------------------
# Gate transitions
# ----------------------------------------------------------------------------
def slewed(tmp_path, pclk_ns, nclk_ns):
    """One CLK rise: NCLK falls over nclk_ns, then PCLK falls over pclk_ns."""
    start = 300e-6
    clk = toggles([start], False)
    nclk = [(0.0, 1.0), (start, 1.0), (start + nclk_ns * 1e-9, 0.0)]
    later = start + 200e-9
    pclk = [(0.0, 1.0), (later, 1.0), (later + pclk_ns * 1e-9, 0.0)]
    return record_of(write(tmp_path / "ctrl.dat", clk, pclk, nclk))


@pytest.mark.parametrize("slopes", [(50.0, 20.0), (20.0, 50.0)])
def test_gate_edge_is_the_slower_gate(tmp_path, slopes):
    # 10 % to 90 % of a linear full-swing edge is 0.8 of it
    assert gate_edge_ns(slewed(tmp_path, *slopes)) == pytest.approx(40.0, abs=0.5)


def stalled_rise(tmp_path, top):
    """PCLK falls cleanly on a CLK rise, then rises only to top x VDD on the
    CLK fall, over 20 ns."""
    clk = toggles([300e-6, 600e-6], False)
    pclk = [(0.0, 1.0), (300e-6, 1.0), (300e-6 + 20e-9, 0.0), (600e-6, 0.0),
            (600e-6 + 20e-9, top)]
    return record_of(write(tmp_path / "ctrl.dat", clk, pclk, [(0.0, 1.0)]))


def test_gate_edge_that_stops_short_of_90_percent_fails(tmp_path):
    with pytest.raises(RecordError, match="pclk starts a 10 % to 90 % transition at 0.0006"):
        gate_edge_ns(stalled_rise(tmp_path, 0.9 - 1e-3))


def test_gate_edge_just_past_90_percent_counts(tmp_path):
    # the rise passes 10 % at 2.2 ns and 90 % at 19.8 ns of its 20 ns
    found = gate_edge_ns(stalled_rise(tmp_path, 0.9 + 1e-3))
    assert found == pytest.approx(17.6, abs=0.2)


def test_gate_edge_needs_a_full_transition(tmp_path):
    start = 300e-6
    clk = toggles([start], False)
    stalled = [(0.0, 1.0), (start, 1.0), (start + 20e-9, 0.1 + 1e-3)]
    record = record_of(write(tmp_path / "ctrl.dat", clk, [(0.0, 1.0)], stalled))
    with pytest.raises(RecordError, match="10 % to 90 %"):
        gate_edge_ns(record)



# ----------------------------------------------------------------------------
# CLK lead on the current reversals
# ----------------------------------------------------------------------------
HEADER = ("* Record time 0 lies {phase} ms into the positive half cycle of the\n"
          "* source current 45 uA sin(2 pi 200 Hz t), and each record lasts one\n"
          "* period of {period} ms.  A sits at VSS until 1.905 ms and at VRECT until 4.405 ms.\n")
STOP_S   = 5.3e-3       # the last period starts at 0.3 ms
REVERSE  = (0.3e-3 + 1.9e-3, 0.3e-3 + 4.4e-3)


def include(tmp_path, phase="0.6", period="5"):
    path = tmp_path / "gate_records.inc"
    path.write_text(HEADER.format(phase=phase, period=period))
    return path


def led(tmp_path, rise_lead, fall_lead, extra=()):
    """CLK rising rise_lead before the first reversal and falling fall_lead
    before the second; CLK passes mid-rail 5 ns into its 10 ns edge."""
    clk_times = sorted([REVERSE[0] - rise_lead - 5e-9, REVERSE[1] - fall_lead - 5e-9, *extra])
    return clock(tmp_path, clk_times, STOP_S)


def test_reversals_of_the_committed_records():
    # record time 0 lies 0.6 ms into the positive half of a 5 ms period
    assert reversals(INCLUDE) == pytest.approx((2.5e-3 - 0.6e-3, 5e-3 - 0.6e-3), abs=1e-12)


@pytest.mark.parametrize("leads", [(0.17e-3, 0.044e-3), (0.044e-3, 0.17e-3),
                                   (-0.02e-3, 0.09e-3)])
def test_clk_leads_of_known_edges(tmp_path, leads):
    found = clk_leads(led(tmp_path, *leads), include(tmp_path))
    assert found["rise"] == pytest.approx(leads[0], abs=1e-8)
    assert found["fall"] == pytest.approx(leads[1], abs=1e-8)


@pytest.mark.parametrize("leads, largest", [((0.17e-3, 0.044e-3), 0.17),
                                            ((0.044e-3, 0.17e-3), 0.17),
                                            ((0.03e-3, -0.08e-3), -0.08),
                                            ((-0.08e-3, 0.03e-3), -0.08)])
def test_clk_lead_is_the_edge_farthest_from_its_reversal(tmp_path, monkeypatch, leads, largest):
    monkeypatch.setattr("benches.ctrl_post.INCLUDE", include(tmp_path))
    assert clk_lead_ms(led(tmp_path, *leads)) == pytest.approx(largest, abs=1e-5)


def test_swapped_clk_edges_show_as_half_a_period(tmp_path):
    # CLK falls where it should rise and rises where it should fall
    clk = toggles([REVERSE[0] - 0.1e-3, REVERSE[1] - 0.1e-3], True)
    _, pclk, nclk = gates([1e-3], [20e-9])
    record = record_of(write(tmp_path / "ctrl.dat", clk, pclk, nclk, stop=STOP_S, step=5e-6))
    found = clk_leads(record, include(tmp_path))
    assert found["rise"] == pytest.approx(0.1e-3 - 2.5e-3, abs=1e-7)
    assert found["fall"] == pytest.approx(0.1e-3 + 2.5e-3, abs=1e-7)


@pytest.mark.parametrize("extra, message", [
    ((3e-3, 3.2e-3), "rises 2 times and falls 2 times"),
    ((), None),
])
def test_clk_lead_needs_one_edge_each_way(tmp_path, extra, message):
    record = led(tmp_path, 0.1e-3, 0.1e-3, extra)
    if message:
        with pytest.raises(RecordError, match=message):
            clk_leads(record, include(tmp_path))
    else:
        assert clk_leads(record, include(tmp_path))["rise"] == pytest.approx(0.1e-3, abs=1e-8)


def test_clk_lead_without_a_falling_edge_fails(tmp_path):
    record = clock(tmp_path, [REVERSE[0] - 0.1e-3], STOP_S)
    with pytest.raises(RecordError, match="rises 1 times and falls 0 times"):
        clk_leads(record, include(tmp_path))


@pytest.mark.parametrize("extra_s, fails", [(-10e-6, True), (10e-6, False)])
def test_clk_lead_needs_one_period_after_settling(tmp_path, extra_s, fails):
    stop = RAMP_S + PERIOD_S + extra_s
    reverse = (stop - PERIOD_S + 1.9e-3, stop - PERIOD_S + 4.4e-3)
    record = clock(tmp_path, [reverse[0] - 0.1e-3, reverse[1] - 0.1e-3], stop)
    if fails:
        with pytest.raises(RecordError, match="under one period"):
            clk_leads(record, include(tmp_path))
    else:
        assert clk_leads(record, include(tmp_path))["fall"] == pytest.approx(0.1e-3, abs=1e-7)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("* Record time 0 lies somewhere in the cycle.\n", "does not say where"),
    (HEADER.format(phase="0.6x", period="5"), "does not give numbers"),
    (HEADER.format(phase="nan", period="5"), "does not lie in the positive half"),
    (HEADER.format(phase="2.5", period="5"), "does not lie in the positive half"),
    (HEADER.format(phase="0.6", period="4"), "not 5 ms"),
])
def test_garbled_include_header_fails(tmp_path, text, message):
    path = tmp_path / "gate_records.inc"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        reversals(path)


def test_phase_just_inside_the_positive_half_reads(tmp_path):
    assert reversals(include(tmp_path, phase="2.499"))[0] == pytest.approx(1e-6, abs=1e-12)


# ----------------------------------------------------------------------------
# CLK lead against the deck's own CLK crossings (tt, 27 C, 1.4 V)
# ----------------------------------------------------------------------------
CONFIG = ROOT / "signoff" / "pzrect.toml"


@pytest.fixture(scope="module")
def ctrl_rows(tmp_path_factory):
    return simulate(CONFIG, "ctrl", tmp_path_factory.mktemp("ctrl"), corner="tt", schematic=True,
                    samples=0, at={"vdd": [1.4], "temp": [27]}, jobs=2)


def test_clk_lead_against_the_deck_crossings(ctrl_rows):
    where = Where.of("tt", temp=27, vdd=1.4)
    rise_ms = 1e3 * pick(ctrl_rows, "ctrl_rise_time", "s", "schematic").value(where)
    fall_ms = 1e3 * pick(ctrl_rows, "ctrl_fall_time", "s", "schematic").value(where)
    leads = {edge: pick(ctrl_rows, f"ctrl_lead_{edge}", "ms", "schematic").value(where)
             for edge in ("rise", "fall")}
    lead = pick(ctrl_rows, "ctrl_lead", "ms", "schematic").value(where)
    print(f"CLK rises at {rise_ms:.4f} ms and falls at {fall_ms:.4f} ms; "
          f"ctrl_post leads {leads['rise']:.4f} ms and {leads['fall']:.4f} ms")

    # the current reverses 2.5 ms and 5 ms into the cycle, 0.6 ms after record time 0
    assert leads["rise"] == pytest.approx(2.5 - 0.6 - rise_ms, abs=1e-3)
    assert leads["fall"] == pytest.approx(5.0 - 0.6 - fall_ms, abs=1e-3)
    assert lead == max(leads.values(), key=abs)
