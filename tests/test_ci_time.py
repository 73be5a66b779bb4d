# ============================================================================
# test_ci_time.py   Tests of the CI-time logs, judgement and report
# ============================================================================

import json
import math

import pytest

from benches.signoff_sim import Where
from mamris.study import ci_time
from mamris.study.ci_time import (REPLAY, STAGES, CiTimeError, Plan, Row, Step, expected_values, judge, largest, make_configs, ordered,
                                  parse_timing, pick_cpus, plan, read_log, read_report,
                                  read_values, report, report_text, sim_options, step_problems,
                                  timing_line, within_limit)

COMMIT = "a442d74" + "0" * 33
OTHER  = "202cb36" + "0" * 33
LINE   = "ci-time: exit 0, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7"

CHECK = Step("check", ("signoff", "run", "signoff/x.toml", "--only", "drc"), "run.x.drc.log",
             check="drc", config="signoff/x.toml")
BENCH = Step("bench", ("signoff", "sim", "signoff/x.toml", "amp", "--samples", "0"),
             "sim.x.amp.log", config="signoff/x.toml")


def log_text(body="", line=LINE, commit=COMMIT):
    return (f"ci-time: commit {commit}\n"
            f"ci-time: taskset -c 6,7 make test in /clone, HOME /tmp/home, CI=true\n"
            f"{body}{line}\n")


def write_log(folder, name, body="", line=LINE, commit=COMMIT):
    path = folder / name
    path.write_text(log_text(body, line, commit))
    return path


def timing(wall, cpu, exit_code=0, cpus="6,7"):
    user = cpu - 1.0
    return (f"ci-time: exit {exit_code}, wall {wall:.2f} s, cpu {cpu:.2f} s "
            f"(user {user:.2f} s, system 1.00 s), cpus {cpus}")


# ----------------------------------------------------------------------------
# Timing lines
# ----------------------------------------------------------------------------
def test_timing_is_read(tmp_path):
    log = read_log(write_log(tmp_path, "step.log", "some output\n"))
    assert log.commit == COMMIT
    assert (log.timing.exit, log.timing.wall, log.timing.cpu) == (0, 10.0, 15.0)
    assert (log.timing.user, log.timing.system, log.timing.cpus) == (13.0, 2.0, "6,7")
    assert "some output" in log.text


def test_written_line_reads_back():
    line = timing_line(1, 12.345, 10.0, 1.5, [6, 7])
    parsed = parse_timing(line, "test")
    assert (parsed.exit, parsed.wall, parsed.cpu, parsed.cpus) == (1, pytest.approx(12.35), 11.5, "6,7")


def test_missing_log_fails(tmp_path):
    with pytest.raises(CiTimeError, match="missing"):
        read_log(tmp_path / "make_test.log")


@pytest.mark.parametrize("text", [
    "",
    f"ci-time: commit {COMMIT}\nmake: *** [Makefile:25: test] Interrupt\n",
    f"ci-time: commit {COMMIT}\n{LINE}\nmore output after the timing line\n",
])
def test_missing_timing_line_fails(tmp_path, text):
    path = tmp_path / "step.log"
    path.write_text(text)
    with pytest.raises(CiTimeError, match="no timing line|no 'ci-time: commit'"):
        read_log(path)


def test_timing_line_without_output_before_it_is_still_missing(tmp_path):
    path = tmp_path / "step.log"
    path.write_text(f"ci-time: commit {COMMIT}\noutput cut off")
    with pytest.raises(CiTimeError, match="no timing line"):
        read_log(path)


@pytest.mark.parametrize("line", [
    "ci-time: exit 0, wall 10 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
    "ci-time: exit 0, wall x.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
    "ci-time: exit 0, wall -10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
    "ci-time: exit 0, wall nan s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
    "ci-time: exit 0, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s)",
    "ci-time: exit 0, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6",
    "ci-time: exit 0, wall 10.00 s, cpu 15.00 s, cpus 6,7",
    "ci-time: exit zero, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
    "ci-time: exit 0, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,7 extra",
])
def test_garbled_timing_line_fails(tmp_path, line):
    with pytest.raises(CiTimeError, match="garbled"):
        read_log(write_log(tmp_path, "step.log", line=line))


