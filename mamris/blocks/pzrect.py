# ============================================================================
# pzrect.py   Hdl21 generator of the rectifier top cell
# ============================================================================

import sys

import hdl21 as h

from mamris.blocks.adiode import adiode_hi_module, adiode_lo_module
from mamris.blocks.bias import bias_module
from mamris.blocks.netlists import write_blocks
from mamris.blocks.pzctrl import pzctrl_module
from mamris.primitives import catalog
from mamris.primitives.schematic import powersw_module

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
PINS   = ("A", "B", "VRECT", "VDD", "VSS")
PROBES = ("G1", "G2", "CLK", "PCLK", "NCLK")
INNER  = ("NW", "IB_LO", "IB_HI", "IB_CTRL")


# ----------------------------------------------------------------------------
# pzrect
# ----------------------------------------------------------------------------
def pzrect_module(name="pzrect"):
    """D1, D2, SW1, SW2, pzctrl and bias between the transducer pins A and B.

    SW1 holds A at VRECT while PCLK is low and SW2 holds it at VSS while
    NCLK is high.  The probe nets are plain nets of the top cell, so that
    benches reach them as v(x.g1) and the like.
    """
    d1, d2 = adiode_hi_module(), adiode_lo_module()
    control, bias = pzctrl_module(), bias_module()
    sw1 = powersw_module(catalog.find("powersw_sw1"))
    sw2 = powersw_module(catalog.find("powersw_sw2"))

    module = h.Module(name=name)
    for port in PINS:
        module.add(h.Port(name=port))
    for signal in PROBES + INNER:
        module.add(h.Signal(name=signal))
    net = module.get
    rails = dict(VDD=net("VDD"), VSS=net("VSS"))

    # active diodes, SENSE on B
    module.add(d1(B=net("B"), VRECT=net("VRECT"), IBIAS=net("IB_HI"), G1=net("G1"), NW=net("NW"),
                  SENSE=net("B"), **rails), name="d1")
    module.add(d2(B=net("B"), IBIAS=net("IB_LO"), G2=net("G2"), SENSE=net("B"), **rails),
               name="d2")

    # reset switches
    module.add(sw1(D=net("A"), G=net("PCLK"), S=net("VRECT"), B=net("VRECT")), name="sw1")
    module.add(sw2(D=net("A"), G=net("NCLK"), S=net("VSS"), B=net("VSS")), name="sw2")

    # control and bias
    module.add(control(B=net("B"), NW=net("NW"), G1=net("G1"), G2=net("G2"), IBIAS=net("IB_CTRL"),
                       CLK=net("CLK"), PCLK=net("PCLK"), NCLK=net("NCLK"), **rails), name="ctrl")
    module.add(bias(ILO=net("IB_LO"), IHI=net("IB_HI"), ICTRL=net("IB_CTRL"), **rails),
               name="bias")
    return module


BLOCKS    = {"pzrect": pzrect_module}
GENERATOR = "mamris/blocks/pzrect.py"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    return write_blocks(BLOCKS, GENERATOR, "Write the rectifier netlist", argv)


if __name__ == "__main__":
    sys.exit(main())
