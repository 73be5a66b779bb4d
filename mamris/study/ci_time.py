# ============================================================================
# ci_time.py   Two-CPU replay of make test, time per step
# ============================================================================

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from benches.signoff_sim import SimError, Where
from benches.signoff_sim import read_values as read_sim_values

ROOT   = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "ci_time"

LIMIT_S = 3600.0
CPUS    = 2

# rusage counts in clock ticks, so a step may show slightly more CPU than two
# CPUs can give in its wall time.
SLACK_S = 0.1

ENVIRONMENT = ("PDK_ROOT", "PDK", "KLAYOUT_PATH")
FINE        = {"replay": ("PASS", "OPEN"), "check": ("PASS", "OPEN", "PARTIAL")}

VALUES  = ("spec", "values.csv")

TIMING = re.compile(r"ci-time: exit (?P<exit>-?\d+), wall (?P<wall>\d+\.\d\d) s, "
                    r"cpu (?P<cpu>\d+\.\d\d) s \(user (?P<user>\d+\.\d\d) s, "
                    r"system (?P<system>\d+\.\d\d) s\), cpus (?P<cpus>\d+,\d+)")
COMMIT  = re.compile(r"ci-time: commit ([0-9a-f]{40})")
VERDICT = re.compile(r"^SIGNOFF ([A-Z]+)\b", re.MULTILINE)


class CiTimeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Step:
    kind:    str                # replay, stage, check or bench
    command: tuple
    log:     str
    check:   str | None = None
    config:  str | None = None
    out:     str | None = None
    fresh:   tuple = ()         # removed from the clone before the step
    values:  tuple = ()         # (row, condition) that a bench run must leave in values.csv

    @property
    def text(self):
        return " ".join(self.command)

    @property
    def argv(self):
        return list(self.command) + (["--out", self.out] if self.out else [])


@dataclass(frozen=True)
class Idle:
    config: str
    check:  str
    reason: str


@dataclass
class Plan:
    configs: list
    steps:   list = field(default_factory=list)
    idle:    list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)     # (config, check): wall s in the replay
    clone:   Path | None = None


REPLAY = Step("replay", ("make", "test"), "make_test.log")
STAGES = [
    Step("stage", ("make", "venv"), "stage.venv.log", fresh=(".venv",)),
    Step("stage", ("make", "views"), "stage.views.log"),
    Step("stage", (".venv/bin/python", "-m", "pytest", "-q", "tests"), "stage.pytest.log"),
    Step("stage", ("make", "checks"), "stage.checks.log"),
]


def slug(*words):
    return ".".join(re.sub(r"\W+", "_", str(word)).strip("_") for word in words)


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def make_configs(clone):
    """CONFIGS as the clone's Makefile sets it."""
    if not (Path(clone) / "Makefile").is_file():
        raise CiTimeError(f"{clone} holds no Makefile, so there is no clone to read")
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "--eval", "ci-time-configs: ; @echo $(CONFIGS)",
         "ci-time-configs"],
        cwd=clone, env=without_make(os.environ), capture_output=True, text=True)
    if result.returncode != 0:
        raise CiTimeError(f"make could not print CONFIGS in {clone}: {result.stderr.strip()}")
    configs = result.stdout.split()
    if not configs:
        raise CiTimeError(f"the Makefile in {clone} sets no CONFIGS")
    return configs


def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CiTimeError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CiTimeError(f"{path}: {error}") from None


def read_config(clone, config):
    """Configuration with its included files, lists of tables joined."""
    data = read_toml(Path(clone) / config)
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        extra = read_config(clone, include)
        for key in ("bench", "spec", "corner"):
            data[key] = data.get(key, []) + extra.get(key, [])
    return data


def config_name(config, data):
    name = str(data.get("name", Path(config).stem))
    for key, value in data.get("vars", {}).items():
        name = name.replace("${" + key + "}", str(value)).replace("$" + key, str(value))
    if "$" in name:
        raise CiTimeError(f"{config}: name '{name}' names a variable that [vars] lacks")
    return name


