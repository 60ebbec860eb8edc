"""Period model of the redramp oscillator, from the parameters of block runs (Specification, Model)."""

import math
from dataclasses import dataclass, fields

from . import measure

CODES = range(8)
TARGET = 2.00e6
STEP_DENOMINATOR = 1024


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters at one temperature, in SI units.

    The capacitance, currents, delays and steps hold one value for each code 0 to 7. A delay runs
    from RAMP crossing its threshold to the reversal of CHGB. A step is the level from which the
    next ramp, at its steady slope, would have started to reach the far threshold when it did,
    less the level of the ramp before the reversal at that instant: an upward step is positive
    at either end.
    """

    capacitance: tuple
    high: float
    low: float
    charge: tuple
    discharge: tuple
    delay_high: tuple
    delay_low: tuple
    step_top: tuple
    step_bottom: tuple

    def __post_init__(self):
        for name in ("high", "low"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number (got {value!r})")
        if self.high <= self.low:
            raise ModelError(f"VH {self.high!r} V is not above VL {self.low!r} V")

        for name in ("capacitance", "charge", "discharge", "delay_high", "delay_low", "step_top", "step_bottom"):
            try:
                values = tuple(getattr(self, name))
            except TypeError:
                value = getattr(self, name)
                raise ModelError(f"{name} needs {len(CODES)} values, one a code (got {value!r})") from None
            if len(values) != len(CODES):
                raise ModelError(f"{name} needs {len(CODES)} values, one a code (got {len(values)})")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ModelError(f"{name} holds a value that is not a finite number: {values!r}")
            if name in ("capacitance", "charge", "discharge") and min(values) <= 0:
                raise ModelError(f"{name} must be positive (got {values!r})")
            if name.startswith("delay") and min(values) < 0:
                raise ModelError(f"{name} delays must not be negative (got {values!r})")
            object.__setattr__(self, name, values)

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if values.get(name) is None]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})


def _code(code):
    if not isinstance(code, int) or code not in CODES:
        raise ModelError(f"code must be one of 0 to 7 (got {code!r})")
    return code


def period(parameters, code):
    """T = C (VH - VL)(1/Ich + 1/Idis) + tdH (1 + Ich/Idis) + tdL (1 + Idis/Ich), with the steps."""
    p = parameters
    code = _code(code)
    charge, discharge = p.charge[code], p.discharge[code]
    swing = p.high - p.low

    capacitance = p.capacitance[code]
    ramps = capacitance * swing * (1 / charge + 1 / discharge)

    # each delay runs on at its own ramp's slope, and the other ramp takes that overshoot back
    delays = p.delay_high[code] * (1 + charge / discharge) + p.delay_low[code] * (1 + discharge / charge)

    # An upward step at the top leaves the fall further to go, C dV_top / Idis more.
    # An upward step at the bottom leaves the rise less to go, C dV_bottom / Ich less.
    steps = capacitance * (p.step_top[code] / discharge - p.step_bottom[code] / charge)

    return ramps + delays + steps


def frequencies(parameters):
    return [1 / period(parameters, code) for code in CODES]


def best_code(frequency_by_code, target=TARGET):
    """The code whose frequency is nearest target, picked as the trim bench picks it; a tie goes to the lower code."""
    try:
        return measure.trim_figures(list(frequency_by_code), target)["best_code"]
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def step_table(frequency_by_code, reference=4, denominator=STEP_DENOMINATOR):
    """Each code's frequency over the reference code's, as integers over denominator."""
    values = list(frequency_by_code)
    if len(values) != len(CODES):
        raise ModelError(f"{len(CODES)} frequencies are needed (got {len(values)})")
    return [round(denominator * value / values[reference]) for value in values]