@pytest.mark.parametrize("line, message", [
    ("ci-time: exit 0, wall 10.00 s, cpu 16.00 s (user 13.00 s, system 2.00 s), cpus 6,7",
     "not user"),
    ("ci-time: exit 0, wall 10.00 s, cpu 15.00 s (user 13.00 s, system 2.00 s), cpus 6,6",
     "not two CPUs"),
])
def test_inconsistent_timing_line_fails(tmp_path, line, message):
    with pytest.raises(CiTimeError, match=message):
        read_log(write_log(tmp_path, "step.log", line=line))


def test_cpu_up_to_two_cpus_of_wall_is_read():
    assert parse_timing(timing(10.0, 20.1), "test").cpu == pytest.approx(20.1)


def test_cpu_just_past_two_cpus_of_wall_fails():
    with pytest.raises(CiTimeError, match="more than 2 CPUs"):
        parse_timing(timing(10.0, 20.11), "test")


def test_log_without_commit_line_fails(tmp_path):
    path = tmp_path / "step.log"
    path.write_text(f"output\n{LINE}\n")
    with pytest.raises(CiTimeError, match="no 'ci-time: commit'"):
        read_log(path)


# ----------------------------------------------------------------------------
# Failed steps
# ----------------------------------------------------------------------------
def problems(tmp_path, step, body, exit_code=0, configs=("signoff/x.toml",)):
    log = read_log(write_log(tmp_path, "step.log", body, timing(10.0, 12.0, exit_code)))
    return step_problems(step, log, list(configs))


@pytest.mark.parametrize("step", [BENCH, STAGES[1]])
def test_plain_step_passes_on_exit_zero(tmp_path, step):
    assert problems(tmp_path, step, "done\n") == []


@pytest.mark.parametrize("exit_code", [2, -9])
def test_bench_fails_on_a_hard_exit(tmp_path, exit_code):
    assert problems(tmp_path, BENCH, "", exit_code) == [f"exited with {exit_code}"]


@pytest.mark.parametrize("exit_code", [1, 2, -9])
def test_stage_fails_on_nonzero_exit(tmp_path, exit_code):
    assert problems(tmp_path, STAGES[1], "", exit_code) == [f"exited with {exit_code}"]


@pytest.mark.parametrize("verdict", ["PARTIAL", "OPEN", "PASS"])
def test_check_passes_on_partial_open_or_pass(tmp_path, verdict):
    assert problems(tmp_path, CHECK, f"SIGNOFF {verdict} x (not signed off): 1 passed\n") == []


@pytest.mark.parametrize("verdict, exit_code", [("FAIL", 1), ("ERROR", 2), ("FAIL", 0)])
def test_check_fails_on_fail_or_error(tmp_path, verdict, exit_code):
    found = problems(tmp_path, CHECK, f"SIGNOFF {verdict} x (not signed off)\n", exit_code)
    assert f"ends in SIGNOFF {verdict}" in found
    assert (f"exited with {exit_code}" in found) == (exit_code != 0)


def test_check_without_verdict_fails(tmp_path):
    assert problems(tmp_path, CHECK, "drc ran\n") == ["0 sign-off verdicts, 1 expected"]


def test_replay_needs_a_verdict_per_configuration(tmp_path):
    body = "SIGNOFF OPEN x (not signed off)\n"
    assert problems(tmp_path, REPLAY, body) == []
    assert problems(tmp_path, REPLAY, body, configs=("signoff/x.toml", "signoff/y.toml")) \
        == ["1 sign-off verdicts, 2 expected"]


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR", "PARTIAL"])
def test_replay_fails_on_other_verdicts(tmp_path, verdict):
    body = f"SIGNOFF OPEN x\nSIGNOFF {verdict} y\n"
    found = problems(tmp_path, REPLAY, body, configs=("signoff/x.toml", "signoff/y.toml"))
    assert found == [f"ends in SIGNOFF {verdict}"]