def sim_options(rows):
    """signoff sim options that cover the corners and samples of a bench's rows."""
    options = []
    if not rows or any(not row.get("samples") for row in rows):
        options.append(("--samples", "0"))
    for row in rows:
        if not row.get("samples"):
            continue
        samples = row["samples"]
        if not isinstance(samples, int) or isinstance(samples, bool) or samples < 0:
            raise CiTimeError(f"row {row.get('name')}: samples '{samples}' is not a whole number")
        corners = row.get("corners") or []
        choice = (("--corner", ",".join(corners)) if corners else ()) + ("--samples", str(samples))
        if choice not in options:
            options.append(choice)
    return options


def bench_steps(clone, config, data):
    name = config_name(config, data)
    steps = []
    for bench in data.get("bench", []):
        bench_name = bench.get("name")
        if not bench_name:
            raise CiTimeError(f"{config}: a [[bench]] has no name")
        rows = [row for row in data.get("spec", [])
                if str(row.get("figure", "")).split(".")[0] == bench_name]
        for options in sim_options(rows):
            label = slug("sim", name, bench_name, *options)
            command = ("signoff", "sim", config, bench_name, *options)
            values = expected_values(config, data, rows, options)
            steps.append(Step("bench", command, label + ".log", config=config,
                              out=f"build/ci_time/{label}", values=values))
    return steps


# ----------------------------------------------------------------------------
# Values that a bench run must leave
# ----------------------------------------------------------------------------
def combinations(row):
    """Every combination of a row's at values, each sorted by name."""
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise CiTimeError(f"row {row.get('name')}: at is not a table")
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    for name, values in zip(names, choices):
        if not values:
            raise CiTimeError(f"row {row.get('name')}: at {name} lists no value")
    return [dict(zip(names, combo)) for combo in itertools.product(*choices)]


def expected_values(config, data, rows, options):
    """(row, condition) pairs that one signoff sim run of a bench is asked for.

    --samples 0 runs every row without samples at its own corners or every
    corner of the configuration.  --samples N runs the sampled rows of that
    count for samples 1 to N, at the corners that --corner names, else at
    their own corners, else at the typical corner (process tt).
    """
    corners = data.get("corner", [])
    everywhere = [corner.get("name") for corner in corners]
    if not everywhere or not all(isinstance(name, str) and name for name in everywhere):
        raise CiTimeError(f"{config}: the configuration names no corners")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"][:1]
    settings = dict(zip(options[0::2], options[1::2]))
    samples = int(settings["--samples"])
    chosen = settings["--corner"].split(",") if "--corner" in settings else None

    found = []
    for row in rows:
        count = row.get("samples") or 0
        if count != samples:
            continue
        where = chosen or row.get("corners") or (typical if samples else everywhere)
        if not where:
            raise CiTimeError(f"{config}: row {row.get('name')} is sampled at the typical "
                              f"corner, and no corner has process tt")
        draws = list(range(1, samples + 1)) if samples else [None]
        for corner, at, sample in itertools.product(where, combinations(row), draws):
            try:
                condition = Where.of(corner, sample, **at)
            except ValueError as error:
                raise CiTimeError(f"{config}: row {row.get('name')}: {error}") from None
            found.append((str(row.get("name")), condition))
    return tuple(found)


def read_values(path):
    """(row, condition) pairs of a values.csv."""
    try:
        rows = read_sim_values(path)
    except SimError as error:
        raise CiTimeError(str(error)) from None
    return {(name, where) for name, row in rows.items() for where in row.values}


def missing_values(step, clone):
    """Expected values of a bench step that its values.csv lacks, in plan order."""
    if clone is None or step.out is None:
        raise CiTimeError(f"{step.text}: no clone or output folder to read values.csv from")
    found = read_values(Path(clone) / step.out / Path(*VALUES))
    return [(row, condition) for row, condition in step.values if (row, condition) not in found]


