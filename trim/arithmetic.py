"""Arithmetic of the production trim: code choice, box TC and step checks."""

import math

TARGET_V = 1.200
CODES = 64
MIDDLE = 32


class BadReading(ValueError):
    pass


def finite(values, count=None, what="reading"):
    """The values as floats, or BadReading if any is missing or not a number."""
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise BadReading(f"{what} is not a list of numbers: {error}") from None
    if not numbers:
        raise BadReading(f"{what} is empty")
    if count is not None and len(numbers) != count:
        raise BadReading(f"{what} has {len(numbers)} points, not {count}")
    if not all(math.isfinite(number) for number in numbers):
        raise BadReading(f"{what} holds a value that is not finite")
    return numbers


def code_for(reading_v, law_mv, target_v=TARGET_V):
    """The code whose designed offset best cancels the error of a code-32 reading.

    law_mv[code] is the designed VREF change from code 32, in mV, so law_mv[32] is 0.
    """
    law = finite(law_mv, CODES, "step law")
    if law[MIDDLE] != 0:
        raise BadReading("the step law must be zero at the middle code")
    error_mv = (finite([reading_v])[0] - target_v) * 1e3
    residues = [abs(error_mv + offset) for offset in law]
    return min(range(CODES), key=lambda code: (residues[code], abs(code - MIDDLE)))


def box_tc_ppm(temperatures_c, volts, nominal_v):
    """Box-method TC: the spread of VREF over the span of temperature, per volt of nominal."""
    temperatures = finite(temperatures_c, what="temperatures")
    values = finite(volts, len(temperatures), "VREF against temperature")
    if len(values) < 2:
        raise BadReading("a box TC needs two temperatures or more")
    span = max(temperatures) - min(temperatures)
    nominal = finite([nominal_v])[0]
    if span <= 0 or nominal <= 0:
        raise BadReading("the temperature span and the nominal voltage must be positive")
    return (max(values) - min(values)) / (nominal * span) * 1e6


def steps_mv(volts_by_code):
    """VREF(code + 1) - VREF(code), in mV, for every pair of adjacent codes."""
    values = finite(volts_by_code, CODES, "VREF against code")
    return [(upper - lower) * 1e3 for lower, upper in zip(values, values[1:])]
