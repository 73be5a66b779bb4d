# ============================================================================
# test_coupling.py   Tests of the port-to-port capacitance table
# ============================================================================

import pytest

from mamris.study import coupling
from mamris.study.coupling import CouplingError, read_extracted

PORTS = ("S1", "S2", "G", "D1", "D2", "B")

# Every port pair at 1 fF, in the form that signoff extract writes.
BASE = {frozenset(pair): 1.0 for pair in
        [(a, b) for k, a in enumerate(PORTS) for b in PORTS[k + 1:]]}


def netlist_text(values=None, cell="pair_x", extra=""):
    """Flat extracted cell; values maps (net, net) to fF, None drops the pair."""
    table = dict(BASE)
    for pair, value in (values or {}).items():
        table[frozenset(pair)] = value
    lines = [f"* {cell}, extracted by Magic",
             f".subckt {cell} {' '.join(PORTS)}",
             "X0 D1 G S1 B sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0",
             "X1 D2 G S2 B sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=4u pre_layout=0"]
    count = 0
    for pair, value in table.items():
        if value is None:
            continue
        first, second = sorted(pair)
        lines.append(f"Cw{count} {first} {second} {value * 1e-15:g}")
        count += 1
    lines += [extra, f".ends {cell}", ""]
    return "\n".join(lines)


def write(folder, text, cell="pair_x"):
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


def run(capsys, folder, cell="pair_x"):
    code = coupling.main(["--extracted", str(folder), cell])
    return code, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
def test_magic_form_with_substrate_reads(tmp_path):
    extra = "\n".join(["Cw90 D1 untied_substrate 7.03e-18",
                       "Rfloat0 untied_substrate 0 1e15",
                       "Rsubstrate untied_substrate 0 1m"])
    extracted = read_extracted(write(tmp_path, netlist_text(extra=extra)))
    assert extracted.ports == list(PORTS)
    assert extracted.between("D1", "untied_substrate") == pytest.approx(7.03e-18)
    assert extracted.between("G", "S1") == pytest.approx(1e-15)


@pytest.mark.parametrize("extra", [
    "C7 S2 D1 2f",
    "C7 D1 S2 2e-15",
    "C7 D1 S2 0.002p",
    "C7 S2 D1\n+ 2f",
])
def test_pair_in_both_orders_sums(tmp_path, extra):
    extracted = read_extracted(write(tmp_path, netlist_text(extra=extra)))
    assert extracted.between("D1", "S2") == pytest.approx(3e-15)
    assert extracted.between("S2", "D1") == pytest.approx(3e-15)


# ----------------------------------------------------------------------------
# Side comparisons
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, passed", [
    (1.0,    0.9,    True),
    (0.9,    1.0,    True),
    (1.0,    0.9001, True),
    (0.9001, 1.0,    True),
    (1.0,    0.8999, False),
    (0.8999, 1.0,    False),
    (2.0,    1.0,    False),
    (1.0,    2.0,    False),
])
def test_limit_in_both_orders(tmp_path, capsys, first, second, passed):
    values = {("D1", "S2"): first, ("D2", "S1"): second}
    write(tmp_path, netlist_text(values))
    code, out = run(capsys, tmp_path)
    line = next(line for line in out.splitlines() if "D1-S2 / D2-S1" in line)
    assert ("pass" in line) == passed
    assert ("FAIL" in line) == (not passed)
    assert code == (0 if passed else 1)


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_gate_comparison_fails_either_way(tmp_path, capsys, first, second):
    write(tmp_path, netlist_text({("G", "S1"): first, ("G", "S2"): second}))
    code, out = run(capsys, tmp_path)
    assert code == 1
    assert "16.7 %  FAIL" in out
    assert "1 side comparisons over 10%" in out


def test_table_lists_every_pair(tmp_path, capsys):
    write(tmp_path, netlist_text({("G", "D2"): 0.25, ("D2", "B"): 4.5}))
    code, out = run(capsys, tmp_path)
    assert code == 0, out
    for name in ("G-D1", "G-D2", "S1-S2", "D1-D2", "S1-B", "S2-B", "G-B", "D1-B", "D2-B"):
        assert f"  {name} " in out
    assert "G-D2              0.250 fF" in out
    assert "D2-B              4.500 fF" in out


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path)
    assert code == 1 and "extracted netlist missing" in out


@pytest.mark.parametrize("line", [
    "Cw99 D1 S2",
    "Cw99 D1 S2 1e-15 m=2",
    "Cw99 D1 S2 one",
    "Cw99 D1 S2 1e-15x",
    "Cw99 D1 S2 -1e-15",
    "Cw99 D1 S2 1e-1e5",
    "Cw99 D1 D1 1e-15",
])
def test_garbled_capacitor_fails(tmp_path, capsys, line):
    write(tmp_path, netlist_text(extra=line))
    code, out = run(capsys, tmp_path)
    assert code == 1 and "FAIL" in out and "capacitor" in out


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("random words\n", "outside the .subckt"),
    (netlist_text(extra="zap words"), "unreadable line"),
    (netlist_text(extra=".param scale=2"), "unreadable line"),
    (netlist_text(extra="X9 D1"), "unreadable line"),
    (netlist_text(extra="Rfloat0 untied_substrate 0 big"), "garbled resistor line"),
    (netlist_text().replace(".ends pair_x", ""), "no .ends"),
    (netlist_text().replace("X0 D1", "Y0 D1"), "unreadable line"),
    ("+ D1 S2 1f\n" + netlist_text(), "continuation"),
    (netlist_text() + netlist_text(), "second .subckt"),
    (netlist_text().replace(".subckt pair_x", ".subckt pair_y"), "holds .subckt pair_y"),
    ("\n".join(line for line in netlist_text().splitlines() if not line.startswith("Cw")),
     "no capacitors"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    write(tmp_path, text)
    code, out = run(capsys, tmp_path)
    assert code == 1 and message in out


def test_both_sides_zero_fails(tmp_path, capsys):
    write(tmp_path, netlist_text({("D1", "S2"): 0.0, ("D2", "S1"): 0.0}))
    code, out = run(capsys, tmp_path)
    assert code == 1 and "both sides zero" in out


def test_random_bytes_fail(tmp_path, capsys):
    (tmp_path / "pair_x.spice").write_bytes(bytes(range(256)) * 4)
    code, out = run(capsys, tmp_path)
    assert code == 1 and "FAIL" in out


def test_unknown_net_fails(tmp_path):
    extracted = read_extracted(write(tmp_path, netlist_text()))
    with pytest.raises(CouplingError, match="unknown net D3"):
        extracted.between("D1", "D3")
    with pytest.raises(CouplingError, match="unknown net d1"):
        extracted.between("d1", "S2")


@pytest.mark.parametrize("pair", [("D2", "S1"), ("G", "S2"), ("S1", "S2"), ("D2", "B")])
def test_missing_pair_fails(tmp_path, capsys, pair):
    write(tmp_path, netlist_text({pair: None}))
    code, out = run(capsys, tmp_path)
    assert code == 1
    assert f"no capacitor between {pair[0]} and {pair[1]}" in out or \
           f"no capacitor between {pair[1]} and {pair[0]}" in out
