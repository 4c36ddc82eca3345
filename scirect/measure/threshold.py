# Constant-current threshold
import math

import numpy as np

from .. import values

CURRENT_PER_SQUARE = 100e-9
POLARITIES = ("n", "p")


class ThresholdError(ValueError):
    pass


def target_current(width, length, per_square=CURRENT_PER_SQUARE):
    """The drain current magnitude of the threshold, per_square x W/L, in A."""
    width, length, per_square = (values.finite(value, name, ThresholdError, positive=True) for name, value in
                                 (("width", width), ("length", length), ("current per square", per_square)))
    return per_square * width / length


def _curve(gate, drain, polarity):
    if polarity not in POLARITIES:
        raise ThresholdError(f"polarity must be one of {POLARITIES}, got {polarity!r}")
    try:
        gate = np.asarray(gate, dtype=float)
        drain = np.asarray(drain, dtype=float)
    except (TypeError, ValueError) as error:
        raise ThresholdError(f"sweep is not numeric: {error}") from None
    if gate.ndim != 1 or drain.ndim != 1 or gate.shape != drain.shape:
        raise ThresholdError(f"gate and drain sweeps must be 1-D of one length, got {gate.shape} and {drain.shape}")
    if gate.size < 2:
        raise ThresholdError(f"sweep has {gate.size} points, at least 2 needed")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain))):
        raise ThresholdError("sweep holds NaN or infinite values")

    # Check the signs of the polarity
    sign = 1.0 if polarity == "n" else -1.0
    if np.any(sign * gate < 0):
        raise ThresholdError(f"{polarity}MOS gate voltage of the wrong sign in the sweep")
    if np.any(sign * drain <= 0):
        raise ThresholdError(f"{polarity}MOS drain current zero or of the wrong sign in the sweep")
    magnitude, current = sign * gate, sign * drain

    # Order the sweep by rising |Vgs|
    if np.all(np.diff(magnitude) < 0):
        magnitude, current = magnitude[::-1], current[::-1]
    if not np.all(np.diff(magnitude) > 0):
        raise ThresholdError("gate sweep is not strictly monotonic")

    # Allow a leakage floor that falls before the channel current takes over
    lowest = int(np.argmin(current))
    if not np.all(np.diff(current[:lowest + 1]) < 0):
        raise ThresholdError(f"|Id| is not monotonic below its minimum at |Vgs| = {magnitude[lowest]:.4f} V")
    if not np.all(np.diff(current[lowest:]) > 0):
        raise ThresholdError(f"|Id| does not rise strictly above its minimum at |Vgs| = {magnitude[lowest]:.4f} V")
    return magnitude, current


def threshold(gate, drain, width, length, polarity, per_square=CURRENT_PER_SQUARE):
    """|Vgs| in V where |Id| crosses per_square x W/L.

    gate holds Vgs and drain the current into the drain, both signed, so a pMOS
    sweep has negative values. Width and length are in the same unit. The
    crossing is interpolated linearly in log|Id| between the two bracketing points.
    |Id| may fall before it rises, as GIDL and junction leakage do at |Vgs| near
    zero, but must then rise strictly to the end of the sweep.
    """
    target = target_current(width, length, per_square)
    magnitude, current = _curve(gate, drain, polarity)

    above = np.nonzero(current >= target)[0]
    if above.size == 0:
        raise ThresholdError(
            f"|Id| never reaches {target:.4e} A, largest is {current[-1]:.4e} A at |Vgs| = {magnitude[-1]:.4f} V")
    k = int(above[0])
    if current[k] == target:
        return float(magnitude[k])
    if k == 0:
        raise ThresholdError(
            f"|Id| is {current[0]:.4e} A at the first point |Vgs| = {magnitude[0]:.4f} V, above {target:.4e} A")

    low, high = math.log(current[k - 1]), math.log(current[k])
    fraction = (math.log(target) - low) / (high - low)
    return float(magnitude[k - 1] + fraction * (magnitude[k] - magnitude[k - 1]))


def dibl(linear, saturated, linear_drain, saturated_drain):
    """Drain-induced barrier lowering in V/V, the threshold drop per volt of |Vds|."""
    linear, saturated, linear_drain, saturated_drain = (
        values.finite(value, name, ThresholdError) for name, value in
        (("linear threshold", linear), ("saturated threshold", saturated), ("linear |Vds|", linear_drain),
         ("saturated |Vds|", saturated_drain)))
    span = abs(saturated_drain) - abs(linear_drain)
    if not span > 0:
        raise ThresholdError(f"saturation |Vds| {saturated_drain} is not above linear |Vds| {linear_drain}")
    return (linear - saturated) / span