# ----------------------------------------------------------------------------
# signoff's report of the replay
# ----------------------------------------------------------------------------
def read_report(path):
    """Checks of a full signoff run: status, wall seconds and notes by name."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CiTimeError(f"{path} is missing, so the replay did not finish its signoff run") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CiTimeError(f"{path} is not JSON ({error})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise CiTimeError(f"{path} holds no checks")
    if report.get("not_run"):
        raise CiTimeError(f"{path}: the replay's run left out {', '.join(report['not_run'])}")

    for check, entry in checks.items():
        seconds = entry.get("seconds") if isinstance(entry, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not math.isfinite(seconds) or seconds < 0:
            raise CiTimeError(f"{path}: check {check} has seconds '{seconds}'")
        if not isinstance(entry.get("status"), str):
            raise CiTimeError(f"{path}: check {check} has no status")
    return checks


def plan(clone):
    """Every step of a ci-time run, from the clone's Makefile, configurations and replay report."""
    clone = Path(clone)
    result = Plan(make_configs(clone), clone=clone)
    result.steps = [REPLAY] + STAGES
    benches = []
    for config in result.configs:
        data = read_config(clone, config)
        name = config_name(config, data)
        checks = read_report(clone / "build" / "signoff" / name / "report.json")
        for check, entry in checks.items():
            result.seconds[(config, check)] = float(entry["seconds"])
            # A run that judges nothing ends in SIGNOFF FAIL, so N/A checks are not run alone.
            if entry["status"] == "n/a":
                notes = [str(note) for note in entry.get("notes", [])]
                result.idle.append(Idle(config, check, "; ".join(notes) or "no note"))
                continue
            label = slug("run", name, check)
            command = ("signoff", "run", config, "--only", check)
            result.steps.append(Step("check", command, label + ".log", check=check,
                                     config=config, out=f"build/ci_time/{label}"))
        benches += bench_steps(clone, config, data)
    result.steps += benches
    return result


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Timing:
    exit:   int
    wall:   float
    cpu:    float
    user:   float
    system: float
    cpus:   str


def timing_line(exit_code, wall, user, system, cpus):
    return (f"ci-time: exit {exit_code}, wall {wall:.2f} s, cpu {user + system:.2f} s "
            f"(user {user:.2f} s, system {system:.2f} s), cpus {','.join(map(str, cpus))}")


def parse_timing(line, place):
    match = TIMING.fullmatch(line)
    if not match:
        raise CiTimeError(f"{place}: garbled timing line '{line}'")
    timing = Timing(int(match["exit"]), float(match["wall"]), float(match["cpu"]),
                    float(match["user"]), float(match["system"]), match["cpus"])
    if abs(timing.cpu - timing.user - timing.system) > 0.015:
        raise CiTimeError(f"{place}: cpu {timing.cpu} s is not user {timing.user} s "
                          f"plus system {timing.system} s")
    first, second = timing.cpus.split(",")
    if first == second:
        raise CiTimeError(f"{place}: cpus {timing.cpus} are not two CPUs")
    if timing.cpu > CPUS * timing.wall + SLACK_S:
        raise CiTimeError(f"{place}: cpu {timing.cpu} s is more than {CPUS} CPUs give "
                          f"in {timing.wall} s")
    return timing


@dataclass(frozen=True)
class Log:
    path:   Path
    commit: str
    text:   str
    timing: Timing


def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CiTimeError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CiTimeError(f"{path} is unreadable ({error})") from None

    lines = text.splitlines()
    commits = [match[1] for match in map(COMMIT.fullmatch, lines[:3]) if match]
    if len(commits) != 1:
        raise CiTimeError(f"{path}: no 'ci-time: commit' line at the top")
    last = lines[-1] if lines else ""
    if not last.startswith("ci-time: exit"):
        raise CiTimeError(f"{path}: the last line is no timing line, so the step did not finish")
    return Log(path, commits[0], text, parse_timing(last, path))


