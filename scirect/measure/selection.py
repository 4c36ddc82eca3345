# Path selection figures
import math

from ..values import finite

CONNECTED_RAIL = 0.9
CONNECTED_S3 = 0.05
OPEN_RAIL = 0.1
OPEN_S3 = 0.01


def lp_connected(pin_amplitude_v, rail_amplitudes_v, s3_voltage_v, vout_v, s3_current_a, load_current_a):
    """1 when the LP path conducts, 0 when it is cut off, 0.5 in between."""
    pin = finite(pin_amplitude_v, "pin_amplitude_v", positive=True)
    if rail_amplitudes_v is None or len(rail_amplitudes_v) != 2:
        raise ValueError(f"expected the amplitudes of both LP rails, got {rail_amplitudes_v!r}")
    rails = [finite(rail, "rail amplitude", nonnegative=True) for rail in rail_amplitudes_v]
    across = abs(finite(s3_voltage_v, "s3_voltage_v"))
    vout = finite(vout_v, "vout_v", nonnegative=True)
    through = abs(finite(s3_current_a, "s3_current_a"))
    load = abs(finite(load_current_a, "load_current_a"))

    # Judge from conduction, never from the comparator output
    if min(rails) >= CONNECTED_RAIL * pin and across <= CONNECTED_S3 * vout:
        return 1.0
    if max(rails) <= OPEN_RAIL * pin and through <= OPEN_S3 * load:
        return 0.0
    return 0.5


def interpolate_db(amplitude_v, points):
    """Value at an amplitude, linear in dB between the two sweep points around it."""
    target = finite(amplitude_v, "amplitude_v", positive=True)
    if not points or len(points) < 2:
        raise ValueError(f"need at least two points around {target} V, got {points!r}")
    ordered = sorted((finite(a, "point amplitude", positive=True), finite(v, "point value")) for a, v in points)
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
    """VOUT of the HP path alone at the rising trip, minus the comparator's reconnect level.

    Each forced-HP point is (amplitude, vout, lp_connected). A point whose LP path still conducts is not an HP
    point, and a margin read from it would include the whole drop (design review, finding 31).
    """
    reconnect = finite(reconnect_vout_v, "reconnect_vout_v", positive=True)
    if not forced_hp_points:
        raise ValueError("no forced-HP points")
    points = []
    for point in forced_hp_points:
        if len(point) != 3:
            raise ValueError(f"expected (amplitude, vout, lp_connected), got {point!r}")
        amplitude, vout, connection = point
        if finite(connection, "lp_connected", nonnegative=True) != 0:
            raise ValueError(f"forced-HP point at {amplitude} V has lp_connected = {connection}, not 0")
        points.append((amplitude, vout))
    hp_alone = interpolate_db(trip_amplitude_v, points)
    return (hp_alone - reconnect) * 1e3


def crossover_v(first_points, second_points):
    """Amplitude above which second stays above first, interpolated linear in dB, or None.

    Both are (amplitude, value) lists on the same amplitudes. None means second is not above first at the
    highest amplitude; a ValueError means it is above at every amplitude, so the crossing lies below the sweep.
    """
    first = dict(check_curve(first_points, "first"))
    second = dict(check_curve(second_points, "second"))
    if sorted(first) != sorted(second):
        raise ValueError(f"the curves have different amplitudes: {sorted(first)} and {sorted(second)}")
    amplitudes = sorted(first)
    above = [second[a] > first[a] for a in amplitudes]
    if not above[-1]:
        return None
    if all(above):
        raise ValueError(f"second is above first at every amplitude from {amplitudes[0]} V, the crossing is below")

    # Interpolate the sign change after the last point where second is not above
    last = max(index for index, value in enumerate(above) if not value)
    low, high = amplitudes[last], amplitudes[last + 1]
    below_gap = first[low] - second[low]
    above_gap = second[high] - first[high]
    fraction = below_gap / (below_gap + above_gap)
    return low * (high / low) ** fraction


def check_curve(points, label):
    if not points or len(points) < 2:
        raise ValueError(f"{label} curve needs at least two points, got {points!r}")
    curve = [(finite(a, f"{label} amplitude", positive=True), finite(v, f"{label} value")) for a, v in points]
    amplitudes = [a for a, _ in curve]
    if len(set(amplitudes)) != len(amplitudes):
        raise ValueError(f"{label} curve has duplicate amplitudes {amplitudes}")
    return curve


def drop_v(amplitude_v, both_points, alone_points):
    """VOUT of both paths minus VOUT of one path alone at an amplitude, each linear in dB between points."""
    return interpolate_db(amplitude_v, both_points) - interpolate_db(amplitude_v, alone_points)
