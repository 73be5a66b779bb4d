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
# Replica of each pass device, diode-connected on its gate: a stack of
# short devices at the pass device's own length, so that the mirror ratio
# follows it over temperature.  A single 0.3 x 2 um device doubled the drop
# at 10 uA at ss and 125 C.  The ratio, about 3,000, sets the gate pole
# against the B pole and the drop at 45 uA.
REPLICA_N       = IhpMosHvParams(w=0.5 * µ, l=0.45 * µ)
REPLICA_N_STACK = 14
REPLICA_P       = IhpMosHvParams(w=0.5 * µ, l=0.40 * µ)
REPLICA_P_STACK = 15



def add_replica(module, device, stack, gate, source, body):
    """Diode-connected stack from the gate net down to the source net."""
    nets = [module.get(gate)]
    nets += [module.add(h.Signal(name=f"{gate}_stack_{index}")) for index in range(1, stack)]
    nets += [module.get(source)]
    for index in range(stack):
        module.add(device(d=nets[index], g=module.get(gate), s=nets[index + 1], b=module.get(body)),
                   name=f"replica_{index}")


# Mirror cells taken from the catalog.  The narrow side's copy onto the
# pass gate uses the load cell.
LOAD_MIRROR   = {"n": "mirror_p11", "p": "mirror_n11"}
SINK_MIRROR   = {"n": "mirror_n11", "p": "mirror_p11"}


# ----------------------------------------------------------------------------
# D2: ground-side active diode
# ----------------------------------------------------------------------------
def adiode_lo_module(name="adiode_lo"):
    """NMOS pass device from VSS to B under a ground-compatible source-input amplifier.

    The pair's wide side sits on VSS and is diode-connected, the narrow side
    takes SENSE at its source.  The narrow side's drain current is mirrored
    onto G2 against a sink equal to the wide side's current, so G2 receives
    current only once VSS - VSENSE passes UT ln(W1/W2).  That surplus flows
    into a diode-connected replica of the pass device, which the pass device
    mirrors.  SENSE is the Kelvin sense of B and is tied to B above the block.
    """
    pair = pair_module(catalog.find("pair_d2"))
    load = mirror_module(catalog.find(LOAD_MIRROR["n"]))
    sink = mirror_module(catalog.find(SINK_MIRROR["n"]))
    switch = powersw_module(catalog.find("powersw_d2"))
    replica = kit.HV_NMOS(REPLICA_N)

    module = h.Module(name=name)
    for port in ("B", "VSS", "VDD", "IBIAS", "G2", "SENSE"):
        module.add(h.Port(name=port))
    for net in ("G", "X", "NB"):
        module.add(h.Signal(name=net))
    net = module.get

    # input pair, wide side diode-connected on VSS
    module.add(pair(S1=net("VSS"), S2=net("SENSE"), G=net("G"), D1=net("G"), D2=net("X"),
                    B=net("VSS")), name="pair")

    # wide side load and the bias of the sink, both from IBIAS
    for cell, leg in (("load1", "G"), ("bias", "NB")):
        module.add(load(IN=net("IBIAS"), OUT=net(leg), S=net("VDD"), B=net("VDD")), name=cell)
    module.add(sink(IN=net("NB"), OUT=net("G2"), S=net("VSS"), B=net("VSS")), name="sink")

    # narrow side onto the pass gate, replica and pass device
    module.add(load(IN=net("X"), OUT=net("G2"), S=net("VDD"), B=net("VDD")), name="output")
    add_replica(module, replica, REPLICA_N_STACK, "G2", "VSS", "VSS")
    module.add(switch(D=net("B"), G=net("G2"), S=net("VSS"), B=net("VSS")), name="pass")
    return module


# ----------------------------------------------------------------------------
# D1: supply-side active diode with a switched n-well
# ----------------------------------------------------------------------------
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
    """PMOS pass device from B to VRECT under a VDD-compatible source-input amplifier.

    The mirror image of D2: the pair's wide side sits on VRECT, the narrow
    side takes SENSE, and the narrow side's current is mirrored onto G1
    against a pull-up equal to the wide side's current.  The surplus flows
    through a diode-connected replica of the pass device from VRECT.  The
    pass device's n-well NW follows the higher of B and VRECT through two
    cross-coupled PMOS, and the pair's own well stays on VDD so that its
    offset is set by the ratio alone.  NW is a port because the conduction
    detector of pzctrl shares it.
    """
    pair = pair_module(catalog.find("pair_d1"))
    load = mirror_module(catalog.find(LOAD_MIRROR["p"]))
    source = mirror_module(catalog.find(SINK_MIRROR["p"]))
    switch = powersw_module(catalog.find("powersw_d1"))
    replica = kit.HV_PMOS(REPLICA_P)
    well = kit.HV_PMOS(WELL_SWITCH)
    keeper = kit.HV_PMOS(WELL_KEEPER)
    coupling = kit.CAP_CMIM(WELL_COUPLING)

    module = h.Module(name=name)
    for port in ("B", "VRECT", "VDD", "VSS", "IBIAS", "G1", "NW", "SENSE"):
        module.add(h.Port(name=port))
    for net in ("G", "X", "PB"):
        module.add(h.Signal(name=net))
    net = module.get

    # input pair, wide side diode-connected on VRECT
    module.add(pair(S1=net("VRECT"), S2=net("SENSE"), G=net("G"), D1=net("G"), D2=net("X"),
                    B=net("VDD")), name="pair")

    # wide side load and the bias of the pull-up, both from IBIAS
    for cell, leg in (("load1", "G"), ("bias", "PB")):
        module.add(load(IN=net("IBIAS"), OUT=net(leg), S=net("VSS"), B=net("VSS")), name=cell)
    module.add(source(IN=net("PB"), OUT=net("G1"), S=net("VDD"), B=net("VDD")), name="pullup")

    # narrow side onto the pass gate, replica and pass device
    module.add(load(IN=net("X"), OUT=net("G1"), S=net("VSS"), B=net("VSS")), name="output")
    add_replica(module, replica, REPLICA_P_STACK, "G1", "VRECT", "NW")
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