def step_problems(step, log, configs, clone=None):
    """Why a finished step failed, empty when it passed."""
    problems = []
    # signoff sim exits 1 when a row misses its limit or is not measured, and
    # a voided ngspice run gives the same exit.  Rows are judged by signoff
    # run, so a bench run that exits 1 passes only when its values.csv holds
    # every row of the bench at every condition it was asked for.
    if step.kind == "bench" and log.timing.exit == 1 and not step.values:
        problems.append("exited with 1, and the bench has no rows that could leave a value open")
    elif step.kind == "bench" and log.timing.exit == 1:
        try:
            missing = missing_values(step, clone)
        except CiTimeError as error:
            problems.append(f"exited with 1, and its values could not be read: {error}")
        else:
            if missing:
                row, condition = missing[0]
                problems.append(f"exited with 1, and values.csv lacks {len(missing)} of "
                                f"{len(step.values)} row values, the first {row} at "
                                f"{condition}")
    elif log.timing.exit != 0:
        problems.append(f"exited with {log.timing.exit}")

    if step.kind in FINE:
        verdicts = VERDICT.findall(log.text)
        wanted = len(configs) if step.kind == "replay" else 1
        bad = [verdict for verdict in verdicts if verdict not in FINE[step.kind]]
        if bad:
            problems.append(f"ends in SIGNOFF {bad[-1]}")
        elif wanted and len(verdicts) != wanted:
            problems.append(f"{len(verdicts)} sign-off verdicts, {wanted} expected")
    return problems


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    step:   Step
    wall:   float
    cpu:    float


def within_limit(wall, limit=LIMIT_S):
    if not math.isfinite(wall) or wall < 0:
        raise CiTimeError(f"wall time '{wall}' is no duration")
    return wall <= limit


def ordered(rows):
    """Rows by CPU time, largest first, ties by command."""
    return sorted(rows, key=lambda row: (-row.cpu, row.step.text))


def largest(rows):
    if not rows:
        raise CiTimeError("no measured step to pick the largest from")
    return ordered(rows)[0]


@dataclass
class Result:
    commit:   str | None = None
    cpus:     str | None = None
    replay:   Row | None = None
    rows:     list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def kind(self, kind):
        return ordered([row for row in self.rows if row.step.kind == kind])

    @property
    def passed(self):
        return not self.problems and self.replay is not None


def judge(plan_, logs):
    """Figures and failures of every planned step, read from its log."""
    result = Result()
    for step in plan_.steps:
        try:
            log = read_log(Path(logs) / step.log)
        except CiTimeError as error:
            result.problems.append(str(error))
            continue

        result.commit = result.commit or log.commit
        result.cpus = result.cpus or log.timing.cpus
        if log.commit != result.commit:
            result.problems.append(f"{log.path}: commit {log.commit[:7]}, "
                                   f"the other logs {result.commit[:7]}")
        if log.timing.cpus != result.cpus:
            result.problems.append(f"{log.path}: cpus {log.timing.cpus}, "
                                   f"the other logs {result.cpus}")
        for problem in step_problems(step, log, plan_.configs, plan_.clone):
            result.problems.append(f"{step.text}: {problem} (log {log.path})")

        row = Row(step, log.timing.wall, log.timing.cpu)
        if step.kind == "replay":
            result.replay = row
        else:
            result.rows.append(row)

    if result.replay is not None and not within_limit(result.replay.wall):
        result.problems.append(f"make test took {result.replay.wall:.1f} s, "
                               f"over the limit of {LIMIT_S:.0f} s")
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def figure(value):
    return f"{value:.1f}"


