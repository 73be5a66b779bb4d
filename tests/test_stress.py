# ============================================================================
# test_stress.py   Flattening, raw reading and device stress
# ============================================================================

import struct

import pytest

from benches.stress import Netlist, RecordError, read_raw, vmax
from conftest import pair_spice

CELLS = """\
* two kit devices and a nested cell
.subckt inner p q
xm3 p q nx 0 sg13_hv_nmos w=1u l=1u
r1 nx q 1k
.ends inner

.SUBCKT pzrect a b vrect vss
xm1 a g1 b vss sg13_hv_nmos w=1u l=1u
xm2 vrect g1 n1 vrect
+ sg13_hv_pmos w = 2u l = 1u ; the model name sits on a continuation
xi1 n1 vss inner
.ENDS
"""
TOP = "xdut n_a n_b vrect 0 pzrect\n"

FLAT = [("xdut.xm1",     ["n_a", "xdut.g1", "n_b", "0"]),
        ("xdut.xm2",     ["vrect", "xdut.g1", "xdut.n1", "vrect"]),
        ("xdut.xi1.xm3", ["xdut.n1", "0", "xdut.xi1.nx", "0"]),
        ("xdut.xi1.r1",  ["xdut.xi1.nx", "0"])]

# Two devices that share the internal node n1
STRESS_CELL = """\
.subckt cell p q r
xm1 p q n1 0 sg13_hv_nmos w=1u l=1u
xm2 r n1 0 0 sg13_hv_nmos w=1u l=1u
.ends
xdut a b c cell
"""


# ----------------------------------------------------------------------------
# Raw files in the ngspice binary form
# ----------------------------------------------------------------------------
def kind(name):
    if name == "time":
        return "time"
    if name.startswith("i(") or name.endswith("#branch"):
        return "current"
    return "voltage"


