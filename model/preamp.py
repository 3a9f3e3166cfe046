"""Behavioural model of the bridge preamplifier: gain, offset against trim code, input noise."""

import json
import math
from bisect import bisect_left

BOLTZMANN = 1.380649e-23
CODES = 32
MID_CODE = 16


class ModelError(ValueError):
    """A parameter record the model cannot use."""


# gain

def feedback_factor(rf, rg, rref):
    return (rg + rref)/(rf + rg + rref)


def ideal_gain(rf, rg, rref):
    return 1 + rf/(rg + rref)


def closed_loop_gain(rf, rg, rref, a):
    """G = (1 + Rf/(Rg + Rref))/(1 + 1/(A beta)) at one output level."""
    return ideal_gain(rf, rg, rref)/(1 + 1/(a*feedback_factor(rf, rg, rref)))


def end_point_gain(rf, rg, rref, levels):
    """Gain between the first and last output level of [(vout, A), ...].

    The input moves by dVout/G(Vout) along the swing, so the end-point gain is the
    harmonic mean of G over the output range (trapezoids between the levels).
    """
    levels = sorted(levels)
    if len(levels) < 2:
        raise ModelError("the gain needs at least two output levels")
    input_span = 0.0
    for (v_low, a_low), (v_high, a_high) in zip(levels, levels[1:]):
        inverse_low = 1/closed_loop_gain(rf, rg, rref, a_low)
        inverse_high = 1/closed_loop_gain(rf, rg, rref, a_high)
        input_span += (v_high - v_low)*(inverse_low + inverse_high)/2
    return (levels[-1][0] - levels[0][0])/input_span


def tap_split(divider, tap):
    """(Rf, Rg, Rref, Ron) seen from the tap in use.

    The divider is Rf from out to tap10, Rm from tap10 to tap20 and Rg from tap20 to ref.
    Gain 10 takes tap10, so Rm joins Rg below it; gain 20 takes tap20, so Rm joins Rf.
    """
    if tap == 10:
        return divider["rf"], divider["rm"] + divider["rg"], divider["rref"], divider["ron"]
    if tap == 20:
        return divider["rf"] + divider["rm"], divider["rg"], divider["rref_g20"], divider["ron_g20"]
    raise ModelError(f"no tap for gain {tap}")


def crossover(rf, rg, rref, gm1, miller):
    """Loop crossover beta gm1/(2 pi Cc), with the Miller capacitance in use at that gain."""
    return feedback_factor(rf, rg, rref)*gm1/(2*math.pi*miller)


def gain_error_pct(rf, rg, rref, a):
    """Shortfall of G from the divider's ideal gain, in percent."""
    return 100*(1 - closed_loop_gain(rf, rg, rref, a)/ideal_gain(rf, rg, rref))


# offset against trim code

def trim_step(unit_current, gm1):
    """One code moves one unit from the diode side to the output side: 2 Iu of differential current."""
    return 2*unit_current/gm1


def rest_offset(amplifier_offset, imbalance, gm1):
    """Offset at code 16: the amplifier's own, plus the DAC's imbalance there over the pair's gm.

    The imbalance is I(load_out) - I(load_diode). Extra current sunk from load_out turns M6 down
    and raises the output, so a positive imbalance gives a positive offset, as a higher code does.
    The loop makes the pair supply the difference, hence the 1/gm1.
    """
    return amplifier_offset + imbalance/gm1


def offset(code, offset_mid, step):
    if code not in range(CODES):
        raise ModelError(f"code {code} outside 0 to {CODES - 1}")
    return offset_mid + (code - MID_CODE)*step


# input noise

