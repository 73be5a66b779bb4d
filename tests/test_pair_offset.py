# ============================================================================
# test_pair_offset.py   Pair bench offset against UT ln(WA/WB)
# ============================================================================

import math
import re

import pytest

from benches.pair_run import DECK, deck_cell, run_deck, write_deck
from mamris.primitives import catalog
from mamris.primitives.schematic import module_for, spice_text

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
TOLERANCE_MV = 0.3


def thermal_voltage_mv(temp_c):
    return 1e3 * BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Bench on the schematic netlist, tt models
# ----------------------------------------------------------------------------
def run_bench(folder, temp_c):
    cell = catalog.find(deck_cell())
    netlist = folder / f"{cell.name}.spice"
    netlist.write_text(spice_text(module_for(cell)))
    return cell, run_deck(write_deck(folder, netlist, temp_c))


def test_bench_is_single_threaded():
    assert re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", DECK.read_text(), re.MULTILINE)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_offset_is_thermal_voltage_log(tmp_path, temp_c):
    cell, vos_mv = run_bench(tmp_path, temp_c)
    ratio = (cell.fingers_1 * cell.width) / (cell.fingers_2 * cell.width)
    expected_mv = thermal_voltage_mv(temp_c) * math.log(ratio)
    print(f"{cell.name} {temp_c:4d} C  vos_mv {vos_mv:7.3f}  UT ln {expected_mv:7.3f}")
    assert vos_mv == pytest.approx(expected_mv, abs=TOLERANCE_MV), (
        f"{cell.name} at {temp_c} C: vos_mv {vos_mv:.3f} mV, UT ln({ratio:g}) {expected_mv:.3f} mV"
    )
