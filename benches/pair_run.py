# ============================================================================
# pair_run.py   Standalone ngspice runs of the pair bench
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from benches.pair_post import FigureError, read_figure

ROOT     = Path(__file__).resolve().parents[1]
DECK     = ROOT / "benches" / "pair.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
INSTANCE = re.compile(r"^(xdut\s.*\s)(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

# A hang guard only.  One operating point takes well under a second.
RUN_SECONDS = 120


def deck_cell():
    """Cell that the bench instantiates on its Xdut line."""
    names = [match.group(2) for match in INSTANCE.finditer(DECK.read_text())]
    if len(names) != 1:
        raise FigureError(f"{DECK} holds {len(names)} Xdut lines, expected one")
    return names[0]


def write_deck(folder, netlist, temp_c, section="mos_tt", seed=None, cell=None):
    """Bench with the kit's models and the given netlist, in folder."""
    title, body = DECK.read_text().split("\n", 1)
    if cell is not None:
        body = INSTANCE.sub(lambda match: match.group(1) + cell, body)
    header = [title, f".lib {NGSPICE / 'models' / 'cornerMOShv.lib'} {section}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".include {Path(netlist).resolve()}", f".temp {temp_c}", ".param vdd=1.4"]

    name = f"pair_{cell or deck_cell()}_{temp_c}_{seed or 0}.sp"
    deck = Path(folder) / name
    deck.write_text("\n".join(header) + "\n" + body)
    if not (Path(folder) / ".spiceinit").exists():
        shutil.copy(NGSPICE / ".spiceinit", Path(folder) / ".spiceinit")
    return deck


def run_deck(deck):
    """vos_mv of one run; the log is kept beside the deck."""
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, timeout=RUN_SECONDS)
    log = result.stdout + result.stderr
    deck.with_suffix(".out").write_text(log)
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode} on {deck}:\n{log[-2000:]}")
    return read_figure(log, "vos_mv")
