# ============================================================================
# parameters.py           Corner parameters of the behavioural model
# ============================================================================

import dataclasses
import json
import math

FS = 0.8   # full scale, V differential

CAPACITORS = ("cs_p", "cs_n", "ci_p", "ci_n", "ch1_p", "ch1_n",
              "ch2a_p", "ch2a_n", "ch2b_p", "ch2b_n", "ctrim_p", "ctrim_n")
SUMMER_CAPACITORS = ("cf", "cff", "cc", "cd", "ce", "cy")

# Capacitors that take their own mismatch draw, each on both sides. The ping-pong
# members of the summer's d and e branches are drawn apart.
DRAWN_CAPACITORS = ("cs", "ci", "ch1", "ch2a", "ch2b", "ctrim",
                    "cf", "cff", "cc", "cda", "cdb", "cea", "ceb", "cy")
DRAWN_SIDES      = tuple(f"{name}_{side}" for name in DRAWN_CAPACITORS for side in "pn")

# Accepted ranges, SI units
CAP_MAX         = 100e-12
TEMP_RANGE_C    = (-60.0, 200.0)
GAIN_RANGE      = (1.0, 1e12)
CLIP_RANGE_V    = (0.0, 2.0)
CURVE_SPAN_V    = 0.9
NOISE_MAX_V2    = 1e-6
OFFSET_MAX_V    = 0.1
THRESHOLD_MAX_V = 0.2
TRIM_LSB_MAX_V  = 2e-3
CAP_SIGMA_MAX   = 0.05


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------------