def report_text(plan_, result):
    commit = (result.commit or "unknown")[:7]
    cpus = (result.cpus or "unknown").replace(",", " and ")
    replay = result.replay
    stages = result.kind("stage")
    checks = result.kind("check")
    benches = result.kind("bench")
    parts = stages + checks

    lines = [
        ".. " + "=" * 75,
        ".. report.rst   CI-time figures, written by mamris/study/ci_time.py",
        ".. " + "=" * 75,
        "",
        f"Every figure below was read from the logs of ``make ci-time`` at commit {commit},",
        f"run in a clean clone with an empty HOME and CI=true on CPUs {cpus}",
        "(``taskset -c``). Each table is sorted by CPU time.",
        "",
        "The ``make test`` replay and the stages of ``make test``, each run alone in",
        "the same clone afterwards, are listed below.",
        "",
    ]
    rows = [[f"``{row.step.text}``", figure(row.wall), figure(row.cpu)]
            for row in ([replay] if replay else []) + stages]
    lines += list_table(["Step", "Wall (s)", "CPU (s)"], rows)

    lines += ["", "Each check that judged something in the replay was run alone with",
              "``--only``. The last column is the check's wall time in the replay's",
              "``report.json``.", ""]
    rows = [[f"``{row.step.text}``", figure(row.wall), figure(row.cpu),
             figure(plan_.seconds[(row.step.config, row.step.check)])] for row in checks]
    lines += list_table(["Check", "Wall (s)", "CPU (s)", "In the replay (s)"], rows)

    if plan_.idle:
        lines += ["", "The checks below were N/A in the replay and were not run alone, because",
                  "a run that judges nothing ends in SIGNOFF FAIL.", ""]
        lines += list_table(["Check", "Reason"],
                            [[f"{Path(idle.config).stem} {idle.check}", idle.reason]
                             for idle in plan_.idle])

    lines += ["", "Each bench was simulated alone through ``signoff sim`` at the corners and",
              "sample counts that its rows ask for.", ""]
    rows = [[f"``{row.step.text}``", figure(row.wall), figure(row.cpu)]
            for row in benches]
    lines += list_table(["Bench run", "Wall (s)", "CPU (s)"], rows)

    lines += [""] + summary(result, parts)
    return "\n".join(lines) + "\n"


def summary(result, parts):
    lines = []
    if result.replay is not None:
        verdict = "within" if within_limit(result.replay.wall) else "over"
        lines.append(f"``make test`` took {result.replay.wall:.1f} s of wall time and "
                     f"{result.replay.cpu:.1f} s of CPU time on two CPUs, {verdict} the limit "
                     f"of {LIMIT_S:.0f} s (60 minutes).")
    if parts and result.replay is not None:
        lines.append(f"The stages and checks run alone add up to "
                     f"{sum(row.wall for row in parts):.1f} s of wall time and "
                     f"{sum(row.cpu for row in parts):.1f} s of CPU time.")
    if result.rows:
        top = largest(result.rows)
        lines.append(f"The largest step after the replay is ``{top.step.text}`` "
                     f"with {top.cpu:.1f} s of CPU time.")
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def pick_cpus(allowed):
    allowed = sorted(allowed)
    if len(allowed) < CPUS:
        raise CiTimeError(f"this process may use CPUs {allowed}, {CPUS} are needed")
    return allowed[-CPUS:]


def without_make(environment):
    """Environment without the calling make's flags, which would reach the clone's make."""
    return {key: value for key, value in environment.items()
            if not key.startswith("MAKE") and key != "MFLAGS"}


def check_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise CiTimeError(f"{', '.join(missing)} not set; run this through make ci-time")


def child_environment(clone, home):
    check_environment()
    environment = without_make(os.environ)
    environment.pop("VIRTUAL_ENV", None)
    environment.update(HOME=str(home), CI="true", PIP_NO_CACHE_DIR="1", PYTHONPATH=str(clone))
    return environment


