# ======================================================================
# values.py  Checked numbers for every package
# ======================================================================

import math
import numbers

import numpy


def real(name, value, above=None, at_least=None, below=None, infinite=False, error=ValueError):
    """value as a float, refused with error when missing, not a real number or out of range."""
    if value is None:
        raise error(f"{name} is missing")
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise error(f"{name}={value!r} is not a number")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise error(f"{name}={value!r} is not a finite number")
    if above is not None and not value > above:
        raise error(f"{name}={value:g} must be above {above:g}")
    if at_least is not None and not value >= at_least:
        raise error(f"{name}={value:g} must be at least {at_least:g}")
    if below is not None and not value < below:
        raise error(f"{name}={value:g} must be below {below:g}")
    return value


def whole(name, value, least=1, error=ValueError):
    """value as an int of at least least, refused with error otherwise."""
    if value is None:
        raise error(f"{name} is missing")
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Real):
        raise error(f"{name}={value!r} is not a number")
    if not math.isfinite(value) or value != int(value):
        raise error(f"{name}={value!r} is not a whole number")
    if value < least:
        raise error(f"{name}={int(value)} must be at least {least}")
    return int(value)


def count(name, value, least=1, error=ValueError):
    """value as an int of at least least. A bool, a float or a string is refused, even 4.0."""
    if value is None:
        raise error(f"{name} is missing")
    if isinstance(value, (bool, numpy.bool_)) or not isinstance(value, numbers.Integral):
        raise error(f"{name}={value!r} is not a whole number")
    if value < least:
        raise error(f"{name}={int(value)} must be at least {least}")
    return int(value)


def flag(name, value, error=ValueError):
    """value as a bool. 0, 1 and strings such as "false" are refused."""
    if value is None:
        raise error(f"{name} is missing")
    if not isinstance(value, (bool, numpy.bool_)):
        raise error(f"{name}={value!r} is not true or false")
    return bool(value)
