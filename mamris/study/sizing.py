# ============================================================================
# sizing.py   Source equations and device sizes of the rectifier
# ============================================================================

import math
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Source (second document, Section II)
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Source:
    ip: float = 45e-6      # peak current, A
    cp: float = 25e-9      # F
    rp: float = 1e6        # Ohm
    f:  float = 200.0      # Hz
    cl: float = 10e-6      # F


SOURCE = Source()


class SizingError(ValueError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Equations (1) to (8) of the first document, Section II.A
# ----------------------------------------------------------------------------
def voc(source=SOURCE):
    """Peak open-circuit voltage, V."""
    return positive("IP", source.ip) / (2 * math.pi * positive("f", source.f) * positive("CP", source.cp))


def q_loss(vrect, source=SOURCE):
    """Charge lost per cycle to CP, eq. (1), C."""
    return 2 * source.cp * positive("VRECT", vrect)


def q_avail(source=SOURCE):
    """Charge from the transducer per cycle, eq. (2), C."""
    return 4 * source.cp * voc(source)


def q_rect(vrect, source=SOURCE):
    """Charge into CL per cycle, eq. (3), C."""
    return 2 * source.cp * (2 * voc(source) - positive("VRECT", vrect))


def power_at(vrect, source=SOURCE):
    """Output power at a held VRECT, eq. (4), W."""
    return 2 * source.cp * source.f * (2 * voc(source) - positive("VRECT", vrect)) * vrect


def vrect_at(rl, source=SOURCE):
    """VRECT where eq. (4) meets eq. (5), V."""
    rl = positive("RL", rl)
    return 4 * source.cp * source.f * voc(source) * rl / (1 + 2 * source.cp * source.f * rl)


def power_eq6(rl, source=SOURCE):
    """Output power into RL, eq. (6), W."""
    rl = positive("RL", rl)
    return (4 * source.cp * source.f * voc(source)) ** 2 * rl / (1 + 2 * source.cp * source.f * rl) ** 2


def p_max(source=SOURCE):
    """Largest output power, eq. (7), W."""
    return 2 * source.cp * source.f * voc(source) ** 2


def r_opt(source=SOURCE):
    """Load of the largest output power, Ohm."""
    return 1 / (2 * positive("CP", source.cp) * positive("f", source.f))


def p_conventional(vd, source=SOURCE):
    """Largest output power of a full bridge with diode drop vd, eq. (8), W."""
    return source.cp * source.f * (voc(source) - 2 * positive("VD", vd)) ** 2
