# Mean power and conversion efficiency
import math
import numbers
import re
from dataclasses import dataclass

import numpy as np

from .. import values

MIN_POINTS_PER_PERIOD = 10
MEAS_LINE = re.compile(
    r"^\s*(?P<name>[A-Za-z_][\w.]*)\s*=\s*(?P<value>\S+)"
    r"(?:\s+from=\s*(?P<start>\S+)\s+to=\s*(?P<end>\S+))?\s*$"
)


class PowerError(ValueError):
    pass


@dataclass(frozen=True)
class Meas:
    name: str
    value: float
    start: float | None
    end: float | None


def waveform(name, values, length=None):
    array = np.asarray(values)
    if array.ndim != 1:
        raise PowerError(f"{name} must be one-dimensional, it has shape {array.shape}")
    if not np.issubdtype(array.dtype, np.number) or np.issubdtype(array.dtype, np.complexfloating):
        raise PowerError(f"{name} must be real numbers, not {array.dtype}")
    array = array.astype(float)
    if length is not None and len(array) != length:
        raise PowerError(f"{name} has {len(array)} points, the time axis {length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if len(bad):
        raise PowerError(f"{name} is not finite at point {bad[0]} ({array[bad[0]]})")
    return array


def scalar(name, value):
    return values.finite(value, name, PowerError)

def time_axis(times):
    times = waveform("time", times)
    if len(times) < 2:
        raise PowerError(f"time has {len(times)} points, at least 2 are needed")
    steps = np.diff(times)
    if np.any(steps <= 0):
        point = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise PowerError(f"time does not increase at point {point} ({times[point - 1]:.6e} s, {times[point]:.6e} s)")
    return times


def window_mean(times, values, start, end):
    """Time-weighted mean of values from start to end, trapezoidal on the given grid, with the edges interpolated."""
    times = time_axis(times)
    values = waveform("values", values, len(times))
    start = scalar("window start", start)
    end = scalar("window end", end)
    if not start < end:
        raise PowerError(f"window start {start:.6e} s is not before its end {end:.6e} s")
    if start < times[0] or end > times[-1]:
        raise PowerError(
            f"window {start:.6e} s to {end:.6e} s is not covered by the data, {times[0]:.6e} s to {times[-1]:.6e} s"
        )

    inside = (times > start) & (times < end)
    window_times = np.concatenate([[start], times[inside], [end]])
    window_values = np.concatenate([[np.interp(start, times, values)], values[inside], [np.interp(end, times, values)]])
    return float(np.trapezoid(window_values, window_times) / (end - start))


def period_window(times, period, periods, end=None):
    times = time_axis(times)
    period = scalar("period", period)
    if period <= 0:
        raise PowerError(f"period is {period}, it must be positive")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise PowerError(f"periods is {periods!r}, it must be a whole number of at least 1")
    end = times[-1] if end is None else scalar("window end", end)

    # Pull an edge within a billionth of a period onto the data, so that rounding never refuses a window
    # that starts at the first time point
    start = end - periods * period
    slack = 1e-9 * period
    if times[0] - slack <= start < times[0]:
        start = times[0]
    if times[-1] < end <= times[-1] + slack:
        end = times[-1]
    if start < times[0] or end > times[-1]:
        raise PowerError(
            f"{periods} periods of {period:.6e} s ending at {end:.6e} s are not covered by the data, "
            f"{times[0]:.6e} s to {times[-1]:.6e} s"
        )

    # Refuse a coarse grid, because the trapezoidal rule on a few points per period misses narrow current pulses
    count = int(np.count_nonzero((times >= start) & (times <= end)))
    if count < MIN_POINTS_PER_PERIOD * periods:
        raise PowerError(
            f"the window holds {count} time points for {periods} periods, at least {MIN_POINTS_PER_PERIOD} "
            f"per period are needed"
        )
    return start, end


def mean_power(times, voltage, current, period, periods, end=None):
    """Mean of voltage x current over the last whole periods before end (the last time point by default)."""
    times = time_axis(times)
    voltage = waveform("voltage", voltage, len(times))
    current = waveform("current", current, len(times))
    start, end = period_window(times, period, periods, end)
    return window_mean(times, voltage * current, start, end)


def source_power(times, voltage, current, period, periods, end=None):
    """Mean power delivered by a voltage source, from v(p, n) and ngspice's i(source).

    ngspice's i(source) flows into the source's + terminal, so a source that delivers power carries a negative
    i(source) while v(p, n) is positive.
    """
    current = waveform("source current", current)
    return mean_power(times, voltage, -current, period, periods, end)


def pce_percent(times, source_voltage, source_current, load_voltage, load_current, period, periods, end=None):
    """Power conversion efficiency in percent, load power over the power delivered by the source."""
    power_in = source_power(times, source_voltage, source_current, period, periods, end)
    if not power_in > 0:
        raise PowerError(
            f"the source delivers {power_in:.6e} W, so the bench is garbled or the source current has the wrong sign"
        )
    power_out = mean_power(times, load_voltage, load_current, period, periods, end)
    pce = 100 * power_out / power_in
    if pce > 100:
        raise PowerError(f"PCE is {pce:.4f} %, more than the source delivers, so the load current is garbled")
    return pce


def pce_check_pp(numpy_pce, meas_pce):
    """Difference in percentage points between the PCE from the raw file and the one from the deck's meas lines."""
    return abs(scalar("numpy PCE", numpy_pce) - scalar("meas PCE", meas_pce))


def meas_values(text, names):
    """Values that ngspice's meas and print lines wrote to its output, by name, such as 'pin = 1.25e-04 from= ...'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if "failed" in line.lower() and any(word.lower() in (name.lower() for name in names) for word in words):
            raise PowerError(f"ngspice reports a failed measurement: {line.strip()}")
        match = MEAS_LINE.match(line)
        if match is None or match.group("name").lower() not in (name.lower() for name in names):
            continue
        name = match.group("name").lower()
        if name in found:
            raise PowerError(f"{name} is printed twice in the ngspice output")
        try:
            value = float(match.group("value"))
            start = float(match.group("start")) if match.group("start") else None
            end = float(match.group("end")) if match.group("end") else None
        except ValueError:
            raise PowerError(f"garbled measurement line: {line.strip()}") from None
        if not math.isfinite(value):
            raise PowerError(f"{name} is {value} in the ngspice output")

        # Refuse an empty window, for which ngspice prints 0 without an error
        if start is not None and not start < end:
            raise PowerError(f"{name} was measured from {start:.6e} s to {end:.6e} s, an empty window")
        found[name] = Meas(name, value, start, end)

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise PowerError(f"no {', '.join(missing)} in the ngspice output")
    return {name: found[name.lower()] for name in names}