def number(name, value, low=-math.inf, high=math.inf, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    if value > high or value < low or (low_open and value == low):
        bracket = "(" if low_open else "["
        raise ParameterError(f"{name}: {value!r} outside {bracket}{low:g}, {high:g}]")
    return value


def pair(name, value):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != 2:
        raise ParameterError(f"{name}: {value!r} is not a pair")
    return tuple(value)


def sigmas(name, value):
    if not isinstance(value, dict):
        raise ParameterError(f"{name}: {value!r} is not a mapping of capacitor to relative sigma")
    missing = sorted(set(DRAWN_SIDES) - set(value))
    unknown = sorted(set(value) - set(DRAWN_SIDES))
    if missing:
        raise ParameterError(f"{name}: no sigma for {' '.join(missing)}")
    if unknown:
        raise ParameterError(f"{name}: unknown capacitors {' '.join(unknown)}")
    return {key: number(f"{name} {key}", value[key], 0.0, CAP_SIGMA_MAX) for key in DRAWN_SIDES}


def gain_curve(name, value):
    if isinstance(value, (str, bytes)) or not hasattr(value, "__iter__"):
        raise ParameterError(f"{name}: {value!r} is not a list of pairs")
    points = []
    for index, point in enumerate(value):
        w, gain = pair(f"{name}[{index}]", point)
        points.append((number(f"{name}[{index}] w", w, -2 * CLIP_RANGE_V[1], 2 * CLIP_RANGE_V[1]),
                       number(f"{name}[{index}] gain", gain, *GAIN_RANGE, low_open=True)))
    if len(points) < 2:
        raise ParameterError(f"{name}: needs at least two points")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ParameterError(f"{name}: w is not strictly increasing")
    if points[0][0] > -CURVE_SPAN_V or points[-1][0] < CURVE_SPAN_V:
        raise ParameterError(f"{name}: covers {points[0][0]:g} V to {points[-1][0]:g} V, "
                             f"needs +-{CURVE_SPAN_V:g} V")
    return tuple(points)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    temp_c: float
    cs_p: float
    cs_n: float
    ci_p: float
    ci_n: float
    ch1_p: float
    ch1_n: float
    ch2a_p: float
    ch2a_n: float
    ch2b_p: float
    ch2b_n: float
    ctrim_p: float
    ctrim_n: float
    csum_p: float
    csum_n: float
    cf: float
    cff: float
    cc: float
    cd: float
    ce: float
    cy: float
    ota1_gain_curve: tuple
    ota1_clip_v: float
    ota2_gain: float
    ota1_white_v2: float
    ota2_white_v2: float
    ota1_flicker_k: float
    ota2_flicker_k: float
    ota1_offset_v: float
    comparator_offset_v: tuple
    trim_lsb_v: float
    cap_sigma: dict

    def __post_init__(self):
        checked = {"temp_c": number("temp_c", self.temp_c, *TEMP_RANGE_C)}
        for name in CAPACITORS + SUMMER_CAPACITORS:
            checked[name] = number(name, getattr(self, name), 0.0, CAP_MAX, low_open=True)
        for name in ("csum_p", "csum_n"):
            checked[name] = number(name, getattr(self, name), 0.0, CAP_MAX)
        checked["ota1_gain_curve"] = gain_curve("ota1_gain_curve", self.ota1_gain_curve)
        checked["ota1_clip_v"] = number("ota1_clip_v", self.ota1_clip_v, *CLIP_RANGE_V, low_open=True)
        checked["ota2_gain"] = number("ota2_gain", self.ota2_gain, *GAIN_RANGE, low_open=True)
        for name in ("ota1_white_v2", "ota2_white_v2", "ota1_flicker_k", "ota2_flicker_k"):
            checked[name] = number(name, getattr(self, name), 0.0, NOISE_MAX_V2)
        checked["ota1_offset_v"] = number("ota1_offset_v", self.ota1_offset_v, -OFFSET_MAX_V, OFFSET_MAX_V)
        upper, lower = pair("comparator_offset_v", self.comparator_offset_v)
        checked["comparator_offset_v"] = (
            number("comparator_offset_v upper", upper, -THRESHOLD_MAX_V, THRESHOLD_MAX_V),
            number("comparator_offset_v lower", lower, -THRESHOLD_MAX_V, THRESHOLD_MAX_V))
        checked["trim_lsb_v"] = number("trim_lsb_v", self.trim_lsb_v, 0.0, TRIM_LSB_MAX_V, low_open=True)
        checked["cap_sigma"] = sigmas("cap_sigma", self.cap_sigma)
        for name, value in checked.items():
            object.__setattr__(self, name, value)

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError(f"parameters must be a mapping, not {type(data).__name__}")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing:
            raise ParameterError(f"missing fields: {' '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown fields: {' '.join(unknown)}")
        return cls(**data)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
        try:
            return cls.from_dict(data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def to_dict(self):
        data = dataclasses.asdict(self)
        data["ota1_gain_curve"] = [list(point) for point in self.ota1_gain_curve]
        data["comparator_offset_v"] = list(self.comparator_offset_v)
        data["cap_sigma"] = dict(self.cap_sigma)
        return data

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def mean(self, name):
        return 0.5 * (getattr(self, name + "_p") + getattr(self, name + "_n"))


# ----------------------------------------------------------------------------
# Nominal design
# ----------------------------------------------------------------------------

UNIT_C      = 0.5e-12     # caps_int1 MIM unit
TRIM_UNIT_C = 31.25e-15   # trim_dac unit, seven a side
IDEAL_GAIN  = 1e9
IDEAL_CLIP  = 1.6         # each output at a rail, 0.8 V from vcm


def no_mismatch():
    return {key: 0.0 for key in DRAWN_SIDES}


def ideal(temp_c=27):
    values = {"temp_c": temp_c}
    for name, units in (("cs", 2), ("ci", 3), ("ch1", 3), ("ch2a", 3), ("ch2b", 3)):
        values[name + "_p"] = values[name + "_n"] = units * UNIT_C
    values["ctrim_p"] = values["ctrim_n"] = 7 * TRIM_UNIT_C
    values["csum_p"] = values["csum_n"] = 0.0
    values.update(cf=250e-15, cff=125e-15, cc=75e-15, cd=56.25e-15, ce=250e-15, cy=125e-15)
    values.update(
        ota1_gain_curve=((-1.0, IDEAL_GAIN), (1.0, IDEAL_GAIN)),
        ota1_clip_v=IDEAL_CLIP,
        ota2_gain=IDEAL_GAIN,
        ota1_white_v2=0.0,
        ota2_white_v2=0.0,
        ota1_flicker_k=0.0,
        ota2_flicker_k=0.0,
        ota1_offset_v=0.0,
        comparator_offset_v=(0.0, 0.0),
        trim_lsb_v=20e-3 / 64,
        cap_sigma=no_mismatch(),
    )
    return Parameters(**values)


# ----------------------------------------------------------------------------
# Derived figures
# ----------------------------------------------------------------------------

def offset_factor(params):
    # Every capacitor that is switched onto OTA1's summing node delivers its
    # charge at vcmi + Vos, and csum sits there in both phases, so it does not.
    switched = (params.mean("cs") + params.mean("ch1")
                + 0.5 * (params.mean("ch2a") + params.mean("ch2b")) + params.mean("ctrim"))
    return switched / params.mean("cs")


def load(source):
    """Parameters from a JSON file, or the nominal design for the name ideal."""
    return ideal() if source == "ideal" else Parameters.from_json(source)