def interpolate_log(points, frequency):
    """Log-log interpolation in [(f, value), ...], refusing a frequency outside the table."""
    frequencies = [f for f, _ in points]
    if not frequencies[0]*(1 - 1e-9) <= frequency <= frequencies[-1]*(1 + 1e-9):
        raise ModelError(f"{frequency:g} Hz outside the table, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    index = min(max(bisect_left(frequencies, frequency), 1), len(points) - 1)
    (f_low, y_low), (f_high, y_high) = points[index - 1], points[index]
    weight = math.log(frequency/f_low)/math.log(f_high/f_low)
    return math.exp(math.log(y_low) + weight*math.log(y_high/y_low))


def device_noise(gm, unit, temperature_k, frequency):
    """Gate-referred density squared of a device built from parallel units.

    The device is gm/gm_unit units wide, so its flicker referred to the gate is the
    unit's divided by that count, while its thermal part is gamma 4kT/gm.
    """
    thermal = unit["gamma"]*4*BOLTZMANN*temperature_k/gm
    flicker = unit["kf"]*(unit["gm"]/gm)/frequency**unit["af"]
    return thermal + flicker


def noise_terms(p, frequency, tap=10):
    """Each term of en^2 at one frequency, in V^2/Hz."""
    temperature_k = p["temp_c"] + 273.15
    gm1, gm3 = p["gm1"], p["gm3"]
    rf, rg, _, ron = tap_split(p["divider"], tap)
    return {
        "pair": 2*device_noise(gm1, p["pair_unit"], temperature_k, frequency),
        "mirror": 2*(gm3/gm1)**2*device_noise(gm3, p["mirror_unit"], temperature_k, frequency),
        "divider": 4*BOLTZMANN*temperature_k*rf*rg/(rf + rg),
        "switch": 4*BOLTZMANN*temperature_k*ron,
        "dac": (interpolate_log(p["dac"]["noise"], frequency)/gm1)**2,
    }


def noise_density(p, frequency, leave_out=(), tap=10):
    """Input noise density in V/rtHz, optionally without some terms."""
    terms = noise_terms(p, frequency, tap)
    return math.sqrt(sum(value for name, value in terms.items() if name not in leave_out))


def integrated_noise(p, f_low, f_high, points_per_decade=50):
    """RMS input noise over a band, trapezoids on a log grid."""
    count = max(2, round(math.log10(f_high/f_low)*points_per_decade) + 1)
    grid = [f_low*(f_high/f_low)**(k/(count - 1)) for k in range(count)]
    power = sum((f2 - f1)*(noise_density(p, f1)**2 + noise_density(p, f2)**2)/2
                for f1, f2 in zip(grid, grid[1:]))
    return math.sqrt(power)


def error_pct(model, reference):
    """Magnitude of (model - reference)/reference, in percent."""
    if not reference > 0:
        raise ModelError(f"reference value {reference} is not positive")
    return abs(model - reference)/reference*100


# parameter record

POSITIVE = ("gm1", "gm3", "unit_current", "miller", "miller_g20")
UNIT_KEYS = ("gm", "gamma", "kf", "af")
DIVIDER_KEYS = ("rf", "rm", "rg", "rref", "rref_g20", "ron", "ron_g20")
BIAS_KEYS = ("itail", "iout", "idac")


def _number(record, key, where, positive=True):
    try:
        value = record[key]
    except (KeyError, TypeError):
        raise ModelError(f"{where}: missing {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a finite number ({value!r})")
    if positive and not value > 0:
        raise ModelError(f"{where}: {key} must be positive ({value!r})")
    return float(value)


def check(p):
    """Refuse a record with a missing, non-numeric or unphysical parameter."""
    for key in POSITIVE:
        _number(p, key, "record")
    _number(p, "temp_c", "record", positive=False)
    _number(p, "amplifier_offset", "record", positive=False)
    _number(p.get("dac"), "imbalance", "dac", positive=False)
    _number(p.get("dac"), "total", "dac")
    for key in BIAS_KEYS:
        _number(p.get("bias"), key, "bias")
    if not p["temp_c"] > -273.15:
        raise ModelError("record: temp_c below absolute zero")
    for block in ("pair_unit", "mirror_unit"):
        for key in UNIT_KEYS:
            _number(p.get(block), key, block)
    for key in DIVIDER_KEYS:
        _number(p.get("divider"), key, "divider")

    for name, minimum in (("levels", 2), ("levels_g20", 2), ("noise", 2)):
        table = p.get(name) if name.startswith("levels") else (p.get("dac") or {}).get("noise")
        if not isinstance(table, list) or len(table) < minimum:
            raise ModelError(f"{name}: expected a list of at least {minimum} pairs")
        for row in table:
            if not (isinstance(row, list) and len(row) == 2):
                raise ModelError(f"{name}: garbled row {row!r}")
            for value in row:
                _number({"value": value}, "value", name)
        xs = [row[0] for row in table]
        if xs != sorted(set(xs)):
            raise ModelError(f"{name}: first column must rise")
    return p


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: not a parameter record")
    return check(record)


def gain(p, tap=10):
    rf, rg, rref, _ = tap_split(p["divider"], tap)
    levels = p["levels"] if tap == 10 else p["levels_g20"]
    return end_point_gain(rf, rg, rref, [tuple(row) for row in levels])


def loop_crossover(p, tap=10):
    rf, rg, rref, _ = tap_split(p["divider"], tap)
    return crossover(rf, rg, rref, p["gm1"], p["miller"] if tap == 10 else p["miller_g20"])


def step(p):
    return trim_step(p["unit_current"], p["gm1"])


def offset_mid(p):
    return rest_offset(p["amplifier_offset"], p["dac"]["imbalance"], p["gm1"])
