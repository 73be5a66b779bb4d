# ============================================================================
# pzctrl.py   Hdl21 generator of the rectifier control
# ============================================================================

import sys
from functools import cache

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpCapParams, IhpMosHvParams
from ihp_hdl21 import primitives as kit

from mamris.blocks.netlists import write_blocks
from mamris.primitives import catalog
from mamris.primitives.schematic import mirror_module

# ----------------------------------------------------------------------------
# Device sizes, um
# ----------------------------------------------------------------------------
def mos_n(width, length):
    return kit.HV_NMOS(IhpMosHvParams(w=width * µ, l=length * µ))


def mos_p(width, length):
    return kit.HV_PMOS(IhpMosHvParams(w=width * µ, l=length * µ))


# Conduction detectors: one minimum finger at the pass devices' own length,
# 1/733 of D2 (220 um) and 1/500 of D1 (150 um).
DETECTOR_N = (0.30, 0.45)
DETECTOR_P = (0.30, 0.40)

#                     NMOS           PMOS
LOGIC    = {"n": (0.50, 0.45), "p": (1.00, 0.40)}
DELAY    = {"n": (0.30, 4.00), "p": (0.60, 4.00)}
PREDRIVE = {"n": (1.00, 0.45), "p": (2.00, 0.40)}
PRESET   = (2.00, 2.00)
DRIVE_P  = {"n": (4.00, 0.45), "p": (8.00, 0.40)}
DRIVE_N  = {"n": (2.00, 0.45), "p": (4.00, 0.40)}

# Stages of each dead-time sense chain, odd so that the sense is inverted
SENSE_STAGES = 3

# Detector filter: each starved inverter charges a MIM capacitor with a
# quarter of IBIAS, about 15 us to mid-rail, so a conduction must start or
# stop for that long before it counts.  The active diodes run in a
# relaxation cycle while they deliver, and their gates leave the conduction
# band for a few us at a time, and a reset edge kicks the other diode's
# gate for some ns.  The long-channel inverter after the filter keeps the
# current low while the filter node passes mid-rail.
FILTER = IhpCapParams(w=6 * µ, l=6 * µ)

# Bias split: the IBIAS diode is four mirror_n11 inputs in parallel, so each
# output carries a quarter of the bias current.
BIAS_MIRROR  = "mirror_n11"
LOAD_MIRROR  = "mirror_p11"


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
@cache
def inverter(name, sizes):
    sizes = dict(sizes)
    module = h.Module(name=name)
    for port in ("A", "Y", "VDD", "VSS"):
        module.add(h.Port(name=port))
    net = module.get
    module.add(mos_n(*sizes["n"])(d=net("Y"), g=net("A"), s=net("VSS"), b=net("VSS")), name="n")
    module.add(mos_p(*sizes["p"])(d=net("Y"), g=net("A"), s=net("VDD"), b=net("VDD")), name="p")
    return module


@cache
def nand2(name="pzctrl_nand2"):
    module = h.Module(name=name)
    for port in ("A", "B", "Y", "VDD", "VSS"):
        module.add(h.Port(name=port))
    module.add(h.Signal(name="M"))
    net = module.get
    n, p = mos_n(*LOGIC["n"]), mos_p(*LOGIC["p"])
    module.add(n(d=net("Y"), g=net("A"), s=net("M"), b=net("VSS")), name="na")
    module.add(n(d=net("M"), g=net("B"), s=net("VSS"), b=net("VSS")), name="nb")
    module.add(p(d=net("Y"), g=net("A"), s=net("VDD"), b=net("VDD")), name="pa")
    module.add(p(d=net("Y"), g=net("B"), s=net("VDD"), b=net("VDD")), name="pb")
    return module


@cache
def nor2(name="pzctrl_nor2"):
    module = h.Module(name=name)
    for port in ("A", "B", "Y", "VDD", "VSS"):
        module.add(h.Port(name=port))
    module.add(h.Signal(name="M"))
    net = module.get
    n, p = mos_n(*LOGIC["n"]), mos_p(*LOGIC["p"])
    module.add(n(d=net("Y"), g=net("A"), s=net("VSS"), b=net("VSS")), name="na")
    module.add(n(d=net("Y"), g=net("B"), s=net("VSS"), b=net("VSS")), name="nb")
    module.add(p(d=net("M"), g=net("A"), s=net("VDD"), b=net("VDD")), name="pa")
    module.add(p(d=net("Y"), g=net("B"), s=net("M"), b=net("VDD")), name="pb")
    return module


@cache
def transmission_gate(name="pzctrl_tgate"):
    """Passes A to Y while C is high and CB low."""
    module = h.Module(name=name)
    for port in ("A", "Y", "C", "CB", "VDD", "VSS"):
        module.add(h.Port(name=port))
    net = module.get
    module.add(mos_n(*LOGIC["n"])(d=net("Y"), g=net("C"), s=net("A"), b=net("VSS")), name="n")
    module.add(mos_p(*LOGIC["p"])(d=net("Y"), g=net("CB"), s=net("A"), b=net("VDD")), name="p")
    return module


