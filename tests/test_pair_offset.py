# ============================================================================
# test_pair_offset.py   Pair bench offset against UT ln(W1/W2)
# ============================================================================

import math
import re

import pytest

from benches.signoff_sim import ROOT, Where, pick, simulate
from mamris.primitives import catalog
from mamris.study.pair_mismatch import DECK, bench_cell

CONFIG       = ROOT / "signoff" / "primitives.toml"
NETLISTS     = ROOT / "build" / "netlists"
TEMPS        = [-40, 27, 125]
BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
TOLERANCE_MV = 0.3


def thermal_voltage_mv(temp_c):
    return 1e3 * BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Bench on the schematic netlist, tt models
# ----------------------------------------------------------------------------
def bench_cell_built():
    cell = catalog.find(bench_cell(DECK.read_text()))
    netlist = NETLISTS / f"{cell.name}.spice"
    assert netlist.is_file(), f"{netlist} is missing; make views writes it"
    return cell


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    """One signoff sim run over the three temperatures."""
    bench_cell_built()
    rows = simulate(CONFIG, "pair", tmp_path_factory.mktemp("pair_offset"), corner="tt",
                    schematic=True, samples=0, at={"temp": TEMPS})
    row = pick(rows, "pair_offset", "mV", "schematic")
    return {temp: row.value(Where.of("tt", temp=temp)) for temp in TEMPS}


def test_bench_is_single_threaded():
    assert re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", DECK.read_text(), re.MULTILINE)


@pytest.mark.parametrize("temp_c", TEMPS)
def test_offset_is_thermal_voltage_log(offsets, temp_c):
    cell = bench_cell_built()
    vos_mv = offsets[temp_c]
    ratio = (cell.fingers_1 * cell.width) / (cell.fingers_2 * cell.width)
    expected_mv = thermal_voltage_mv(temp_c) * math.log(ratio)
    print(f"{cell.name} {temp_c:4d} C  vos_mv {vos_mv:7.3f}  UT ln {expected_mv:7.3f}")
    assert vos_mv == pytest.approx(expected_mv, abs=TOLERANCE_MV), (
        f"{cell.name} at {temp_c} C: vos_mv {vos_mv:.3f} mV, UT ln({ratio:g}) {expected_mv:.3f} mV"
    )