# ----------------------------------------------------------------------------
# Limit, ordering and largest step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("wall, inside", [(3599.99, True), (3600.0, True), (3600.01, False)])
def test_limit(wall, inside):
    assert within_limit(wall) is inside


@pytest.mark.parametrize("wall", [math.nan, -1.0])
def test_limit_refuses_no_duration(wall):
    with pytest.raises(CiTimeError, match="no duration"):
        within_limit(wall)


def rows_of(*figures):
    return [Row(Step("stage", (name,), f"{name}.log"), wall, cpu) for name, wall, cpu in figures]


@pytest.mark.parametrize("figures", [
    [("short", 100.0, 5.0), ("long", 10.0, 9.0)],
    [("long", 10.0, 9.0), ("short", 100.0, 5.0)],
])
def test_rows_are_ordered_by_cpu_in_both_orders(figures):
    assert [row.step.text for row in ordered(rows_of(*figures))] == ["long", "short"]
    assert largest(rows_of(*figures)).step.text == "long"


def test_equal_cpu_is_ordered_by_command():
    figures = [("b", 1.0, 4.0), ("a", 2.0, 4.0)]
    assert [row.step.text for row in ordered(rows_of(*figures))] == ["a", "b"]
    assert [row.step.text for row in ordered(rows_of(*reversed(figures)))] == ["a", "b"]


def test_largest_of_nothing_fails():
    with pytest.raises(CiTimeError, match="no measured step"):
        largest([])


# ----------------------------------------------------------------------------
# Plan from a clone
# ----------------------------------------------------------------------------
LIMITS = """\
[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss"
process = "ss"

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 40

[[spec]]
name    = "gain_mismatch"
figure  = "amp.gain_db"
corners = ["tt"]
samples = 40
min     = 40

[[spec]]
name   = "ron"
figure = "switch.ron_ohm"
max    = 200
"""

CONFIG = """\
include = "signoff/x.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"
"""

REPORT = {
    "verdict": "OPEN",
    "not_run": [],
    "checks": {
        "lock":  {"status": "n/a",  "seconds": 0.0, "notes": ["there is no ../shared/lock, so nothing was compared"]},
        "drc":   {"status": "pass", "seconds": 5.4, "notes": []},
        "spec":  {"status": "open", "seconds": 3.5, "notes": []},
    },
}


def make_clone(folder, report=REPORT, configs="signoff/x.toml"):
    clone = folder / "clone"
    (clone / "signoff").mkdir(parents=True)
    (clone / "Makefile").write_text(f"CONFIGS := {configs}\n\nall:\n\t@echo all\n")
    (clone / "signoff" / "x.toml").write_text(CONFIG)
    (clone / "signoff" / "x.limits.toml").write_text(LIMITS)
    path = clone / "build" / "signoff" / "x" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(report))
    return clone


def test_plan_of_a_clone(tmp_path):
    found = plan(make_clone(tmp_path))
    assert found.configs == ["signoff/x.toml"]
    assert [step.text for step in found.steps] == [
        "make test", "make venv", "make views", ".venv/bin/python -m pytest -q tests", "make checks",
        "signoff run signoff/x.toml --only drc",
        "signoff run signoff/x.toml --only spec",
        "signoff sim signoff/x.toml amp --samples 0",
        "signoff sim signoff/x.toml amp --corner tt --samples 40",
    ]
    assert len({step.log for step in found.steps}) == len(found.steps)
    assert [(idle.check, idle.reason) for idle in found.idle] == [
        ("lock", "there is no ../shared/lock, so nothing was compared")]
    assert found.seconds[("signoff/x.toml", "drc")] == 5.4
    assert found.steps[-1].argv[-2:] == ["--out", "build/ci_time/sim.x.amp.corner.tt.samples.40"]
    assert found.clone == tmp_path / "clone"