def run_step(step, clone, logs, cpus, commit):
    for name in step.fresh:
        shutil.rmtree(Path(clone) / name, ignore_errors=True)

    command = ["taskset", "-c", ",".join(map(str, cpus)), *step.argv]
    home = Path(tempfile.mkdtemp(prefix="ci_time_home."))
    environment = child_environment(clone, home)
    path = Path(logs) / step.log
    print(f"ci-time: {' '.join(command)}", flush=True)
    try:
        with path.open("w") as handle:
            handle.write(f"ci-time: commit {commit}\n"
                         f"ci-time: {' '.join(command)} in {clone}, HOME {home}, CI=true\n")
            handle.flush()
            start = time.monotonic()
            process = subprocess.Popen(command, cwd=clone, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            wall = time.monotonic() - start
            process.returncode = os.waitstatus_to_exitcode(status)

        text = path.read_text()
        with path.open("a") as handle:
            if text and not text.endswith("\n"):
                handle.write("\n")
            handle.write(timing_line(process.returncode, wall, usage.ru_utime, usage.ru_stime,
                                     cpus) + "\n")
    finally:
        shutil.rmtree(home, ignore_errors=True)


def head_commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CiTimeError(f"git rev-parse HEAD failed: {result.stderr.strip()}")
    return result.stdout.strip()


def clone_head(folder, commit):
    clone = folder / "clone"
    for command in (["git", "clone", "--quiet", str(ROOT), str(clone)],
                    ["git", "-C", str(clone), "checkout", "--quiet", "--detach", commit]):
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise CiTimeError(f"{' '.join(command)} failed: {result.stderr.strip()}")
    return clone


def replay(folder):
    if not folder.is_relative_to(ROOT / "build"):
        raise CiTimeError(f"{folder} is outside {ROOT / 'build'}, and it is emptied first")
    check_environment()
    commit = head_commit()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        print(f"ci-time: note: uncommitted changes are not in the replay of {commit[:7]}")

    shutil.rmtree(folder, ignore_errors=True)
    logs = folder / "logs"
    logs.mkdir(parents=True)
    clone = clone_head(folder, commit)
    cpus = pick_cpus(os.sched_getaffinity(0))

    run_step(REPLAY, clone, logs, cpus, commit)
    try:
        steps = plan(clone).steps[1:]
    except CiTimeError as error:
        print(f"ci-time: no steps after the replay: {error}")
        return
    for step in steps:
        run_step(step, clone, logs, cpus, commit)


def report(folder):
    """Report from the logs; True when every step passed within the limit."""
    problems = []
    try:
        plan_ = plan(folder / "clone")
    except CiTimeError as error:
        problems.append(str(error))
        plan_ = Plan([], [REPLAY])
    result = judge(plan_, folder / "logs")
    result.problems = problems + result.problems

    (folder / "report.rst").write_text(report_text(plan_, result))
    print(f"ci-time: wrote {folder / 'report.rst'}")
    for problem in result.problems:
        print(f"ci-time: FAIL {problem}")
    for line in summary(result, result.kind("stage") + result.kind("check")):
        print("ci-time: " + line.replace("``", ""))

    wall = f"{result.replay.wall:.1f} s" if result.replay else "no figure"
    if result.passed:
        print(f"ci-time: PASS make test {wall} of {LIMIT_S:.0f} s on CPUs {result.cpus}")
        return True
    print(f"ci-time: FAIL make test {wall} of {LIMIT_S:.0f} s, {len(result.problems)} problem(s)")
    return False


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Two-CPU replay of make test and time per step")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--report-only", action="store_true",
                        help="judge the logs of an earlier run again")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()

    if not args.report_only:
        try:
            replay(folder)
        except CiTimeError as error:
            print(f"ci-time: {error}")
            print("ci-time: FAIL")
            return 1
    return 0 if report(folder) else 1


if __name__ == "__main__":
    sys.exit(main())