def logic_inverter():
    return inverter("pzctrl_inv", tuple(LOGIC.items()))


@cache
def flip_flop(name="pzctrl_dff"):
    """Static master-slave D flip-flop, taking D on the rising edge of CK.

    Each latch keeps its state through a feedback inverter and a
    transmission gate, so no node relies on stored charge and no node is
    left floating between two off devices.  A PMOS capacitor from M2 and
    from S1 to VDD lifts both nodes with the supply, so the flip-flop
    powers up with Q low instead of settling from a balanced state.
    """
    module = h.Module(name=name)
    for port in ("D", "CK", "Q", "QB", "VDD", "VSS"):
        module.add(h.Port(name=port))
    for signal in ("CKB", "CKI", "M1", "M2", "MF", "S1"):
        module.add(h.Signal(name=signal))
    net = module.get
    rails = dict(VDD=net("VDD"), VSS=net("VSS"))
    inv, gate = logic_inverter(), transmission_gate()

    # local clocks
    module.add(inv(A=net("CK"), Y=net("CKB"), **rails), name="ck1")
    module.add(inv(A=net("CKB"), Y=net("CKI"), **rails), name="ck2")

    # master, open while CK is low
    module.add(gate(A=net("D"), Y=net("M1"), C=net("CKB"), CB=net("CKI"), **rails), name="tm")
    module.add(inv(A=net("M1"), Y=net("M2"), **rails), name="im")
    module.add(inv(A=net("M2"), Y=net("MF"), **rails), name="fm")
    module.add(gate(A=net("MF"), Y=net("M1"), C=net("CKI"), CB=net("CKB"), **rails), name="km")

    # slave, open while CK is high
    module.add(gate(A=net("M2"), Y=net("S1"), C=net("CKI"), CB=net("CKB"), **rails), name="ts")
    module.add(inv(A=net("S1"), Y=net("Q"), **rails), name="is")
    module.add(inv(A=net("Q"), Y=net("QB"), **rails), name="fs")
    module.add(gate(A=net("QB"), Y=net("S1"), C=net("CKB"), CB=net("CKI"), **rails), name="ks")

    # power-up preset
    preset = mos_p(*PRESET)
    for node in ("M2", "S1"):
        module.add(preset(d=net("VDD"), g=net(node), s=net("VDD"), b=net("VDD")),
                   name=f"preset_{node.lower()}")
    return module


