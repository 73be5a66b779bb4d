# ============================================================================
# adiode.py   Hdl21 generators of the active diodes
# ============================================================================

import sys

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpCapParams, IhpMosHvParams
from ihp_hdl21 import primitives as kit

from mamris.blocks.netlists import write_blocks
from mamris.primitives import catalog
from mamris.primitives.schematic import mirror_module, pair_module, powersw_module

# ----------------------------------------------------------------------------
# Sizes outside the primitives, um
# ----------------------------------------------------------------------------
# Output stage of D2: a common-source PMOS that drives the pass gate.  It is
# long to keep its leakage well under the sink current at ff and 125 C.
STAGE_P = IhpMosHvParams(w=4 * µ, l=1 * µ)

# Mirror cells taken from the catalog
LOAD_MIRROR = {"n": "mirror_p11", "p": "mirror_n11"}
SINK_MIRROR = {"n": "mirror_n11", "p": "mirror_p11"}


# ----------------------------------------------------------------------------
# D2: ground-side active diode
# ----------------------------------------------------------------------------
def adiode_lo_module(name="adiode_lo"):
    """NMOS pass device from VSS to B under a ground-compatible source-input op-amp.

    The pair's wide side sits on VSS and is diode-connected, the narrow side
    takes B at its source.  Equal PMOS currents load both sides, so the
    output X falls once VSS - VB passes UT ln(W1/W2), and the common-source
    PMOS then pulls the pass gate G2 up.
    """
    pair = pair_module(catalog.find("pair_d2"))
    load = mirror_module(catalog.find(LOAD_MIRROR["n"]))
    sink = mirror_module(catalog.find(SINK_MIRROR["n"]))
    switch = powersw_module(catalog.find("powersw_d2"))
    stage = kit.HV_PMOS(STAGE_P)

    module = h.Module(name=name)
    for port in ("B", "VSS", "VDD", "IBIAS", "G2"):
        module.add(h.Port(name=port))
    for net in ("G", "X", "NB"):
        module.add(h.Signal(name=net))
    net = module.get

    # input pair, wide side diode-connected on VSS
    module.add(pair(S1=net("VSS"), S2=net("B"), G=net("G"), D1=net("G"), D2=net("X"),
                    B=net("VSS")), name="pair")

    # equal PMOS loads and the bias of the sink, all from IBIAS
    for cell, output in (("load1", "G"), ("load2", "X"), ("bias", "NB")):
        module.add(load(IN=net("IBIAS"), OUT=net(output), S=net("VDD"), B=net("VDD")), name=cell)
    module.add(sink(IN=net("NB"), OUT=net("G2"), S=net("VSS"), B=net("VSS")), name="sink")

    # output stage and pass device
    module.add(stage(d=net("G2"), g=net("X"), s=net("VDD"), b=net("VDD")), name="stage")
    module.add(switch(D=net("B"), G=net("G2"), S=net("VSS"), B=net("VSS")), name="pass")
    return module


# ----------------------------------------------------------------------------
# D1: supply-side active diode with a switched n-well
# ----------------------------------------------------------------------------
# Output stage of D1, the mirror image of D2's
STAGE_N = IhpMosHvParams(w=4 * µ, l=1 * µ)

# Well switch: each device connects the well to the higher of B and VRECT.
# Near the turn-off point both are off, so a long, always-on keeper holds the
# well on VRECT.  Without it the well floats down until the pass device's
# p+ junctions carry its leakage, which at ff and -40 C left D1 off.
WELL_SWITCH = IhpMosHvParams(w=4 * µ, l=0.4 * µ)
WELL_KEEPER = IhpMosHvParams(w=0.3 * µ, l=10 * µ)

# The well is coupled to VRECT and B alike through the pass device's own
# junctions, so at a 10 ns reset edge it would follow only half of B's step
# before the switch turns on.  A MIM capacitor from B to the well, some ten
# times those junctions, carries it along with B.
WELL_COUPLING = IhpCapParams(w=26 * µ, l=26 * µ)


def adiode_hi_module(name="adiode_hi"):
    """PMOS pass device from B to VRECT under a VDD-compatible source-input op-amp.

    The pair's wide side sits on VRECT and is diode-connected, the narrow
    side takes B at its source, and equal NMOS currents load both sides.
    Once VB - VRECT passes UT ln(W1/W2), X rises and the common-source NMOS
    pulls the pass gate G1 down.  The pass device's n-well NW follows the
    higher of B and VRECT through two cross-coupled PMOS, and the pair's
    own well stays on VDD so that its offset is set by the ratio alone.
    NW is a port because the conduction detector of pzctrl shares it.
    """
    pair = pair_module(catalog.find("pair_d1"))
    load = mirror_module(catalog.find(LOAD_MIRROR["p"]))
    source = mirror_module(catalog.find(SINK_MIRROR["p"]))
    switch = powersw_module(catalog.find("powersw_d1"))
    stage = kit.HV_NMOS(STAGE_N)
    well = kit.HV_PMOS(WELL_SWITCH)
    keeper = kit.HV_PMOS(WELL_KEEPER)
    coupling = kit.CAP_CMIM(WELL_COUPLING)

    module = h.Module(name=name)
    for port in ("B", "VRECT", "VDD", "VSS", "IBIAS", "G1", "NW"):
        module.add(h.Port(name=port))
    for net in ("G", "X", "PB"):
        module.add(h.Signal(name=net))
    net = module.get

    # input pair, wide side diode-connected on VRECT
    module.add(pair(S1=net("VRECT"), S2=net("B"), G=net("G"), D1=net("G"), D2=net("X"),
                    B=net("VDD")), name="pair")

    # equal NMOS loads and the bias of the pull-up, all from IBIAS
    for cell, output in (("load1", "G"), ("load2", "X"), ("bias", "PB")):
        module.add(load(IN=net("IBIAS"), OUT=net(output), S=net("VSS"), B=net("VSS")), name=cell)
    module.add(source(IN=net("PB"), OUT=net("G1"), S=net("VDD"), B=net("VDD")), name="pullup")

    # output stage and pass device
    module.add(stage(d=net("G1"), g=net("X"), s=net("VSS"), b=net("VSS")), name="stage")
    module.add(switch(D=net("VRECT"), G=net("G1"), S=net("B"), B=net("NW")), name="pass")

    # well switch
    module.add(well(d=net("NW"), g=net("G1"), s=net("B"), b=net("NW")), name="well_b")
    module.add(well(d=net("NW"), g=net("B"), s=net("VRECT"), b=net("NW")), name="well_r")
    module.add(keeper(d=net("NW"), g=net("VSS"), s=net("VRECT"), b=net("NW")), name="well_keep")
    module.add(coupling(p=net("B"), n=net("NW")), name="well_cap")
    return module


BLOCKS    = {"adiode_lo": adiode_lo_module, "adiode_hi": adiode_hi_module}
GENERATOR = "mamris/blocks/adiode.py"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    return write_blocks(BLOCKS, GENERATOR, "Write the active diode netlists", argv)


if __name__ == "__main__":
    sys.exit(main())