def raw_bytes(vectors):
    """Header, then every point as one row of little-endian doubles."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    values = [vectors[name][point] for point in range(points) for name in names]
    return header + struct.pack(f"<{len(values)}d", *values)


def write_raw(path, vectors):
    path.write_bytes(raw_bytes(vectors))
    return path


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_devices_carry_ngspice_flat_names():
    assert Netlist(CELLS + TOP).devices("pzrect") == FLAT


def test_order_of_cells_and_instance_does_not_matter():
    assert Netlist(TOP + CELLS).devices("pzrect") == FLAT


def test_netlister_form_is_flattened():
    deck = pair_spice("pair", "12D") + "xpair s1 s2 g d1 d2 0 pair\n"
    assert Netlist(deck).devices("pair") == [
        ("xpair.xm1_0", ["d1", "g", "s1", "0"]),
        ("xpair.xm2_1", ["d2", "g", "s2", "0"]),
        ("xpair.xmd_2", ["0", "0", "0", "0"])]


def test_gnd_inside_a_cell_is_ground():
    deck = ".subckt cell p\nxm1 p gnd gnd gnd sg13_hv_nmos w=1u l=1u\n.ends\nxdut a cell\n"
    assert Netlist(deck).devices("cell") == [("xdut.xm1", ["a", "0", "0", "0"])]


def test_instance_parameters_are_not_nodes():
    deck = CELLS + "xdut n_a n_b vrect 0 pzrect m=1\n"
    assert Netlist(deck).devices("pzrect") == FLAT


def test_other_top_lines_are_ignored():
    deck = CELLS + "vsup vrect 0 dc 1.4\nxother n_a n_b inner\n" + TOP + ".tran 1u 10m\n.end\n"
    assert Netlist(deck).devices("pzrect") == FLAT


@pytest.mark.parametrize("top, found", [("", 0), (TOP + TOP.replace("xdut", "xcopy"), 2)])
def test_cell_needs_exactly_one_top_instance(top, found):
    with pytest.raises(RecordError, match=f"holds {found} instances of pzrect"):
        Netlist(CELLS + top).instance("pzrect")


def test_port_count_of_the_top_instance_must_match():
    with pytest.raises(RecordError, match="xdut gives 3 nodes to pzrect, which has 4 ports"):
        Netlist(CELLS + "xdut n_a n_b vrect pzrect\n").devices("pzrect")


def test_port_count_of_a_nested_instance_must_match():
    deck = CELLS.replace("xi1 n1 vss inner", "xi1 n1 inner") + TOP
    with pytest.raises(RecordError, match="xdut.xi1 gives 1 nodes to inner, which has 2 ports"):
        Netlist(deck).devices("pzrect")


def test_primitive_with_too_few_nodes_fails():
    deck = CELLS.replace("r1 nx q 1k", "r1 nx") + TOP
    with pytest.raises(RecordError, match="under 2 nodes"):
        Netlist(deck).devices("pzrect")


@pytest.mark.parametrize("text, message", [
    (".subckt cell p\nxm1 p 0 0 0 sg13_hv_nmos\n", "never closed"),
    (".subckt cell p\n.subckt other q\n.ends\n.ends\n", "opens inside .subckt cell"),
    (".ends\n", "closes no subcircuit"),
    (".subckt\n.ends\n", "names no subcircuit"),
    ("+ a b\n", "continuation with no line before it")])
def test_garbled_deck_fails(text, message):
    with pytest.raises(RecordError, match=message):
        Netlist(text)


def test_gnd_on_the_top_instance_is_ground():
    devices = Netlist(CELLS + "xdut n_a n_b vrect gnd pzrect\n").devices("pzrect")
    assert devices[0] == FLAT[0]


def test_instance_of_an_undefined_cell_fails():
    with pytest.raises(RecordError):
        Netlist(TOP).devices("pzrect")


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------
RAW = {"time":         [0.0, 1e-6, 2e-6],
       "v(a)":         [0.0, 1.25, -0.5],
       "xdut.n1":      [1.4, 0.7, 0.0],
       "i(vsup)":      [1e-6, -2e-6, 3e-6]}


def test_raw_vectors_are_read(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "run.raw", RAW))
    for name, values in RAW.items():
        assert list(vectors[name]) == values


def test_node_answers_with_and_without_v(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "run.raw", RAW))
    assert list(vectors["a"]) == RAW["v(a)"]
    assert list(vectors["v(xdut.n1)"]) == RAW["xdut.n1"]


def test_raw_names_are_lower_case(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "run.raw", {"time": [0.0, 1.0], "V(XDUT.G1)": [0.5, 1.0]}))
    assert list(vectors["xdut.g1"]) == [0.5, 1.0]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing"):
        read_raw(tmp_path / "run.raw")


@pytest.mark.parametrize("edit, message", [
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data + bytes(8), "bytes of data"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no 'Binary:' section"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex data"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "gives 5 variables"),
    (lambda data: data.replace(b"No. Points: 3\n", b""), "None points"),
    (lambda data: data.replace(b"\t2\txdut.n1\tvoltage", b"\t2 xdut.n1"), "is garbled")])
def test_garbled_raw_fails(tmp_path, edit, message):
    path = tmp_path / "run.raw"
    path.write_bytes(edit(raw_bytes(RAW)))
    with pytest.raises(RecordError, match=message):
        read_raw(path)


def test_count_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_bytes(RAW).replace(b"No. Points: 3", b"No. Points: three"))
    with pytest.raises(RecordError):
        read_raw(path)


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------
def stress_vectors(tmp_path, a, b, c, n1):
    vectors = {"time": [0.0, 1e-6, 2e-6, 3e-6], "v(a)": a, "v(b)": b, "v(c)": c,
               "v(xdut.n1)": n1}
    return read_raw(write_raw(tmp_path / "run.raw", vectors))


# xm1 sees 2.8 V from a to b at 1 us, or xm2 sees 2.8 V from c to n1 at 2 us
STRESS = {"xm1": dict(a=[0, 1.4, 0, 0], b=[0, -1.4, 0, 0], c=[0, 0, 1.4, 0], n1=[0, 0, 0, 0]),
          "xm2": dict(a=[0, 1.4, 0, 0], b=[0, 0, 0, 0], c=[0, 0, 1.4, 0], n1=[0, 0, -1.4, 0])}
NODES  = {"xm1": ("a", "b"), "xm2": ("c", "xdut.n1")}


@pytest.mark.parametrize("worst", ["xm1", "xm2"])
def test_vmax_picks_the_device_with_the_larger_stress(tmp_path, worst):
    devices = Netlist(STRESS_CELL).devices("cell")
    volts, device, first, second = vmax(devices, stress_vectors(tmp_path, **STRESS[worst]))
    assert volts == pytest.approx(2.8, abs=1e-12)
    assert device == f"xdut.{worst}"
    assert (first, second) == NODES[worst]


@pytest.mark.parametrize("peak_v", [3.29, 3.31])
def test_vmax_reads_a_node_against_ground(tmp_path, peak_v):
    devices = Netlist(STRESS_CELL).devices("cell")
    vectors = stress_vectors(tmp_path, a=[0, 0, 0, 0], b=[0, 0, 0, 0], c=[0, 0.5, -peak_v, 0],
                             n1=[0, 0, 0, 0])
    assert vmax(devices, vectors) == (pytest.approx(peak_v, abs=1e-12), "xdut.xm2", "c", "xdut.n1")


def test_node_missing_from_the_raw_fails(tmp_path):
    vectors = read_raw(write_raw(tmp_path / "run.raw", {"time": [0.0, 1.0], "v(a)": [0.0, 1.0],
                                                        "v(b)": [0.0, 1.0], "v(c)": [0.0, 1.0]}))
    with pytest.raises(RecordError, match="node xdut.n1 is not in the record"):
        vmax(Netlist(STRESS_CELL).devices("cell"), vectors)


def test_no_devices_fail():
    with pytest.raises(RecordError, match="holds no device"):
        vmax([], {})


def test_cell_without_devices_fails():
    devices = Netlist(".subckt cell p q\n.ends\nxdut a b cell\n").devices("cell")
    with pytest.raises(RecordError, match="holds no device"):
        vmax(devices, {})


def test_device_on_one_node_only_fails():
    with pytest.raises(RecordError, match="no device has two distinct terminal nodes"):
        vmax([("xdut.xmd", ["b", "b", "b", "b"])], {})
