# Path selection figures
import math

CONNECTED_RAIL = 0.9
CONNECTED_S3 = 0.05
OPEN_RAIL = 0.1
OPEN_S3 = 0.01


def _value(name, value, positive=False):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def lp_connected(pin_amplitude_v, rail_amplitudes_v, s3_voltage_v, vout_v, s3_current_a, load_current_a):
    """1 when the LP path conducts, 0 when it is cut off, 0.5 in between."""
    pin = _value("pin_amplitude_v", pin_amplitude_v, positive=True)
    if rail_amplitudes_v is None or len(rail_amplitudes_v) != 2:
        raise ValueError(f"expected the amplitudes of both LP rails, got {rail_amplitudes_v!r}")
    rails = [_value("rail amplitude", rail) for rail in rail_amplitudes_v]
    if min(rails) < 0:
        raise ValueError(f"a rail amplitude is negative: {rails}")
    across = abs(_value("s3_voltage_v", s3_voltage_v))
    vout = _value("vout_v", vout_v)
    if vout < 0:
        raise ValueError(f"vout_v is negative: {vout}")
    through = abs(_value("s3_current_a", s3_current_a))
    load = abs(_value("load_current_a", load_current_a))

    # Judge from conduction, never from the comparator output
    if min(rails) >= CONNECTED_RAIL * pin and across <= CONNECTED_S3 * vout:
        return 1.0
    if max(rails) <= OPEN_RAIL * pin and through <= OPEN_S3 * load:
        return 0.0
    return 0.5


def interpolate_db(amplitude_v, points):
    """Value at an amplitude, linear in dB between the two sweep points around it."""
    target = _value("amplitude_v", amplitude_v, positive=True)
    if not points or len(points) < 2:
        raise ValueError(f"need at least two points around {target} V, got {points!r}")
    ordered = sorted((_value("point amplitude", a, positive=True), _value("point value", v)) for a, v in points)
    amplitudes = [a for a, _ in ordered]
    if len(set(amplitudes)) != len(amplitudes):
        raise ValueError(f"duplicate amplitudes in {amplitudes}")
    if not amplitudes[0] <= target <= amplitudes[-1]:
        raise ValueError(f"{target} V lies outside the points {amplitudes[0]} V to {amplitudes[-1]} V")

    for (low, low_value), (high, high_value) in zip(ordered, ordered[1:]):
        if low <= target <= high:
            fraction = math.log10(target / low) / math.log10(high / low)
            return low_value + fraction * (high_value - low_value)
    raise AssertionError("unreachable")


def selection_margin_mv(trip_amplitude_v, forced_hp_points, reconnect_vout_v):
    """VOUT of the HP path alone at the rising trip, minus the comparator's reconnect level."""
    reconnect = _value("reconnect_vout_v", reconnect_vout_v, positive=True)
    hp_alone = interpolate_db(trip_amplitude_v, forced_hp_points)
    return (hp_alone - reconnect) * 1e3
