# ============================================================================
# test_signoff_sim.py   Tests of the signoff sim runner and values.csv
# ============================================================================

import stat
import sys

import pytest

from benches.signoff_sim import SimError, Where, pick, read_values, simulate

HEADER = "row,where,value,unit,netlist\n"
GOOD = HEADER + """\
pair_offset,tt temp=-40.0,8.3736875853,mV,schematic
pair_offset,tt temp=27.0,10.690013399,mV,schematic
pair_offset_mismatch,tt temp=-40.0 sample 1,7.2426451191,mV,schematic
pair_offset_mismatch,tt temp=-40.0 sample 2,9.1,mV,schematic
pair_offset_mismatch,tt temp=-40.0 sample 3,8.5,mV,schematic
pair_gate,tt temp=27.0 vset=0.14,0.62974687359,V,schematic
"""


def write(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, corner, at, sample", [
    ("tt",                         "tt",      {},                          None),
    ("ss_cold",                    "ss_cold", {},                          None),
    ("tt temp=-40.0",              "tt",      {"temp": -40},               None),
    ("tt temp=-40.0 sample 3",     "tt",      {"temp": -40},               3),
    ("tt sample 12",               "tt",      {},                          12),
    ("tt vset=0.14 temp=27.0",     "tt",      {"temp": 27, "vset": 0.14},  None),
    ("tt rl=100k",                 "tt",      {"rl": 1e5},                 None),
    ("tt rl=1e5",                  "tt",      {"rl": "100k"},              None),
    ("tt rl=2.5Meg",               "tt",      {"rl": 2.5e6},               None),
])
def test_where_is_parsed(text, corner, at, sample):
    assert Where.parse(text) == Where.of(corner, sample, **at)


@pytest.mark.parametrize("text", ["", "temp=27", "sample 3", "tt temp=x", "tt temp=",
                                  "tt =27", "tt temp=27 temp=28", "tt sample", "tt sample x",
                                  "tt sample -1", "tt sample 3 temp=27", "tt sample 3 sample 4",
                                  "tt extra", "tt temp=nan", "tt temp=inf",
                                  "tt rl=100x", "tt rl=k"])
def test_garbled_where_fails(text):
    with pytest.raises(ValueError):
        Where.parse(text)


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------
def test_rows_are_read(tmp_path):
    rows = read_values(write(tmp_path, GOOD))
    assert sorted(rows) == ["pair_gate", "pair_offset", "pair_offset_mismatch"]

    offset = pick(rows, "pair_offset", "mV", "schematic")
    assert offset.value(Where.of("tt", temp=-40)) == pytest.approx(8.3736875853)
    assert offset.value(Where.of("tt", temp=27)) == pytest.approx(10.690013399)

    mismatch = pick(rows, "pair_offset_mismatch", "mV")
    assert mismatch.samples(3, "tt", temp=-40) == pytest.approx([7.2426451191, 9.1, 8.5])

    gate = pick(rows, "pair_gate", "V")
    assert gate.value(Where.of("tt", temp=27, vset=0.14)) == pytest.approx(0.62974687359)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["", "row,where,value,unit\n", "row;where;value;unit;netlist\n"])
def test_bad_header_fails(tmp_path, text):
    with pytest.raises(SimError, match="first line"):
        read_values(write(tmp_path, text + "pair_offset,tt,8.3,mV,schematic\n"))


@pytest.mark.parametrize("line, message", [
    ("pair_offset,tt temp=27.0,10.69,mV",                 "filled fields"),
    ("pair_offset,tt temp=27.0,10.69,mV,schematic,extra", "filled fields"),
    ("pair_offset,tt temp=27.0,,mV,schematic",            "filled fields"),
    ("pair_offset,tt temp=27.0 sample,10.69,mV,schematic", "whole number"),
    ("pair_offset,tt temp=27.0,ten,mV,schematic",         "not a number"),
    ("pair_offset,tt temp=27.0,1.06.9,mV,schematic",      "not a number"),
    ("pair_offset,tt temp=27.0,nan,mV,schematic",         "not a finite number"),
    ("pair_offset,tt temp=27.0,inf,mV,schematic",         "not a finite number"),
    ("pair_offset,tt temp=27.0,-inf,mV,schematic",        "not a finite number"),
    ("pair_offset,tt temp=-40.0,8.4,mV,schematic",        "second value"),
    ("pair_offset,tt temp=125.0,14.1,V,schematic",        "changes from mV"),
    ("pair_offset,tt temp=125.0,14.1,mV,layout",          "changes from mV"),
])
def test_garbled_line_fails(tmp_path, line, message):
    with pytest.raises(SimError, match=message):
        read_values(write(tmp_path, GOOD + line + "\n"))


def test_row_without_unit_is_read(tmp_path):
    # signoff leaves the unit empty for a row that names none
    rows = read_values(write(tmp_path, HEADER + "ctrl_edges,tt vdd=1.4,2.0,,schematic\n"))
    assert pick(rows, "ctrl_edges", "").value(Where.of("tt", vdd=1.4)) == 2.0


