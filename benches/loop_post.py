# ============================================================================
# loop_post.py   Phase and gain margins of the active diode loops
# ============================================================================

import math
import os
import sys
from pathlib import Path

DIODES     = ("lo", "hi")
CURRENTS   = ("1u", "10u", "45u")
MIN_POINTS = 10


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def read_record(path):
    """Frequencies and complex loop gains of a wrdata record of T."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")

    frequencies, gains = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not all numbers") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not finite")
        if frequency <= 0:
            raise RecordError(f"{path}:{number}: the frequency {frequency:g} Hz is not positive")
        if real == 0 and imaginary == 0:
            raise RecordError(f"{path}:{number}: T is zero, so it has no magnitude in dB")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))

    if len(frequencies) < MIN_POINTS:
        raise RecordError(f"{path}: {len(frequencies)} points, at least {MIN_POINTS} are needed")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RecordError(f"{path}: the frequency does not rise at every point")
    return frequencies, gains


# ----------------------------------------------------------------------------
# Bode form
# ----------------------------------------------------------------------------
def bode(gains):
    """|T| in dB and the phase in degrees, unwrapped from the first point.

    The first point's angle lies in (-180, 180], and every later point
    moves by less than half a turn from the one before.
    """
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    angles = [math.degrees(math.atan2(gain.imag, gain.real)) for gain in gains]
    phases = [180.0 if angles[0] == -180.0 else angles[0]]
    for earlier, later in zip(angles, angles[1:]):
        phases.append(phases[-1] + math.remainder(later - earlier, 360.0))
    return magnitudes, phases


def interpolate(frequencies, values, index, share):
    """Log frequency and a value a share of the way from point index to the next."""
    low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
    return (10 ** (low + share * (high - low)),
            values[index] + share * (values[index + 1] - values[index]))


def unity_crossings(frequencies, magnitudes, phases):
    """Frequency and phase at every sign change of |T| in dB.

    Both are interpolated linearly in dB against log frequency.  A point
    exactly at 0 dB counts as below unity.
    """
    found = []
    for index in range(len(frequencies) - 1):
        before, after = magnitudes[index], magnitudes[index + 1]
        if (before > 0) != (after > 0):
            share = before / (before - after)
            found.append(interpolate(frequencies, phases, index, share))
    return found


def phase_crossings(frequencies, magnitudes, phases):
    """Frequency and |T| in dB wherever the phase passes -180 + k 360, k <= 0."""
    found = []
    for index in range(len(frequencies) - 1):
        before, after = phases[index], phases[index + 1]
        level = -180.0
        while level >= min(before, after):
            if (before > level) != (after > level):
                share = (before - level) / (before - after)
                found.append(interpolate(frequencies, magnitudes, index, share))
            level -= 360.0
    return found


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def margins(frequencies, gains):
    """Phase margin, gain margin, first unity crossing and |T| at the first point.

    The phase margin is the least over every unity crossing, and 180 degrees
    for a loop that stays under unity.  The gain margin is the least over
    every pass of the phase through -180 + k 360.  A loop whose phase never
    gets there reports |T| at the top frequency, a lower bound because |T|
    still falls.  |T| must lie under unity at the top frequency, or else the
    loop is undecided.
    """
    magnitudes, phases = bode(gains)
    if magnitudes[-1] >= 0:
        raise RecordError(f"|T| is {magnitudes[-1]:.3f} dB at the top frequency of "
                          f"{frequencies[-1]:.6g} Hz, so the margins are undecided")

    unity = unity_crossings(frequencies, magnitudes, phases)
    if unity:
        phase_margin = min(180.0 + phase for _, phase in unity)
        crossover = unity[0][0]
    else:
        phase_margin = 180.0
        crossover = 0.0

    reversal = phase_crossings(frequencies, magnitudes, phases)
    if reversal:
        gain_margin = min(-magnitude for _, magnitude in reversal)
    else:
        gain_margin = -magnitudes[-1]

    return {"pm": phase_margin, "gm": gain_margin, "fc": crossover, "t0": magnitudes[0]}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def figures(folder):
    """Lines 'name = value' of every record, the least per diode and overall,
    and the errors.  A least is left out when one of its records failed.
    """
    found, errors = {}, []
    for diode in DIODES:
        for current in CURRENTS:
            name = f"{diode}_{current}"
            try:
                found[name] = margins(*read_record(Path(folder) / f"loop_{name}.dat"))
            except RecordError as error:
                errors.append(f"{name}: {error}")

    lines = []
    for diode in DIODES:
        names = [f"{diode}_{current}" for current in CURRENTS if f"{diode}_{current}" in found]
        lines += [f"pm_{name}_deg = {found[name]['pm']:.3f}" for name in names]
        lines += [f"gm_{name}_db = {found[name]['gm']:.3f}" for name in names]
        lines += [f"fc_{name}_hz = {found[name]['fc']:.3f}" for name in names]
        lines += [f"t0_{name}_db = {found[name]['t0']:.3f}" for name in names]

    every = [f"{diode}_{current}" for diode in DIODES for current in CURRENTS]
    groups = [(f"{key}_{diode}_{unit}", key, [name for name in every if name.startswith(diode)])
              for key, unit in (("pm", "deg"), ("gm", "db")) for diode in DIODES]
    groups += [("pm_deg", "pm", every), ("gm_db", "gm", every)]
    for label, key, names in groups:
        if all(name in found for name in names):
            lines.append(f"{label} = {min(found[name][key] for name in names):.3f}")
    return lines, errors


def main(folder):
    lines, errors = figures(folder)
    print("\n".join(lines))
    for error in errors:
        print(f"loop_post: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
