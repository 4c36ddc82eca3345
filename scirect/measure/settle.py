# Settle test
import math
from dataclasses import dataclass

import numpy as np

from . import power
from .. import values

RELATIVE = 0.002
WINDOWS = 3


class SettleError(ValueError):
    """An input the settle test cannot judge: a short or garbled record, a bad window or floor."""


@dataclass(frozen=True)
class Settle:
    """The settle verdict of one node, from the means of its last three windows."""

    node: str
    means: tuple
    d1: float
    d2: float
    residual: float
    tau: float | None
    final: float | None
    limit: float
    settled: bool
    reason: str
    rule: str = "output"

    def describe(self):
        means = ", ".join(f"{value:.6g}" for value in self.means)
        tau = "none" if self.tau is None else f"{self.tau:.4g} s"
        final = "none" if self.final is None else f"{self.final:.6g} V"
        verdict = "settled" if self.settled else "not settled"
        against = "limit" if self.rule == "output" else "distance from the level"
        return (f"{self.node}: {verdict}, {self.reason}; means {means} V, d1 {self.d1:.3g} V, d2 {self.d2:.3g} V, "
                f"residual {self.residual:.3g} V, {against} {self.limit:.3g} V, tau {tau}, final {final}")


def finite(value, label):
    return values.finite(value, label, SettleError)

def record(time, values):
    """Time and values as float arrays, checked for shape, finiteness and rising time."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettleError(f"unreadable record: {error}") from None
    if time.ndim != 1 or values.ndim != 1:
        raise SettleError("time and values must be one-dimensional")
    if len(time) != len(values):
        raise SettleError(f"time has {len(time)} points, values {len(values)}")
    if len(time) < 2:
        raise SettleError(f"a record of {len(time)} points has no windows")
    if not np.all(np.isfinite(time)):
        raise SettleError("time holds a value that is not finite")
    if not np.all(np.isfinite(values)):
        raise SettleError("values hold a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise SettleError(f"time does not increase at point {index + 1} ({time[index]:.6g} s, {time[index + 1]:.6g} s)")
    return time, values


def window_means(time, values, window, count=WINDOWS):
    """Time-weighted means of count consecutive windows ending at the last point, oldest first.

    The record is taken as piecewise linear, so the trapezoid sum is exact and the window edges
    are interpolated between samples.
    """
    time, values = record(time, values)
    window = finite(window, "window")
    if window <= 0:
        raise SettleError(f"window {window} s must be positive")
    start = time[-1] - count * window
    if start < time[0] - 1e-9 * window:
        raise SettleError(f"a record of {time[-1] - time[0]:.6g} s is shorter than {count} windows of {window:.6g} s")
    start = max(start, time[0])

    edges = [start] + [time[-1] - (count - k) * window for k in range(1, count)] + [time[-1]]
    return tuple(power.window_mean(time, values, edges[k], edges[k + 1]) for k in range(count))


def check_means(means):
    try:
        means = tuple(means)
    except TypeError:
        raise SettleError(f"window means {means!r} are not a sequence") from None
    if len(means) != WINDOWS:
        raise SettleError(f"{len(means)} window means given, the test takes {WINDOWS}")
    return tuple(finite(value, "window mean") for value in means)


def check_floor(floor):
    floor = finite(floor, "floor")
    if floor < 0:
        raise SettleError(f"floor {floor} V must not be negative")
    return floor


def extrapolate(means, window, floor):
    """Changes, residual, tau and final value, and whether the change shrinks or stays under the floor."""
    m1, m2, m3 = check_means(means)
    window = finite(window, "window")
    if window <= 0:
        raise SettleError(f"window {window} s must be positive")
    floor = check_floor(floor)
    d1, d2 = m2 - m1, m3 - m2
    reverses = d1 * d2 < 0
    growing = abs(d2) >= abs(d1)

    # Accept a node that only wanders within its floor
    if reverses or growing:
        if abs(d1) <= floor and abs(d2) <= floor:
            return d1, d2, max(abs(d1), abs(d2)), None, m3, True, "both changes within the floor"
        reason = "the change reverses sign" if reverses else "the change is not shrinking"
        return d1, d2, math.inf, None, None, False, reason

    # Sum the geometric tail of the changes
    if d2 == 0:
        return d1, d2, 0.0, 0.0, m3, True, "the last change is zero"
    ratio = abs(d2) / abs(d1)
    residual = abs(d2) * ratio / (1 - ratio)
    tau = window / math.log(abs(d1) / abs(d2))
    return d1, d2, residual, tau, m3 + math.copysign(residual, d2), True, "the change shrinks"


def judge_output(means, window, floor, relative=RELATIVE, node="VOUT"):
    """Settled when the residual is at most the larger of relative x |m3| and the floor."""
    relative = finite(relative, "relative limit")
    if not 0 <= relative < 1:
        raise SettleError(f"relative limit {relative} must be at least 0 and below 1")
    means = check_means(means)
    d1, d2, residual, tau, final, decays, reason = extrapolate(means, window, floor)
    limit = max(relative * abs(means[2]), floor)
    settled = decays and residual <= limit
    if decays and not settled:
        reason = f"{reason}, but the residual exceeds the limit"
    return Settle(node, means, d1, d2, residual, tau, final, limit, settled, reason)


def judge_selection(means, window, level, floor, node="V_O"):
    """Settled when the final value stays on the side of level where the last mean is, by more than the residual."""
    level = finite(level, "switching level")
    means = check_means(means)
    d1, d2, residual, tau, final, decays, reason = extrapolate(means, window, floor)
    last = means[2] - level

    # Judge the side of the final value
    settled = False
    if not decays:
        distance = abs(last)
    elif last == 0:
        distance, reason = 0.0, "the last mean sits on the level"
    elif (final - level) * last <= 0:
        distance, reason = abs(final - level), f"{reason}, but the final value crosses the level"
    elif abs(final - level) <= residual:
        distance, reason = abs(final - level), f"{reason}, but the final value is within the residual of the level"
    else:
        distance, settled = abs(final - level), True
        reason = f"{reason}, {'above' if last > 0 else 'below'} the level"
    return Settle(node, means, d1, d2, residual, tau, final, distance, settled, reason, "selection")


def settle(time, values, window, floor, relative=RELATIVE, node="VOUT"):
    """The output rule on a node's record: residual at most max(relative x |m3|, floor)."""
    return judge_output(window_means(time, values, window), window, floor, relative, node)


def selection(time, values, window, level, floor, node="V_O"):
    """The selection rule on a node's record against the inverter's switching level."""
    return judge_selection(window_means(time, values, window), window, level, floor, node)
