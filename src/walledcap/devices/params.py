"""Checks of device parameters on entry. A garbled, missing, off-grid or too-small value
raises ParameterError naming the rule, and nothing is drawn."""

import math
import re

from .. import tech


class ParameterError(ValueError):
    pass


_NUMBER = re.compile(r"^\s*([-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?)\s*(u|um)?\s*$")


def length_um(name, value):
    """A length in um from a number or a string such as '0.45', '0.45u' or '0.45um'."""
    if value is None:
        raise ParameterError(f"{name} is missing")
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a length")
    if isinstance(value, (int, float)):
        try:
            number = float(value)
        except OverflowError:
            raise ParameterError(f"{name} = {value!r} is not a finite length") from None
    elif isinstance(value, str):
        match = _NUMBER.match(value)
        if not match:
            raise ParameterError(f"{name} = {value!r} is not a length in um")
        number = float(match.group(1))
    else:
        raise ParameterError(f"{name} = {value!r} is not a length")
    if not math.isfinite(number):
        raise ParameterError(f"{name} = {value!r} is not a finite length")
    if number <= 0:
        raise ParameterError(f"{name} = {number} um must be positive")
    if abs(number / tech.GRID - round(number / tech.GRID)) > 1e-6:
        raise ParameterError(f"{name} = {number} um is off the {tech.GRID * 1000:.0f} nm grid "
                             "(SG13G2 Layout Rules, section 3.1)")
    return round(number, 6)


def count(name, value):
    """A whole count of at least 1 (fingers, units)."""
    if value is None:
        raise ParameterError(f"{name} is missing")
    if isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a count")
    if isinstance(value, str):
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise ParameterError(f"{name} = {value!r} is not a whole count")
        value = int(value)
    if isinstance(value, float):
        if not value.is_integer():
            raise ParameterError(f"{name} = {value!r} is not a whole count")
        value = int(value)
    if not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} is not a whole count")
    if value < 1:
        raise ParameterError(f"{name} = {value} must be at least 1")
    return value


def at_least(name, value, minimum, rule):
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} um is below {minimum} um ({rule})")
    return value
