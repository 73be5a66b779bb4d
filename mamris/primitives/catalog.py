# ============================================================================
# catalog.py   Primitive cells that are built and signed off
# ============================================================================

import tomllib
from pathlib import Path

from mamris.primitives.params import (MirrorParams, PairParams, PowerSwitchParams, RingMosParams,
                                      RingParams)

# Rectifier sizes, written by the sizing study
SIZES = tomllib.loads((Path(__file__).parent / "sizes.toml").read_text())


def sized_switch(role):
    return PowerSwitchParams(f"powersw_{role}", **SIZES["switch"][role])


def sized_pair(role):
    return PairParams(f"pair_{role}", **SIZES["pair"][role])


# ----------------------------------------------------------------------------
# Pairs            name             pol  width  length  A  B
# ----------------------------------------------------------------------------
PAIRS = [
    PairParams("pair_n43",      "n",  2.00,  2.00,  4, 3),
    PairParams("pair_n21",      "n",  2.00,  2.00,  2, 1),
    PairParams("pair_p43",      "p",  2.00,  2.00,  4, 3),
    PairParams("pair_p21_long", "p", 10.00,  1.00,  2, 1),
    PairParams("pair_n64",      "n",  4.00,  4.00,  6, 4),
    sized_pair("d2"),
    sized_pair("d1"),
]

# ----------------------------------------------------------------------------
# Rings            name      pol  inner box
# ----------------------------------------------------------------------------
RINGS = [
    RingParams("ring_p", "p", 4.00, 3.00),
    RingParams("ring_n", "n", 4.00, 3.00),
]


# ----------------------------------------------------------------------------
# Rings with a device   name           pol  width  length
# ----------------------------------------------------------------------------
RING_MOS = [
    RingMosParams("ring_p_nmos", "n",  1.00,  0.45),
    RingMosParams("ring_n_pmos", "p",  1.00,  0.40),
]

# ----------------------------------------------------------------------------
# Power switches    name            pol  finger  fingers  length (sized ones from sizes.toml)
# ----------------------------------------------------------------------------
POWERSW = [
    sized_switch("sw2"),
    sized_switch("sw1"),
    sized_switch("d2"),
    sized_switch("d1"),
    PowerSwitchParams("powersw_small", "n",   2.00,     2,   0.45),
]


# ----------------------------------------------------------------------------
# Mirrors          name           pol  width  length  in  out
# ----------------------------------------------------------------------------
MIRRORS = [
    MirrorParams("mirror_n11", "n",  5.00, 10.00,  1,  1),
    MirrorParams("mirror_n14", "n",  5.00, 10.00,  1,  4),
    MirrorParams("mirror_n25", "n",  5.00, 10.00,  2,  5),
    MirrorParams("mirror_p11", "p",  5.00, 10.00,  1,  1),
    MirrorParams("mirror_p14", "p",  5.00, 10.00,  1,  4),
    MirrorParams("mirror_p25", "p",  5.00, 10.00,  2,  5),
]


def everything():
    return PAIRS + RINGS + RING_MOS + POWERSW + MIRRORS


def cells():
    return [item.name for item in everything()]


def find(name):
    for item in everything():
        if item.name == name:
            return item
    raise KeyError(name)
