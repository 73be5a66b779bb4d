# ============================================================================
# sizing.py   Source equations and device sizes of the rectifier
# ============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches.signoff_sim import ROOT, SimError, Where, pick, simulate
from mamris.primitives.params import RingMosParams
from mamris.primitives.schematic import ring_mos_module, spice_text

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


# ----------------------------------------------------------------------------
# Limits read from the specification
# ----------------------------------------------------------------------------
SUFFIX = {"k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9}


def spice_number(text):
    """A number as a limits file writes it, e.g. 80k or 1.2."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*(meg|k|m|u|n)?\s*", str(text))
    if not match:
        raise SizingError(f"'{text}' is not a number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SizingError(f"'{text}' is not a number") from None
    return value * SUFFIX.get(match.group(2) or "", 1.0)


def spec_row(path, name):
    """One [[spec]] row of a limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: unreadable ({error})") from None
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise SizingError(f"{path}: {len(rows)} rows named {name}, expected one")
    return rows[0]


def row_bound(path, name, key):
    row = spec_row(path, name)
    if key not in row:
        raise SizingError(f"{path}: row {name} has no {key}")
    return positive(f"{name}.{key}", row[key])


def lowest_vrect(limits, source=SOURCE):
    """VRECT at the lightest-loaded efficiency floor of the load range, V.

    The gate drive of both switches is VRECT.  At RL 80 kOhm and the eff_80k
    floor the delivered power, and with it VRECT, is lowest.
    """
    row = spec_row(limits, "eff_80k")
    efficiency = positive("eff_80k.min", row.get("min")) / 100
    rl = spice_number((row.get("at") or {}).get("rl", ""))
    return math.sqrt(efficiency * p_max(source) * positive("RL", rl))


# ----------------------------------------------------------------------------
# Kit figures from ngspice
# ----------------------------------------------------------------------------
FINGER_UM   = 10.0
LENGTH_UM   = {"n": 0.45, "p": 0.40}
PROBE_UM    = 4.0                      # W and L of each mismatch device
SAMPLES     = 40
CORNERS     = [f"{process}_{temp}" for process in ("tt", "ss", "ff", "sf", "fs")
               for temp in ("cold", "room", "hot")]
RON_ROW     = {"n": "finger_ron_n", "p": "finger_ron_p"}
TAKEOVER_ROW = "finger_takeover"
SPREAD_ROW  = {"n": ("mismatch_ss_n", "mismatch_count_n"), "p": ("mismatch_ss_p", "mismatch_count_p")}

CONFIG      = ROOT / "signoff" / "sizing_study.toml"
FOLDER      = ROOT / "build" / "study" / "sizing"
PZRECT      = ROOT / "signoff" / "pzrect.limits.toml"
PRIMITIVES  = ROOT / "signoff" / "primitives.limits.toml"
SIZES       = ROOT / "mamris" / "primitives" / "sizes.toml"


def study_cells():
    cells = [RingMosParams(f"bare_{kind}", kind, FINGER_UM, LENGTH_UM[kind]) for kind in "np"]
    cells += [RingMosParams(f"mm_{kind}", kind, PROBE_UM, PROBE_UM) for kind in "np"]
    return cells


def write_cells(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for params in study_cells():
        (folder / f"{params.name}.spice").write_text(spice_text(ring_mos_module(params)))


def defines(folder):
    folder = Path(folder).resolve()
    if not folder.is_relative_to(ROOT):
        raise SizingError(f"{folder} is outside the project; signoff reads paths from {ROOT}")
    return {"folder": folder.relative_to(ROOT).as_posix()}


def finger_ron(rows, drives, corners=CORNERS):
    """On-resistance of one finger, Ohm, by (polarity, corner, gate drive)."""
    values = {}
    for kind, name in RON_ROW.items():
        row = pick(rows, name, "Ohm", "schematic")
        for corner in corners:
            for drive in drives:
                values[(kind, corner, drive)] = positive(f"{name} at {corner}, {drive:g} V",
                                                         row.value(Where.of(corner, vdd=drive)))
    return values


def pelgrom(sums_uv2, counts, area_um2):
    """VT coefficient, mV um, pooled over runs of `counts` devices each."""
    sums_uv2, counts = list(sums_uv2), list(counts)
    if not sums_uv2 or len(sums_uv2) != len(counts):
        raise SizingError(f"{len(sums_uv2)} sums of squares against {len(counts)} counts")
    freedom = 0
    for total, count in zip(sums_uv2, counts):
        if not isinstance(total, (int, float)) or not math.isfinite(total) or total < 0:
            raise SizingError(f"sum of squares '{total}' is not a finite number of at least 0")
        if count != int(count) or count < 2:
            raise SizingError(f"run of {count} devices, at least 2 are needed")
        freedom += int(count) - 1
    sigma_mv = math.sqrt(sum(sums_uv2) / freedom) / 1e3
    return positive("VT coefficient", sigma_mv * math.sqrt(positive("area", area_um2)))


def coefficients(rows, samples=SAMPLES):
    """VT coefficient of each type, mV um."""
    found = {}
    for kind, (sums_name, count_name) in SPREAD_ROW.items():
        sums = pick(rows, sums_name, "uV2", "schematic").samples(samples, "tt_room")
        counts = pick(rows, count_name, "devices", "schematic").samples(samples, "tt_room")
        found[kind] = pelgrom(sums, counts, PROBE_UM * PROBE_UM)
    return found


def finger_figures(folder=FOLDER, drives=(), corners=None, jobs=2):
    """Finger on-resistance, Ohm, at every point (or one corner) and drive."""
    write_cells(folder)
    runs = Path(folder) / "runs" / ("bare" if corners is None else "bare_" + "_".join(corners))
    on = simulate(CONFIG, "bare", runs, corner=None if corners is None else ",".join(corners),
                  schematic=True, samples=0, at={"vdd": list(drives)}, defines=defines(folder),
                  jobs=jobs)
    return finger_ron(on, drives, CORNERS if corners is None else corners)


def finger_takeover(rows, drives, corners=CORNERS):
    """Time one NMOS finger takes to clear CP after a reset edge, us."""
    row = pick(rows, TAKEOVER_ROW, "us", "schematic")
    return {("n", corner, drive): positive(f"{TAKEOVER_ROW} at {corner}, {drive:g} V",
                                           row.value(Where.of(corner, vdd=drive)))
            for corner in corners for drive in drives}


def takeover_figures(folder=FOLDER, drives=(), jobs=2):
    write_cells(folder)
    rows = simulate(CONFIG, "takeover", Path(folder) / "runs" / "takeover", schematic=True,
                    samples=0, at={"vdd": list(drives)}, defines=defines(folder), jobs=jobs)
    return finger_takeover(rows, drives)


def kit_figures(folder=FOLDER, drives=(), jobs=2):
    """Finger on-resistance at every point and drive, and the VT coefficients."""
    ron = finger_figures(folder, drives, jobs=jobs)
    spread = simulate(CONFIG, "mismatch", Path(folder) / "runs" / "mismatch", corner="tt_room",
                      schematic=True, samples=SAMPLES, defines=defines(folder), jobs=jobs)
    return ron, coefficients(spread)


# ----------------------------------------------------------------------------
# Switches and pass devices
# ----------------------------------------------------------------------------
# SW2 and D2 are NMOS, SW1 and D1 are PMOS.  A pass device must carry the
# peak transducer current with no more drop than its diode's preset offset
# at -40 C, or its op-amp leaves regulation at the peak.
SWITCHES = {"sw2": "n", "sw1": "p"}
PASSES   = {"d2": "n", "d1": "p"}


def worst(values, polarity, drive):
    """Corner and value of the largest finger resistance at one gate drive."""
    found = [(ohm, corner) for (kind, corner, level), ohm in values.items()
             if kind == polarity and math.isclose(level, drive)]
    if not found:
        raise SizingError(f"no {polarity} finger value at a gate drive of {drive:g} V")
    for ohm, corner in found:
        positive(f"{polarity} finger at {corner}, {drive:g} V", ohm)
    ohm, corner = max(found)
    return corner, ohm


def fingers_for(finger_ohm, target_ohm):
    """Whole fingers that bring one finger's resistance to the target or under."""
    count = positive("finger resistance", finger_ohm) / positive("target", target_ohm)
    return max(1, math.ceil(count - 1e-9))


# ----------------------------------------------------------------------------
# D2 at the negative reset edge (second review, case 1)
# ----------------------------------------------------------------------------
# After the edge D2 alone pulls B back from -VRECT with its gate at VDD.  The
# fingers are sized for a share of the 1 us limit, leaving the rest for the
# op-amp's delay, the wiring and the reset switch.
EDGE_SHARE = 0.8


def edge_fingers(takeover, drives, limit_us):
    """Worst one-finger takeover over the points and drives, and the fingers it needs."""
    if not drives:
        raise SizingError("no reset-edge drive given")
    found = [(*reversed(worst(takeover, "n", drive)), drive) for drive in drives]
    us, corner, drive = max(found)
    return corner, drive, us, fingers_for(us, EDGE_SHARE * positive("edge limit", limit_us))


# ----------------------------------------------------------------------------
# Input pairs (design review DR7)
# ----------------------------------------------------------------------------
# The load mirror refers its VT mismatch to the input one to one.  The
# threshold difference is not divided by the slope factor, which leaves the
# sigma some 30 % high.
RATIOS       = [(4, 3), (8, 6), (3, 2), (6, 4), (2, 1), (4, 2)]
FINGER_SIZES = [2.0, 4.0, 6.0]
SIGMAS       = 3.5
COLD_C       = -40
HOT_C        = 125
ROOM_C       = 27
CONDUCTION_MV = 15.0        # diode conduction booked in the loss budget
INPUT_TYPE   = {"d2": "n", "d1": "p"}
LOAD_TYPE    = {"d2": "p", "d1": "n"}

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_mv(temp_c):
    return 1e3 * BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class PairChoice:
    fingers_1: int
    fingers_2: int
    finger_um: float
    sigma_mv:  float
    cold_mv:   float
    room_mv:   float
    hot_mv:    float

    @property
    def margin_mv(self):
        return self.cold_mv - SIGMAS * self.sigma_mv

    @property
    def area_um2(self):
        return (self.fingers_1 + self.fingers_2) * self.finger_um ** 2


def amplifier_sigma(input_coefficient, fingers_1, fingers_2, finger_um,
                    load_coefficient, load_area_um2):
    """Offset sigma of pair and 1:1 load mirror, mV."""
    area = positive("finger area", finger_um) ** 2
    pair = input_coefficient ** 2 * (1 / (fingers_1 * area) + 1 / (fingers_2 * area))
    load = 2 * load_coefficient ** 2 / positive("load unit area", load_area_um2)
    return math.sqrt(pair + load)


def pair_choice(fingers_1, fingers_2, finger_um, input_coefficient, load_coefficient, load_area_um2):
    ratio = math.log(fingers_1 / fingers_2)
    sigma = amplifier_sigma(input_coefficient, fingers_1, fingers_2, finger_um,
                            load_coefficient, load_area_um2)
    return PairChoice(fingers_1, fingers_2, finger_um, sigma,
                      thermal_mv(COLD_C) * ratio, thermal_mv(ROOM_C) * ratio, thermal_mv(HOT_C) * ratio)


def choose_pair(choices, floor_mv):
    """Least offset that keeps floor_mv at 3.5 sigma at -40 C, then least area."""
    fitting = [choice for choice in choices
               if choice.margin_mv >= floor_mv and choice.hot_mv <= CONDUCTION_MV]
    if not fitting:
        raise SizingError(f"no pair keeps {floor_mv:g} mV at {SIGMAS:g} sigma at {COLD_C} C "
                          f"within {CONDUCTION_MV:g} mV at {HOT_C} C")
    return min(fitting, key=lambda choice: (round(choice.room_mv, 6), choice.area_um2,
                                            -choice.margin_mv))


# ----------------------------------------------------------------------------
# Bias currents (architecture budget at VRECT 1.4 V, 27 C)
# ----------------------------------------------------------------------------
# Each consumer's budget is shared equally by its branches.  The op-amp has
# two pair branches, an output stage and its bias input; pzctrl has two
# detector loads, two starved inverters and the dead-time stage; the bias
# block has its two core branches and the start-up path.
BUDGET_NA = {"bias": 60.0, "adiode_hi": 80.0, "adiode_lo": 80.0, "pzctrl": 50.0}
BRANCHES  = {"bias": 3, "adiode_hi": 4, "adiode_lo": 4, "pzctrl": 5}


def branch_currents(budget=BUDGET_NA, branches=BRANCHES):
    if set(budget) != set(branches):
        raise SizingError(f"budget names {sorted(budget)} and branch names {sorted(branches)} differ")
    return {name: positive(f"{name} budget", budget[name]) / branches[name] for name in budget}


# ----------------------------------------------------------------------------
# Whole sizing
# ----------------------------------------------------------------------------
@dataclass
class Sizing:
    drive_v:      float
    switch_limit: float
    ron:          dict
    coefficients: dict
    pairs:        dict
    switches:     dict
    passes:       dict
    currents:     dict
    edge:         tuple = ()


def size(ron, coefficients, drive, switch_limit_ohm, floor_mv, load_units, source=SOURCE,
         takeover=None, edge_drives=(), edge_limit_us=None):
    """Device sizes from the kit figures.

    load_units maps a load type to the W and L of its mirror unit, um.  With
    takeover figures D2 also gets the fingers that the reset edge needs.
    """
    for kind in "np":
        positive(f"{kind} VT coefficient", coefficients.get(kind))
    pairs = {}
    for diode, kind in INPUT_TYPE.items():
        load = LOAD_TYPE[diode]
        width, length = load_units[load]
        choices = [pair_choice(a, b, finger, coefficients[kind], coefficients[load], width * length)
                   for (a, b) in RATIOS for finger in FINGER_SIZES]
        pairs[diode] = choose_pair(choices, floor_mv)

    switches = {}
    for name, kind in SWITCHES.items():
        corner, ohm = worst(ron, kind, drive)
        switches[name] = (corner, ohm, fingers_for(ohm, switch_limit_ohm))

    passes = {}
    for name, kind in PASSES.items():
        corner, ohm = worst(ron, kind, drive)
        target = pairs[name].cold_mv * 1e-3 / source.ip
        passes[name] = (corner, ohm, target, fingers_for(ohm, target))

    edge = ()
    if takeover is not None:
        edge = edge_fingers(takeover, edge_drives, edge_limit_us)
        corner, ohm, target, count = passes["d2"]
        passes["d2"] = (corner, ohm, target, max(count, edge[-1]))

    return Sizing(drive, switch_limit_ohm, ron, coefficients, pairs, switches, passes,
                  branch_currents(), edge)


# ----------------------------------------------------------------------------
# Sizes file and report
# ----------------------------------------------------------------------------
def sizes_text(result):
    lines = ["# " + "=" * 76,
             "# sizes.toml   Rectifier device sizes from the sizing study",
             "# " + "=" * 76,
             "# Generated by mamris/study/sizing.py (make sizing), do not edit.  The",
             "# catalog of the primitives reads it.",
             ""]
    for name, kind in {**SWITCHES, **PASSES}.items():
        fingers = (result.switches.get(name) or result.passes.get(name))[-1]
        lines += [f"[switch.{name}]",
                  f'polarity = "{kind}"',
                  f"width    = {FINGER_UM:.2f}",
                  f"fingers  = {fingers}",
                  f"length   = {LENGTH_UM[kind]:.2f}",
                  ""]
    for name, choice in result.pairs.items():
        lines += [f"[pair.{name}]",
                  f'polarity  = "{INPUT_TYPE[name]}"',
                  f"width     = {choice.finger_um:.2f}",
                  f"length    = {choice.finger_um:.2f}",
                  f"fingers_1 = {choice.fingers_1}",
                  f"fingers_2 = {choice.fingers_2}",
                  ""]
    lines.append("[bias]")
    for name, current in result.currents.items():
        lines.append(f"{name + '_na':<13}= {current:.1f}")
    return "\n".join(lines) + "\n"


def report(result, source=SOURCE):
    lines = ["source",
             f"  VOC {voc(source):.4f} V  Pmax {1e6 * p_max(source):.3f} uW  "
             f"Ropt {1e-3 * r_opt(source):.1f} kOhm  full bridge (VD 0.4 V) "
             f"{1e6 * p_conventional(0.4, source):.3f} uW",
             f"  {'RL':>6} {'VRECT':>7} {'P eq6':>8} {'Qloss':>7} {'Qrect':>7}"]
    for rl in (80e3, 100e3, 120e3):
        vrect = vrect_at(rl, source)
        lines.append(f"  {rl / 1e3:>5.0f}k {vrect:>7.4f} {1e6 * power_eq6(rl, source):>8.3f} "
                     f"{1e9 * q_loss(vrect, source):>7.2f} {1e9 * q_rect(vrect, source):>7.2f}")
    lines += [f"  Qavail {1e9 * q_avail(source):.2f} nC per cycle",
              f"gate drive {result.drive_v:.3f} V (lowest VRECT of the load range)",
              "worst finger  " + "  ".join(
                  f"{kind} {drive:.3f} V {corner} {ohm:.1f} Ohm"
                  for kind in "np" for drive in sorted({level for (_, _, level) in result.ron})
                  for corner, ohm in [worst(result.ron, kind, drive)]),
              f"VT coefficients  n {result.coefficients['n']:.3f} mV um  "
              f"p {result.coefficients['p']:.3f} mV um"]
    for name, (corner, ohm, count) in result.switches.items():
        lines.append(f"{name:<4} worst {corner:<8} {ohm:8.1f} Ohm/finger  target "
                     f"{result.switch_limit:6.1f} Ohm  fingers {count:3d}  {ohm / count:6.1f} Ohm")
    for name, (corner, ohm, target, count) in result.passes.items():
        lines.append(f"{name:<4} worst {corner:<8} {ohm:8.1f} Ohm/finger  target "
                     f"{target:6.1f} Ohm  fingers {count:3d}  {ohm / count:6.1f} Ohm")
    if result.edge:
        corner, drive, us, count = result.edge
        conduction = fingers_for(result.passes["d2"][1], result.passes["d2"][2])
        lines.append(f"d2   reset edge worst {corner} at {drive:g} V  {us:.2f} us/finger  target "
                     f"{EDGE_SHARE:g} x limit  fingers {count:3d}  {us / count:.3f} us  "
                     f"(conduction alone {conduction})")
    for name, choice in result.pairs.items():
        lines.append(f"pair {name} {choice.fingers_1}:{choice.fingers_2} at {choice.finger_um:g} x "
                     f"{choice.finger_um:g} um  offset {choice.cold_mv:.2f} / {choice.room_mv:.2f} / "
                     f"{choice.hot_mv:.2f} mV  sigma {choice.sigma_mv:.3f} mV  "
                     f"margin {choice.margin_mv:.2f} mV  area {choice.area_um2:g} um2")
    lines.append("bias  " + "  ".join(f"{name} {current:.1f} nA"
                                      for name, current in result.currents.items()))
    return lines


def load_units():
    """W and L of the 1:1 mirror unit of each type, from the catalog."""
    from mamris.primitives import catalog
    units = {}
    for kind in "np":
        cell = catalog.find(f"mirror_{kind}11")
        units[kind] = (cell.width, cell.length)
    return units


def row_drive(path=PRIMITIVES):
    """Gate drive of the switch rows, V."""
    drives = {positive(f"{name} at vdd", (spec_row(path, name).get("at") or {}).get("vdd"))
              for name in ("switch_ron_n", "switch_ron_p")}
    if len(drives) != 1:
        raise SizingError(f"switch_ron_n and switch_ron_p are held at different drives {sorted(drives)}")
    return drives.pop()


def run(folder=FOLDER, jobs=2, source=SOURCE):
    drive = round(lowest_vrect(PZRECT, source), 3)
    ron, coefficient = kit_figures(folder, drives=(drive, row_drive()), jobs=jobs)
    limit = row_bound(PRIMITIVES, "switch_ron_n", "max")
    if not math.isclose(limit, row_bound(PRIMITIVES, "switch_ron_p", "max")):
        raise SizingError("switch_ron_n and switch_ron_p have different limits")
    floor = row_bound(PZRECT, "offset_lo_mismatch", "min")
    edge_row = spec_row(PZRECT, "d2_late_held")
    edge_drives = [positive("d2_late_held at vdd", value)
                   for value in (edge_row.get("at") or {}).get("vdd") or []]
    takeover = takeover_figures(folder, edge_drives, jobs=jobs)
    return size(ron, coefficient, drive, limit, floor, load_units(), source,
                takeover, edge_drives, row_bound(PZRECT, "d2_late_held", "max"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Rectifier sizing from eqs. (1) to (8) and kit figures")
    parser.add_argument("--out", default=str(FOLDER))
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    parser.add_argument("--write", action="store_true", help=f"write {SIZES.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    try:
        result = run(Path(args.out), jobs=args.jobs)
    except (SimError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    lines = report(result)
    print("\n".join(lines))
    Path(args.out, "report.txt").write_text("\n".join(lines) + "\n")
    if args.write:
        SIZES.write_text(sizes_text(result))
        print(f"sizing: wrote {SIZES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
