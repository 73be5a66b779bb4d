# ============================================================================
# pair_post.py   Figure lines of the pair bench
# ============================================================================

import math
import re


class FigureError(ValueError):
    pass


def read_figure(text, name):
    """Value of the one "name = number" line in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]

    if not found:
        raise FigureError(f"{name}: no line '{name} = number' in the log")
    if len(found) > 1:
        raise FigureError(f"{name}: {len(found)} lines in the log, expected one")

    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{name}: '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}: '{found[0]}' is not a finite number")
    return value
