# ============================================================================
# params.py   Parameter classes of the layout primitives
# ============================================================================
# Plain Python only.  The Hdl21 generator (project venv) and the KLayout
# generator (klayout -zz -r) both import this file.

from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Kit limits (SG13_dev nmosHV / pmosHV PCells)
# ----------------------------------------------------------------------------
MODEL       = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
PCELL       = {"n": "nmosHV",       "p": "pmosHV"}
MIN_WIDTH   = {"n": 0.30,           "p": 0.30}
MIN_LENGTH  = {"n": 0.45,           "p": 0.40}
GRID_UM     = 0.01
MIN_RING_UM = 0.30


class ParameterError(ValueError):
    pass


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def check_size(name, what, value, minimum):
    if not isinstance(value, (int, float)) or value != value:
        raise ParameterError(f"{name}: {what} {value!r} is not a number")
    if value < minimum - 1e-9:
        raise ParameterError(f"{name}: {what} {value} um is under the kit minimum {minimum} um")
    if not on_grid(value):
        raise ParameterError(f"{name}: {what} {value} um is not a multiple of 10 nm")


def check_count(name, what, value, minimum):
    if not isinstance(value, int) or isinstance(value, bool) or value < minimum:
        raise ParameterError(f"{name}: {what} must be a whole number of at least {minimum}, got {value!r}")


def check_polarity(name, polarity):
    if polarity not in MODEL:
        raise ParameterError(f"{name}: polarity must be 'n' or 'p', got {polarity!r}")


# ----------------------------------------------------------------------------
# Ratioed source-input pair
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class PairParams:
    name:      str
    polarity:  str      # n or p
    width:     float    # finger width, um
    length:    float    # gate length, um
    fingers_1: int      # side 1: S1, D1
    fingers_2: int      # side 2: S2, D2
    dummies:   int = 1  # at each end of the row

    ports = ("S1", "S2", "G", "D1", "D2", "B")

    def check(self):
        check_polarity(self.name, self.polarity)
        check_size(self.name, "finger width", self.width, MIN_WIDTH[self.polarity])
        check_size(self.name, "gate length", self.length, MIN_LENGTH[self.polarity])
        check_count(self.name, "fingers of side 1", self.fingers_1, 1)
        check_count(self.name, "fingers of side 2", self.fingers_2, 1)
        check_count(self.name, "dummies", self.dummies, 0)
        return self

    @property
    def model(self):
        return MODEL[self.polarity]

    def pattern(self):
        """Finger order along the row: 1, 2 or D (dummy)."""
        self.check()
        keys = [((k + 0.5) / self.fingers_1, 0, "1") for k in range(self.fingers_1)]
        keys += [((k + 0.5) / self.fingers_2, 1, "2") for k in range(self.fingers_2)]
        inner = [side for _, _, side in sorted(keys)]
        return ["D"] * self.dummies + inner + ["D"] * self.dummies


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class RingParams:
    name:     str
    polarity: str      # p: ptap ring for sg13_hv_nmos, n: ntap ring in n-well
    inner_w:  float    # inner box, um
    inner_h:  float
    width:    float = 0.60

    ports = ("B",)

    def check(self):
        if self.polarity not in ("n", "p"):
            raise ParameterError(f"{self.name}: ring polarity must be 'n' or 'p', got {self.polarity!r}")
        check_size(self.name, "inner width", self.inner_w, 1.0)
        check_size(self.name, "inner height", self.inner_h, 1.0)
        check_size(self.name, "ring width", self.width, MIN_RING_UM)
        return self


# ----------------------------------------------------------------------------
# One device in its guard ring
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class RingMosParams:
    name:       str
    polarity:   str            # device: n in a ptap ring, p in an ntap ring
    width:      float          # um
    length:     float          # um
    ring_width: float = 0.60

    ports = ("D", "G", "S", "B")

    def check(self):
        check_polarity(self.name, self.polarity)
        check_size(self.name, "device width", self.width, MIN_WIDTH[self.polarity])
        check_size(self.name, "gate length", self.length, MIN_LENGTH[self.polarity])
        check_size(self.name, "ring width", self.ring_width, MIN_RING_UM)
        return self

    @property
    def model(self):
        return MODEL[self.polarity]

    @property
    def ring_polarity(self):
        return {"n": "p", "p": "n"}[self.polarity]


# ----------------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class MirrorParams:
    name:      str
    polarity:  str      # n or p
    width:     float    # unit width, um
    length:    float    # unit length, um
    units_in:  int      # reference side, diode-connected: IN
    units_out: int      # output side: OUT
    dummies:   int = 1  # at each end of the row

    ports = ("IN", "OUT", "S", "B")

    def check(self):
        check_polarity(self.name, self.polarity)
        check_size(self.name, "unit width", self.width, MIN_WIDTH[self.polarity])
        check_size(self.name, "unit length", self.length, MIN_LENGTH[self.polarity])
        check_count(self.name, "units of the input side", self.units_in, 1)
        check_count(self.name, "units of the output side", self.units_out, 1)
        check_count(self.name, "dummies", self.dummies, 0)
        return self

    @property
    def model(self):
        return MODEL[self.polarity]

    @property
    def ratio(self):
        return self.units_out / self.units_in

    def pattern(self):
        """Unit order along the row: 1 (IN), 2 (OUT) or D (dummy), spread as in the pair."""
        self.check()
        row = PairParams(self.name, self.polarity, self.width, self.length,
                         self.units_in, self.units_out, self.dummies)
        return row.pattern()


# ----------------------------------------------------------------------------
# Multi-finger power switch
# ----------------------------------------------------------------------------
MAX_FINGER_UM = 10.0


@dataclass(frozen=True)
class PowerSwitchParams:
    name:       str
    polarity:   str            # n or p
    width:      float          # finger width, um
    fingers:    int
    length:     float          # gate length, um
    ring_width: float = 0.60

    ports = ("D", "G", "S", "B")

    def check(self):
        check_polarity(self.name, self.polarity)
        check_size(self.name, "finger width", self.width, MIN_WIDTH[self.polarity])
        if self.width > MAX_FINGER_UM + 1e-9:
            raise ParameterError(f"{self.name}: finger width {self.width} um is over the "
                                 f"{MAX_FINGER_UM:g} um limit of a switch finger")
        check_count(self.name, "fingers", self.fingers, 1)
        check_size(self.name, "gate length", self.length, MIN_LENGTH[self.polarity])
        check_size(self.name, "ring width", self.ring_width, MIN_RING_UM)
        return self

    @property
    def model(self):
        return MODEL[self.polarity]

    @property
    def ring_polarity(self):
        return {"n": "p", "p": "n"}[self.polarity]

    @property
    def total_width(self):
        return round(self.width * self.fingers, 4)
