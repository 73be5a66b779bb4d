# ============================================================================
# bias.py   Hdl21 generator of the nanoamp bias reference
# ============================================================================

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpCapParams, IhpMosHvParams, IhpResParams
from ihp_hdl21 import primitives as kit

from mamris.blocks.netlists import write_blocks
from mamris.primitives import catalog
from mamris.primitives.params import ParameterError
from mamris.primitives.schematic import mirror_module

# ----------------------------------------------------------------------------
# Currents from the sizing study, nA
# ----------------------------------------------------------------------------
CURRENTS = catalog.SIZES["bias"]
I_LO     = CURRENTS["adiode_lo_na"]
I_HI     = CURRENTS["adiode_hi_na"]
I_CTRL   = CURRENTS["pzctrl_na"]

# ----------------------------------------------------------------------------
# Core, a subthreshold beta multiplier
# ----------------------------------------------------------------------------
# The four PMOS diode units on PG (the IN units of p_hi, p_ctrl1, p_ctrl2 and
# p_core) share MB's current, so each carries U = 5 nA and every PMOS output
# unit copies it.  MB thus runs at 4 U and the NMOS diode, the IN unit of
# n_lo, at U.  The outputs are IHI 4 U, ICTRL 2 U and ILO 4 U, and the
# supply current is 5 U.
#
# MB's bulk stays on VSS, so its source voltage counts with UT and not n UT,
# as in the active diodes' pairs.  I_MB R = UT ln(K / 4) is 35.9 mV at 27 C.
# The kit's rhigh has 1360 Ohm/sq on w - 0.08 um and 80 Ohm um / w at each
# head, so six 0.5 x 95 um segments give 1.85 MOhm and 19.4 nA.  The mirrors
# copy U a few % high at their unequal drain voltages, and tt simulates at
# 20.1 nA.
UNITS   = {"hi": 4, "ctrl": 2, "lo": 4}
UNIT_NA = 5.0
K_UNITS = 16
UNIT_N  = catalog.find("mirror_n14")
MB_UNIT = IhpMosHvParams(w=UNIT_N.width * µ, l=UNIT_N.length * µ)

RES_SEGMENTS = 6
RES_SEGMENT  = IhpResParams(w=0.5 * µ, l=95 * µ)

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
# The start-up watches NG, which charges last because it carries the gates
# of 21 units.  While NG is low, Z follows VDD through su_cap and su_leak's
# leakage, and su_pull pulls PG down.  Once NG carries U, su_copy pulls Z to
# VSS and su_pull turns off, so only leakage is left.
SU_COPY = IhpMosHvParams(w=UNIT_N.width * µ, l=UNIT_N.length * µ)
SU_LEAK = IhpMosHvParams(w=2 * µ, l=1 * µ)
SU_CAP  = IhpCapParams(w=10 * µ, l=10 * µ)
SU_PULL = IhpMosHvParams(w=1 * µ, l=2 * µ)


def check_currents():
    """The mirrors give 4 U, 2 U and 4 U, and R is sized for U = 5 nA."""
    unit = I_LO / UNITS["lo"]
    if abs(unit - UNIT_NA) > 1e-9:
        raise ParameterError(f"bias: unit current {unit} nA, the resistor is sized for "
                             f"{UNIT_NA} nA")
    wanted = {"hi": I_HI, "ctrl": I_CTRL, "lo": I_LO}
    for output, units in UNITS.items():
        if abs(wanted[output] - units * unit) > 1e-9:
            raise ParameterError(f"bias: {output} wants {wanted[output]} nA, the mirrors give "
                                 f"{units} x {unit} nA")


def bias_module(name="bias"):
    """Self-biased subthreshold beta multiplier with an explicit start-up."""
    check_currents()
    p11 = mirror_module(catalog.find("mirror_p11"))
    p14 = mirror_module(catalog.find("mirror_p14"))
    n14 = mirror_module(catalog.find("mirror_n14"))
    mb = kit.HV_NMOS(MB_UNIT)
    res = kit.RHIGH(RES_SEGMENT)

    module = h.Module(name=name)
    for port in ("VDD", "VSS", "ILO", "IHI", "ICTRL"):
        module.add(h.Port(name=port))
    segments = [f"R{index}" for index in range(1, RES_SEGMENTS)]
    for signal in ["PG", "NG", "NS", "Z"] + segments:
        module.add(h.Signal(name=signal))
    net = module.get

    # PMOS diodes and outputs
    module.add(p14(IN=net("PG"), OUT=net("IHI"), S=net("VDD"), B=net("VDD")), name="p_hi")
    module.add(p11(IN=net("PG"), OUT=net("ICTRL"), S=net("VDD"), B=net("VDD")), name="p_ctrl1")
    module.add(p11(IN=net("PG"), OUT=net("ICTRL"), S=net("VDD"), B=net("VDD")), name="p_ctrl2")
    module.add(p11(IN=net("PG"), OUT=net("NG"), S=net("VDD"), B=net("VDD")), name="p_core")

    # NMOS diode with the ILO output, and MB
    module.add(n14(IN=net("NG"), OUT=net("ILO"), S=net("VSS"), B=net("VSS")), name="n_lo")
    for index in range(K_UNITS):
        module.add(mb(d=net("PG"), g=net("NG"), s=net("NS"), b=net("VSS")), name=f"mb_{index}")

    # degeneration resistor
    ends = ["NS"] + segments + ["VSS"]
    for index in range(RES_SEGMENTS):
        module.add(res(p=net(ends[index]), n=net(ends[index + 1]), b=net("VSS")),
                   name=f"r_{index}")

    # start-up
    module.add(kit.HV_NMOS(SU_COPY)(d=net("Z"), g=net("NG"), s=net("VSS"), b=net("VSS")),
               name="su_copy")
    module.add(kit.HV_PMOS(SU_LEAK)(d=net("Z"), g=net("VDD"), s=net("VDD"), b=net("VDD")),
               name="su_leak")
    module.add(kit.CAP_CMIM(SU_CAP)(p=net("VDD"), n=net("Z")), name="su_cap")
    module.add(kit.HV_NMOS(SU_PULL)(d=net("PG"), g=net("Z"), s=net("VSS"), b=net("VSS")),
               name="su_pull")
    return module


BLOCKS    = {"bias": bias_module}
GENERATOR = "mamris/blocks/bias.py"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    return write_blocks(BLOCKS, GENERATOR, "Write the bias reference netlist", argv)


if __name__ == "__main__":
    sys.exit(main())