@pytest.mark.parametrize("value", [True, "high", float("nan")])
def test_condition_that_is_no_number_fails(value):
    with pytest.raises(ValueError):
        Where.of("tt", rl=value)


def test_missing_row_fails(tmp_path):
    rows = read_values(write(tmp_path, GOOD))
    with pytest.raises(SimError, match="no row pair_vos"):
        pick(rows, "pair_vos", "mV")


def test_empty_table_has_no_row(tmp_path):
    rows = read_values(write(tmp_path, HEADER))
    with pytest.raises(SimError, match="no rows"):
        pick(rows, "pair_offset", "mV")


def test_wrong_unit_or_netlist_fails(tmp_path):
    rows = read_values(write(tmp_path, GOOD))
    with pytest.raises(SimError, match="in mV, expected V"):
        pick(rows, "pair_offset", "V")
    with pytest.raises(SimError, match="expected the layout"):
        pick(rows, "pair_offset", "mV", "layout")


def test_missing_condition_fails(tmp_path):
    row = pick(read_values(write(tmp_path, GOOD)), "pair_offset", "mV")
    with pytest.raises(SimError, match="no value at tt temp=125"):
        row.value(Where.of("tt", temp=125))


@pytest.mark.parametrize("count, message", [(4, r"missing \[4\]"), (2, r"extra \[3\]")])
def test_sample_count_must_match(tmp_path, count, message):
    row = pick(read_values(write(tmp_path, GOOD)), "pair_offset_mismatch", "mV")
    with pytest.raises(SimError, match=message):
        row.samples(count, "tt", temp=-40)


def test_sample_missing_in_the_middle_fails(tmp_path):
    text = GOOD.replace("pair_offset_mismatch,tt temp=-40.0 sample 2,9.1,mV,schematic\n", "")
    row = pick(read_values(write(tmp_path, text)), "pair_offset_mismatch", "mV")
    with pytest.raises(SimError, match=r"missing \[2\]"):
        row.samples(3, "tt", temp=-40)


# ----------------------------------------------------------------------------
# signoff sim runs
# ----------------------------------------------------------------------------
def fake_signoff(folder, exit_code, values):
    """A signoff on PATH that records its arguments and writes values.csv."""
    script = folder / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text(f"""#!{sys.executable}
import pathlib, sys
arguments = sys.argv[1:]
out = pathlib.Path(arguments[arguments.index("--out") + 1])
(out / "spec").mkdir(parents=True, exist_ok=True)
(out.parent / "arguments").write_text("\\n".join(arguments))
values = {values!r}
if values is not None:
    (out / "spec" / "values.csv").write_text(values)
print("fake signoff ran")
sys.exit({exit_code})
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script.parent


def test_arguments_are_passed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, 0, GOOD)), prepend=":")
    rows = simulate("signoff/pair_study.toml", "candidate", tmp_path / "out", corner="tt",
                    schematic=True, samples=40, at={"temp": [27, -40], "vset": [0.14, 0.16]},
                    defines={"candidate": "cand_n64_4x4"}, seed=3, jobs=2)
    assert "pair_offset" in rows
    assert (tmp_path / "arguments").read_text().split("\n") == [
        "sim", "signoff/pair_study.toml", "candidate", "--out", str(tmp_path / "out"), "-j", "2",
        "-D", "candidate=cand_n64_4x4", "--corner", "tt", "--schematic", "--samples", "40",
        "--at", "temp=27,-40", "--at", "vset=0.14,0.16", "--seed", "3"]
    assert "fake signoff ran" in (tmp_path / "out" / "signoff_sim.log").read_text()


@pytest.mark.parametrize("exit_code", [1, 2])
def test_nonzero_exit_fails(tmp_path, monkeypatch, exit_code):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, exit_code, GOOD)), prepend=":")
    with pytest.raises(SimError, match=f"exited with {exit_code}"):
        simulate("signoff/primitives.toml", "pair", tmp_path / "out")


def test_no_values_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, 0, None)), prepend=":")
    with pytest.raises(SimError, match="values.csv is missing"):
        simulate("signoff/primitives.toml", "pair", tmp_path / "out")


def test_garbled_values_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_signoff(tmp_path, 0, GOOD + "pair_offset,tt,x,mV,schematic\n")),
                       prepend=":")
    with pytest.raises(SimError, match="not a number"):
        simulate("signoff/primitives.toml", "pair", tmp_path / "out")


def test_real_signoff_refuses_missing_config(tmp_path):
    with pytest.raises(SimError, match="exited with 2"):
        simulate("signoff/nokit.toml", "pair", tmp_path / "out")


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimError, match="PDK_ROOT is not set"):
        simulate("signoff/primitives.toml", "pair", tmp_path / "out")


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="not on PATH"):
        simulate("signoff/primitives.toml", "pair", tmp_path / "out")