# ----------------------------------------------------------------------------
# pzctrl
# ----------------------------------------------------------------------------
def pzctrl_module(name="pzctrl"):
    """Conduction detectors, clock flip-flops, dead-time stage and drivers.

    Each detector is a one-finger copy of a pass device with its source and
    well on the pass device's and its gate on G1 or G2, loaded by a quarter
    of IBIAS.  A current-starved inverter with a filter capacitor follows
    it, so no gate draws more than that quarter while a detector output
    sits at mid-rail, and a conduction counts only once it has lasted
    about 15 us.  The end of
    a D1 conduction loads QB2 into the first flip-flop and the end of a D2
    conduction loads Q1 into the second, and CLK is Q1 xor Q2.  A repeated
    end of conduction, as after a reset, loads the same value again.
    """
    bias = mirror_module(catalog.find(BIAS_MIRROR))
    load = mirror_module(catalog.find(LOAD_MIRROR))
    inv = logic_inverter()
    delay = inverter("pzctrl_inv_delay", tuple(DELAY.items()))
    predrive = inverter("pzctrl_inv_predrive", tuple(PREDRIVE.items()))
    drive_p = inverter("pzctrl_inv_drive_p", tuple(DRIVE_P.items()))
    drive_n = inverter("pzctrl_inv_drive_n", tuple(DRIVE_N.items()))
    gate, dff, nand, nor = transmission_gate(), flip_flop(), nand2(), nor2()
    unit = catalog.find(LOAD_MIRROR)
    starve_p = mos_p(unit.width, unit.length)
    filter_cap = kit.CAP_CMIM(FILTER)

    module = h.Module(name=name)
    for port in ("B", "NW", "G1", "G2", "VDD", "VSS", "IBIAS", "CLK", "PCLK", "NCLK"):
        module.add(h.Port(name=port))
    signals = ["PB", "DP1", "DN2", "T1", "T2", "U1", "U2", "N1", "M2", "E1_0", "E1", "E2_0",
               "E2_1", "E2", "Q1", "QB1", "Q2", "QB2", "X", "CLKB", "NPRE", "PPRE", "NMID", "PMID",
               "PLOW", "NLOW"]
    signals += [f"{chain}{stage}" for chain in ("PS", "NS") for stage in range(SENSE_STAGES - 1)]
    for signal in signals:
        module.add(h.Signal(name=signal))
    net = module.get
    rails = dict(VDD=net("VDD"), VSS=net("VSS"))

    # bias: four equal sinks from the IBIAS diode
    for cell, output in (("sink1", "DP1"), ("pbias", "PB"), ("starve1", "T1"), ("starve2", "T2")):
        module.add(bias(IN=net("IBIAS"), OUT=net(output), S=net("VSS"), B=net("VSS")), name=cell)
    module.add(load(IN=net("PB"), OUT=net("DN2"), S=net("VDD"), B=net("VDD")), name="load2")

    # D1 detector, DP1 high while D1 conducts
    module.add(mos_p(*DETECTOR_P)(d=net("DP1"), g=net("G1"), s=net("B"), b=net("NW")), name="det1")
    module.add(starve_p(d=net("U1"), g=net("PB"), s=net("VDD"), b=net("VDD")), name="starve1p")
    module.add(mos_p(*LOGIC["p"])(d=net("N1"), g=net("DP1"), s=net("U1"), b=net("VDD")), name="si1p")
    module.add(mos_n(*LOGIC["n"])(d=net("N1"), g=net("DP1"), s=net("T1"), b=net("VSS")), name="si1n")
    module.add(filter_cap(p=net("N1"), n=net("VSS")), name="filter1")
    module.add(delay(A=net("N1"), Y=net("E1_0"), **rails), name="e1a")
    module.add(inv(A=net("E1_0"), Y=net("E1"), **rails), name="e1b")

    # D2 detector, DN2 low while D2 conducts
    module.add(mos_n(*DETECTOR_N)(d=net("DN2"), g=net("G2"), s=net("VSS"), b=net("VSS")), name="det2")
    module.add(starve_p(d=net("U2"), g=net("PB"), s=net("VDD"), b=net("VDD")), name="starve2p")
    module.add(mos_p(*LOGIC["p"])(d=net("M2"), g=net("DN2"), s=net("U2"), b=net("VDD")), name="si2p")
    module.add(mos_n(*LOGIC["n"])(d=net("M2"), g=net("DN2"), s=net("T2"), b=net("VSS")), name="si2n")
    module.add(filter_cap(p=net("M2"), n=net("VSS")), name="filter2")
    module.add(delay(A=net("M2"), Y=net("E2_0"), **rails), name="e2a")
    module.add(inv(A=net("E2_0"), Y=net("E2_1"), **rails), name="e2b")
    module.add(inv(A=net("E2_1"), Y=net("E2"), **rails), name="e2c")

    # clock: two flip-flops in a ring, CLK = Q1 xor Q2
    module.add(dff(D=net("QB2"), CK=net("E1"), Q=net("Q1"), QB=net("QB1"), **rails), name="ff1")
    module.add(dff(D=net("Q1"), CK=net("E2"), Q=net("Q2"), QB=net("QB2"), **rails), name="ff2")
    module.add(gate(A=net("Q1"), Y=net("X"), C=net("QB2"), CB=net("Q2"), **rails), name="xa")
    module.add(gate(A=net("QB1"), Y=net("X"), C=net("Q2"), CB=net("QB2"), **rails), name="xb")
    module.add(inv(A=net("X"), Y=net("CLKB"), **rails), name="xc")
    module.add(inv(A=net("CLKB"), Y=net("CLK"), **rails), name="xd")

    # dead time: each gate waits for the other to be sensed off
    module.add(nor(A=net("CLK"), B=net("PLOW"), Y=net("NPRE"), **rails), name="nsel")
    module.add(predrive(A=net("NPRE"), Y=net("NMID"), **rails), name="ndrv1")
    module.add(drive_n(A=net("NMID"), Y=net("NCLK"), **rails), name="ndrv2")
    module.add(nand(A=net("CLK"), B=net("NLOW"), Y=net("PPRE"), **rails), name="psel")
    module.add(predrive(A=net("PPRE"), Y=net("PMID"), **rails), name="pdrv1")
    module.add(drive_p(A=net("PMID"), Y=net("PCLK"), **rails), name="pdrv2")

    for chain, source, output in (("PS", "PCLK", "PLOW"), ("NS", "NCLK", "NLOW")):
        nodes = [source] + [f"{chain}{stage}" for stage in range(SENSE_STAGES - 1)] + [output]
        for stage in range(SENSE_STAGES):
            module.add(delay(A=net(nodes[stage]), Y=net(nodes[stage + 1]), **rails),
                       name=f"{chain.lower()}{stage}")
    return module


BLOCKS    = {"pzctrl": pzctrl_module}
GENERATOR = "mamris/blocks/pzctrl.py"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    return write_blocks(BLOCKS, GENERATOR, "Write the control netlist", argv)


if __name__ == "__main__":
    sys.exit(main())