def test_plan_without_replay_report_fails(tmp_path):
    clone = make_clone(tmp_path)
    (clone / "build" / "signoff" / "x" / "report.json").unlink()
    with pytest.raises(CiTimeError, match="did not finish its signoff run"):
        plan(clone)


def test_configs_follow_make(tmp_path):
    (tmp_path / "Makefile").write_text("CONFIGS := signoff/a.toml\nCONFIGS += signoff/b.toml\n")
    assert make_configs(tmp_path) == ["signoff/a.toml", "signoff/b.toml"]


def test_no_configs_fails(tmp_path):
    (tmp_path / "Makefile").write_text("CONFIGS :=\n")
    with pytest.raises(CiTimeError, match="sets no CONFIGS"):
        make_configs(tmp_path)


@pytest.mark.parametrize("rows, options", [
    ([], [("--samples", "0")]),
    ([{"name": "a"}], [("--samples", "0")]),
    ([{"name": "a", "corners": ["tt"], "samples": 40}], [("--corner", "tt", "--samples", "40")]),
    ([{"name": "a", "samples": 30}], [("--samples", "30")]),
    ([{"name": "a"}, {"name": "b", "corners": ["tt", "ss"], "samples": 40},
      {"name": "c", "corners": ["tt", "ss"], "samples": 40}],
     [("--samples", "0"), ("--corner", "tt,ss", "--samples", "40")]),
])
def test_sim_options(rows, options):
    assert sim_options(rows) == options


@pytest.mark.parametrize("samples", ["40", 4.0, -1, True])
def test_garbled_sample_count_fails(samples):
    with pytest.raises(CiTimeError, match="not a whole number"):
        sim_options([{"name": "a", "samples": samples}])


# ----------------------------------------------------------------------------
# signoff's report.json
# ----------------------------------------------------------------------------
def test_report_is_read(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(REPORT))
    assert read_report(path)["drc"]["seconds"] == 5.4


