# ============================================================================
# kit_mismatch.py   Threshold mismatch coefficients of the kit
# ============================================================================

import math
import os
import re
from pathlib import Path

LIBRARY = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
DEVICE  = {"n": "sg13g2_hv_nmos", "p": "sg13g2_hv_pmos"}


class KitError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root) / LIBRARY


# ----------------------------------------------------------------------------
# Coefficient
# ----------------------------------------------------------------------------
def delvto_coefficient(polarity, path=None):
    """Pelgrom coefficient of VT, V um, from the .param line of the device."""
    if polarity not in DEVICE:
        raise KitError(f"polarity must be 'n' or 'p', got {polarity!r}")
    path = Path(path) if path is not None else kit_library()
    if not path.is_file():
        raise KitError(f"{path} is missing")

    name = f"{DEVICE[polarity]}_delvto_mm"
    line = re.compile(rf"^\s*\.param\s+{name}\s*=(.*)$", re.IGNORECASE)
    found = [match.group(1).strip() for match in map(line.match, path.read_text().splitlines()) if match]
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} lines '.param {name} = number', expected one")

    try:
        value = float(found[0])
    except ValueError:
        raise KitError(f"{path}: {name} = '{found[0]}' is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: {name} = {found[0]} is not a positive number")
    return value


# ----------------------------------------------------------------------------
# Offset spread
# ----------------------------------------------------------------------------
def vt_sigma_mv(coefficient, fingers, width, length):
    """Sigma of the mean VT of fingers that each draw their own delvto."""
    return 1e3 * coefficient / math.sqrt(fingers * width * length)
