# Checked numbers
import math
import numbers


def finite(value, label, error=ValueError, positive=False, nonnegative=False):
    """A real number as float, refused when missing, text, a bool, not finite or out of sign."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{label} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{label} is {value}, not a finite number")
    if positive and value <= 0:
        raise error(f"{label} is {value}, it must be positive")
    if nonnegative and value < 0:
        raise error(f"{label} is {value}, it must not be negative")
    return value