def test_missing_report_fails(tmp_path):
    with pytest.raises(CiTimeError, match="missing"):
        read_report(tmp_path / "report.json")


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    ("[]", "holds no checks"),
    ('{"checks": {}}', "holds no checks"),
    ('{"checks": {"drc": {"status": "pass", "seconds": 1}}, "not_run": ["lvs"]}', "left out lvs"),
    ('{"checks": {"drc": {"status": "pass", "seconds": "5"}}}', "seconds '5'"),
    ('{"checks": {"drc": {"status": "pass", "seconds": -1}}}', "seconds '-1'"),
    ('{"checks": {"drc": {"status": "pass", "seconds": NaN}}}', "seconds 'nan'"),
    ('{"checks": {"drc": {"status": "pass"}}}', "seconds 'None'"),
    ('{"checks": {"drc": {"seconds": 1.0}}}', "no status"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(CiTimeError, match=message):
        read_report(path)


# ----------------------------------------------------------------------------
# Whole judgement from logs
# ----------------------------------------------------------------------------
def write_logs(folder, plan_, replay_wall=75.0):
    logs = folder / "logs"
    logs.mkdir(exist_ok=True)
    for index, step in enumerate(plan_.steps):
        body = ""
        if step.kind == "replay":
            body = "SIGNOFF OPEN x (not signed off)\n"
        elif step.kind == "check":
            body = "SIGNOFF PARTIAL x (not signed off)\n"
        wall = replay_wall if step.kind == "replay" else 1.0 + index
        write_log(logs, step.log, body, timing(wall, 1.5 * wall))
    return logs


def test_good_logs_pass(tmp_path, capsys):
    plan_ = plan(make_clone(tmp_path))
    write_logs(tmp_path, plan_)
    assert report(tmp_path)
    output = capsys.readouterr().out
    assert output.splitlines()[-1] == "ci-time: PASS make test 75.0 s of 3600 s on CPUs 6,7"

    text = (tmp_path / "report.rst").read_text()
    assert "at commit a442d74" in text
    assert text.index("--only spec``") < text.index("--only drc``")
    assert "there is no ../shared/lock" in text
    assert "``signoff sim signoff/x.toml amp --corner tt --samples 40``" in text
    assert "--out" not in text


@pytest.mark.parametrize("wall, passed", [(3599.99, True), (3600.01, False)])
def test_replay_against_the_limit(tmp_path, capsys, wall, passed):
    plan_ = plan(make_clone(tmp_path))
    write_logs(tmp_path, plan_, replay_wall=wall)
    assert report(tmp_path) is passed
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("ci-time: PASS" if passed else "ci-time: FAIL")


def test_missing_step_log_fails(tmp_path, capsys):
    plan_ = plan(make_clone(tmp_path))
    logs = write_logs(tmp_path, plan_)
    (logs / "run.x.spec.log").unlink()
    assert not report(tmp_path)
    output = capsys.readouterr().out
    assert "run.x.spec.log is missing" in output
    assert output.splitlines()[-1].startswith("ci-time: FAIL")


def test_garbled_step_log_fails(tmp_path):
    plan_ = plan(make_clone(tmp_path))
    logs = write_logs(tmp_path, plan_)
    write_log(logs, "make_test.log", "SIGNOFF OPEN x\n", LINE.replace("10.00", "ten"))
    result = judge(plan_, logs)
    assert not result.passed
    assert result.replay is None
    assert any("garbled" in problem for problem in result.problems)


def test_failed_check_fails_the_run(tmp_path):
    plan_ = plan(make_clone(tmp_path))
    logs = write_logs(tmp_path, plan_)
    write_log(logs, "run.x.drc.log", "SIGNOFF FAIL x\n", timing(3.0, 4.0, exit_code=1))
    result = judge(plan_, logs)
    assert not result.passed
    assert [problem.split(" (log")[0] for problem in result.problems] == [
        "signoff run signoff/x.toml --only drc: exited with 1",
        "signoff run signoff/x.toml --only drc: ends in SIGNOFF FAIL"]


def test_logs_of_another_commit_fail(tmp_path):
    plan_ = plan(make_clone(tmp_path))
    logs = write_logs(tmp_path, plan_)
    write_log(logs, "stage.views.log", "", timing(3.0, 4.0), commit=OTHER)
    result = judge(plan_, logs)
    assert any("commit 202cb36" in problem for problem in result.problems)


def test_logs_of_other_cpus_fail(tmp_path):
    plan_ = plan(make_clone(tmp_path))
    logs = write_logs(tmp_path, plan_)
    write_log(logs, "stage.views.log", "", timing(3.0, 4.0, cpus="0,1"))
    result = judge(plan_, logs)
    assert any("cpus 0,1" in problem for problem in result.problems)


def test_missing_clone_fails(tmp_path, capsys):
    (tmp_path / "logs").mkdir()
    assert not report(tmp_path)
    assert capsys.readouterr().out.splitlines()[-1].startswith("ci-time: FAIL make test no figure")


def test_report_text_with_nothing_measured():
    result = judge(Plan(["signoff/x.toml"], [REPLAY]), "/nonexistent")
    assert not result.passed
    assert "unknown" in report_text(Plan(["signoff/x.toml"]), result)


# ----------------------------------------------------------------------------
# CPUs and folder
# ----------------------------------------------------------------------------
def test_two_cpus_are_picked():
    assert pick_cpus({0, 1, 2, 3, 4, 5, 6, 7}) == [6, 7]
    assert pick_cpus({3, 1}) == [1, 3]


def test_one_cpu_is_not_enough():
    with pytest.raises(CiTimeError, match="2 are needed"):
        pick_cpus({3})


def test_replay_refuses_a_folder_outside_build(tmp_path):
    with pytest.raises(CiTimeError, match="outside"):
        ci_time.replay(tmp_path)


# ----------------------------------------------------------------------------
# Bench runs that exit 1
# ----------------------------------------------------------------------------
def bench_steps(tmp_path):
    clone = make_clone(tmp_path)
    steps = [step for step in plan(clone).steps if step.kind == "bench"]
    assert [step.text for step in steps] == ["signoff sim signoff/x.toml amp --samples 0",
                                             "signoff sim signoff/x.toml amp --corner tt --samples 40"]
    return clone, steps


def write_values(clone, step, lines=None, leave_out=()):
    if lines is None:
        lines = ["row,where,value,unit,netlist"] + [
            f"{row},{str(condition)},41.5,dB,schematic"
            for row, condition in step.values if (row, condition) not in leave_out]
    path = clone / step.out / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_problems(tmp_path, clone, step, exit_code=1):
    log = read_log(write_log(tmp_path, "bench.log", "row gain, missed\n",
                             timing(10.0, 12.0, exit_code)))
    return step_problems(step, log, ["signoff/x.toml"], clone)


def test_bench_rows_follow_corners_and_samples(tmp_path):
    _, (nominal, sampled) = bench_steps(tmp_path)
    assert [(row, str(condition)) for row, condition in nominal.values] == [
        ("gain", "tt"), ("gain", "ss")]
    assert len(sampled.values) == 40
    assert str(sampled.values[0][1]) == "tt sample 1"
    assert str(sampled.values[-1][1]) == "tt sample 40"


def test_exit_1_with_every_row_passes(tmp_path):
    # signoff sim exits 1 when a row misses its limit or is not measured
    clone, steps = bench_steps(tmp_path)
    for step in steps:
        write_values(clone, step)
        assert bench_problems(tmp_path, clone, step) == []


def test_exit_1_with_a_row_missing_fails(tmp_path):
    clone, (_, sampled) = bench_steps(tmp_path)
    write_values(clone, sampled, leave_out=[sampled.values[-1]])
    assert bench_problems(tmp_path, clone, sampled) == [
        "exited with 1, and values.csv lacks 1 of 40 row values, the first gain_mismatch at "
        "tt sample 40"]


def test_exit_1_with_a_corner_missing_fails(tmp_path):
    clone, (nominal, _) = bench_steps(tmp_path)
    write_values(clone, nominal, leave_out=[nominal.values[1]])
    assert bench_problems(tmp_path, clone, nominal) == [
        "exited with 1, and values.csv lacks 1 of 2 row values, the first gain at ss"]


def test_exit_1_without_values_fails(tmp_path):
    clone, (nominal, _) = bench_steps(tmp_path)
    (found,) = bench_problems(tmp_path, clone, nominal)
    assert found.startswith("exited with 1, and its values could not be read: ")
    assert found.endswith("sim.x.amp.samples.0/spec/values.csv is missing")


@pytest.mark.parametrize("lines, message", [
    ([], "first line is not"),
    (["row;where;value;unit;netlist", "gain;tt;41.5;dB;schematic"], "first line is not"),
    (["row,where,value,unit,netlist", "gain,tt,41.5,dB"], "expected 5 filled fields"),
    (["row,where,value,unit,netlist", "gain,tt,,dB,schematic"], "expected 5 filled fields"),
    (["row,where,value,unit,netlist", "gain,,41.5,dB,schematic"], "expected 5 filled fields"),
    (["row,where,value,unit,netlist", "gain,tt,high,dB,schematic"], "'high' is not a number"),
    (["row,where,value,unit,netlist", "gain,tt,nan,dB,schematic"], "not a finite number"),
    (["row,where,value,unit,netlist", "gain,vdd=1.2,41.5,dB,schematic"], "no corner"),
    (["row,where,value,unit,netlist", "gain,tt sample x,41.5,dB,schematic"], "not a whole number"),
    (["row,where,value,unit,netlist", "gain,tt vdd,41.5,dB,schematic"], "unexpected 'vdd'"),
    (["row,where,value,unit,netlist", "gain,tt vdd=1 vdd=2,41.5,dB,schematic"],
     "not a new NAME=number"),
])
def test_exit_1_with_garbled_values_fails(tmp_path, lines, message):
    clone, (nominal, _) = bench_steps(tmp_path)
    path = write_values(clone, nominal, lines)
    (found,) = bench_problems(tmp_path, clone, nominal)
    assert found.startswith("exited with 1, and its values could not be read: ")
    assert message in found
    with pytest.raises(CiTimeError, match=message):
        read_values(path)


def test_exit_1_of_a_bench_without_rows_fails(tmp_path):
    step = Step("bench", ("signoff", "sim", "signoff/x.toml", "amp", "--samples", "0"),
                "bench.log", config="signoff/x.toml", out="build/ci_time/bench")
    assert bench_problems(tmp_path, tmp_path, step) == [
        "exited with 1, and the bench has no rows that could leave a value open"]


@pytest.mark.parametrize("exit_code, found", [(0, []), (2, ["exited with 2"])])
def test_other_exits_do_not_read_values(tmp_path, exit_code, found):
    clone, (nominal, _) = bench_steps(tmp_path)
    assert bench_problems(tmp_path, clone, nominal, exit_code) == found


def test_judge_reads_values_in_the_clone(tmp_path):
    clone = make_clone(tmp_path)
    plan_ = plan(clone)
    logs = write_logs(tmp_path, plan_)
    sampled = plan_.steps[-1]
    write_log(logs, sampled.log, "", timing(3.0, 4.0, exit_code=1))
    assert any("values.csv is missing" in problem for problem in judge(plan_, logs).problems)
    write_values(clone, sampled)
    assert judge(plan_, logs).passed


ROWS = [{"name": "eff", "at": {"rl": ["80k", "100k"], "vdd": 1.2}},
        {"name": "eff_mismatch", "at": {"rl": "100k"}, "corners": ["tt"], "samples": 3}]
CORNERS = {"corner": [{"name": "ss_hot", "process": "ss"}, {"name": "typ", "process": "tt"}]}


def test_conditions_read_as_signoff_writes_them(tmp_path):
    data = {"corner": [{"name": "tt", "process": "tt"}, {"name": "ss_hot", "process": "ss"}]}
    nominal = expected_values("x.toml", data, ROWS, ("--samples", "0"))
    assert [str(condition) for _, condition in nominal] == [
        "tt rl=80000 vdd=1.2", "tt rl=100000 vdd=1.2",
        "ss_hot rl=80000 vdd=1.2", "ss_hot rl=100000 vdd=1.2"]
    sampled = expected_values("x.toml", data, ROWS, ("--corner", "tt", "--samples", "3"))
    assert [str(condition) for _, condition in sampled] == [
        "tt rl=100000 sample 1", "tt rl=100000 sample 2", "tt rl=100000 sample 3"]

    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "eff,tt vdd=1.20 rl=100k,80.1,%,schematic\n"
                    "eff_mismatch,tt rl=1e5 sample 2,79.0,%,schematic\n")
    assert read_values(path) == {nominal[1], sampled[1]}


def test_configuration_without_corners_fails():
    with pytest.raises(CiTimeError, match="names no corners"):
        expected_values("x.toml", {}, ROWS, ("--samples", "0"))


def test_sampled_row_without_corners_runs_at_the_typical_corner():
    rows = [{"name": "vos", "samples": 2}]
    found = expected_values("x.toml", CORNERS, rows, ("--samples", "2"))
    assert [str(condition) for _, condition in found] == ["typ sample 1",
                                                                     "typ sample 2"]
    with pytest.raises(CiTimeError, match="no corner has process tt"):
        expected_values("x.toml", {"corner": CORNERS["corner"][:1]}, rows, ("--samples", "2"))


def test_row_without_unit_is_read(tmp_path):
    # signoff leaves the unit empty for a row that names none, as ctrl_edges
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nctrl_edges,tt vdd=1.4,2.0,,schematic\n")
    assert read_values(path) == {("ctrl_edges", Where.of("tt", vdd=1.4))}
