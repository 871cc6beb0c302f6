"""Liberty units: parsing unit attributes and converting numbers exactly.

Numbers are scaled with decimal arithmetic, so a value the characteriser quantised to a few
significant digits in SI units (float(f"{v:.4e}")) is written as a short decimal in ns or pF
and read back to the very same float.
"""

import math
import re
from decimal import ROUND_HALF_EVEN, Decimal, InvalidOperation

TIME_UNITS = {
    "1ps": Decimal("1e-12"),
    "10ps": Decimal("1e-11"),
    "100ps": Decimal("1e-10"),
    "1ns": Decimal("1e-9"),
}

CAPACITANCE_UNITS = {"ff": Decimal("1e-15"), "pf": Decimal("1e-12")}

VOLTAGE_UNITS = {
    "1v": Decimal(1),
    "100mv": Decimal("0.1"),
    "10mv": Decimal("0.01"),
    "1mv": Decimal("0.001"),
}

NANO = 9    # seconds to ns: shift the decimal point by 9
PICO = 12   # seconds to ps, farads to pF
FEMTO = 15  # farads to fF


def time_scale(text):
    """Seconds per time unit for a time_unit string; ValueError for a unit Liberty does not allow."""
    key = re.sub(r"\s+", "", str(text)).lower()
    if key not in TIME_UNITS:
        raise ValueError(f"time_unit {text!r} is not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[key]


def capacitance_scale(multiple, unit):
    """Farads per capacitive load unit for capacitive_load_unit (multiple, ff|pf)."""
    key = str(unit).strip().lower()
    if key not in CAPACITANCE_UNITS:
        raise ValueError(f"capacitive_load_unit unit {unit!r} is neither ff nor pf")
    number = decimal(multiple)
    if not number > 0:
        raise ValueError(f"capacitive_load_unit multiple {multiple!r} is not positive")
    return number * CAPACITANCE_UNITS[key]


def voltage_scale(text):
    key = re.sub(r"\s+", "", str(text)).lower()
    if key not in VOLTAGE_UNITS:
        raise ValueError(f"voltage_unit {text!r} is not one of 1V, 100mV, 10mV, 1mV")
    return VOLTAGE_UNITS[key]


def decimal(text):
    """A Liberty number as a Decimal; ValueError when it is not a finite number."""
    try:
        number = Decimal(str(text).strip())
    except InvalidOperation:
        raise ValueError(f"{text!r} is not a number") from None
    if not number.is_finite():
        raise ValueError(f"{text!r} is not a finite number")
    return number


def to_si(text, scale):
    """The float nearest to the decimal text times the (Decimal) scale."""
    return float(decimal(text) * scale)


def from_si(value, shift, digits=None):
    """value * 10**shift, computed on the shortest decimal form of value (no float noise).

    With digits, the decimal is first rounded to that many significant digits (half to even), so
    that a number written in any unit carries the same digits.
    """
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write the non-finite number {value}")
    number = Decimal(repr(value))
    if digits is not None and number:
        number = number.quantize(Decimal(1).scaleb(number.adjusted() - digits + 1), rounding=ROUND_HALF_EVEN)
    return float(number.scaleb(shift))


def format_number(value, digits=10):
    """A finite float with at most digits significant digits, '%g' style."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write the non-finite number {value}")
    return f"{value:.{digits}g}"
