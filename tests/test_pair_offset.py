# ============================================================================
# test_pair_offset.py   Pair bench offset against UT ln(WA/WB)
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.pair_post import read_figure
from mamris.primitives import catalog
from mamris.primitives.schematic import module_for, spice_text

ROOT     = Path(__file__).resolve().parents[1]
DECK     = ROOT / "benches" / "pair.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
TOLERANCE_MV = 0.3
RUN_SECONDS  = 120


def thermal_voltage_mv(temp_c):
    return 1e3 * BOLTZMANN * (temp_c + 273.15) / CHARGE


def bench_cell(text):
    names = re.findall(r"^xdut\s.*\s(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(names) == 1, f"pair.sp holds {len(names)} Xdut lines, expected one"
    return catalog.find(names[0])


# ----------------------------------------------------------------------------
# Bench on the schematic netlist, tt models
# ----------------------------------------------------------------------------
def run_bench(folder, temp_c):
    title, body = DECK.read_text().split("\n", 1)
    cell = bench_cell(body)

    netlist = folder / f"{cell.name}.spice"
    netlist.write_text(spice_text(module_for(cell)))
    header = [
        title,
        f".lib {NGSPICE / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".include {netlist}",
        f".temp {temp_c}",
        ".param vdd=1.4",
    ]
    deck = folder / "pair.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=RUN_SECONDS)
    log = result.stdout + result.stderr
    (folder / "pair.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{log[-2000:]}"
    return cell, read_figure(log, "vos_mv")


def test_bench_is_single_threaded():
    assert re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", DECK.read_text(), re.MULTILINE)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_offset_is_thermal_voltage_log(tmp_path, temp_c):
    cell, vos_mv = run_bench(tmp_path, temp_c)
    ratio = (cell.fingers_a * cell.width) / (cell.fingers_b * cell.width)
    expected_mv = thermal_voltage_mv(temp_c) * math.log(ratio)
    print(f"{cell.name} {temp_c:4d} C  vos_mv {vos_mv:7.3f}  UT ln {expected_mv:7.3f}")
    assert vos_mv == pytest.approx(expected_mv, abs=TOLERANCE_MV), (
        f"{cell.name} at {temp_c} C: vos_mv {vos_mv:.3f} mV, UT ln({ratio:g}) {expected_mv:.3f} mV"
    )
