# Device stress
import math
import re
from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .. import kit, spice

KINDS = ("lv", "hv")
GROUNDS = ("0", "gnd")


class StressError(ValueError):
    """Stress that cannot be measured: a missing net, a garbled record or window, a device of unknown model."""


@dataclass(frozen=True)
class Stress:
    """The largest voltage between two terminals of one device of a kind over the window."""

    kind: str
    volts: float | None
    device: str | None
    model: str | None
    terminals: tuple | None
    nets: tuple | None
    time: float | None
    count: int
    note: str

    def describe(self):
        if self.volts is None:
            return f"{self.kind} stress: no figure, {self.note}"
        if self.device is None:
            return f"{self.kind} stress {self.volts:.4f} V, {self.note}"
        first, second = self.terminals
        return (f"{self.kind} stress {self.volts:.4f} V on {self.device} ({self.model}) between {first} "
                f"({self.nets[0]}) and {second} ({self.nets[1]}) at {self.time * 1e9:.4f} ns, "
                f"{self.count} device{'s' if self.count != 1 else ''} judged")


def kind_of(model):
    entry = kit.DEVICE_KEYS.get(model)
    if entry is None:
        raise StressError(f"model {model!r} is no kit MOS device")
    return "hv" if entry[1] else "lv"


def net_key(name):
    """A net name as the raw file gives it, lower-case and without a v( ) around it."""
    key = str(name).strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    return match.group(1) if match else key


def check_time(time):
    try:
        time = np.asarray(time, dtype=float)
    except (TypeError, ValueError) as error:
        raise StressError(f"unreadable time: {error}") from None
    if time.ndim != 1 or len(time) < 2:
        raise StressError("time must be one-dimensional with at least two points")
    if not np.all(np.isfinite(time)):
        raise StressError("time holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise StressError("time does not increase")
    return time


def check_window(window, time):
    try:
        start, end = (float(value) for value in window)
    except (TypeError, ValueError):
        raise StressError(f"window {window!r} is not (start, end)") from None
    if not (math.isfinite(start) and math.isfinite(end)) or start >= end:
        raise StressError(f"window {start:g} to {end:g} s is not a finite span with start before end")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise StressError(f"window {start:g} to {end:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    return max(start, time[0]), min(end, time[-1])


def stress(devices, voltages, time, window):
    """Worst terminal-to-terminal voltage per kind (lv, hv) over the window, with device, terminals and time.

    The record is taken as piecewise linear, so the samples inside the window and the values
    interpolated at its edges hold the extremes.
    """
    time = check_time(time)
    start, end = check_window(window, time)

    # Key the voltages as the raw file names them
    named = {}
    for name, values in voltages.items():
        key = net_key(name)
        if key in named:
            raise StressError(f"net {key} is given twice")
        named[key] = values

    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    windowed = {}

    def trace(net, device):
        key = net_key(net)
        if key in GROUNDS:
            return np.zeros(len(moments))
        if key not in windowed:
            if key not in named:
                raise StressError(f"net {key} of {device} has no voltage in the record")
            try:
                values = np.asarray(named[key], dtype=float)
            except (TypeError, ValueError):
                raise StressError(f"voltage of net {key} is not numeric") from None
            if values.shape != time.shape:
                raise StressError(f"voltage of net {key} has shape {values.shape}, time {time.shape}")
            if not np.all(np.isfinite(values)):
                raise StressError(f"voltage of net {key} holds a value that is not finite")
            edges = np.interp([start, end], time, values)
            windowed[key] = np.concatenate(([edges[0]], values[inside], [edges[1]]))
        return windowed[key]

    # Keep the first of equal worsts
    worst = {kind: None for kind in KINDS}
    counts = {kind: 0 for kind in KINDS}
    for device in devices:
        kind = kind_of(device.model)
        counts[kind] += 1
        terminals = device.terminals
        if sorted(terminals) != sorted(spice.TERMINALS):
            raise StressError(f"{device.name}: terminals {', '.join(terminals)}, expected {', '.join(spice.TERMINALS)}")
        for first, second in combinations(spice.TERMINALS, 2):
            if net_key(terminals[first]) == net_key(terminals[second]):
                continue
            difference = np.abs(trace(terminals[first], device.name) - trace(terminals[second], device.name))
            index = int(np.argmax(difference))
            if worst[kind] is None or difference[index] > worst[kind][0]:
                worst[kind] = (float(difference[index]), device, (first, second), float(moments[index]))

    results = {}
    for kind in KINDS:
        if counts[kind] == 0:
            results[kind] = Stress(kind, None, None, None, None, None, None, 0, f"no {kind} device in the list")
        elif worst[kind] is None:
            note = f"every terminal of the {counts[kind]} {kind} devices is on one net"
            results[kind] = Stress(kind, 0.0, None, None, None, None, None, counts[kind], note)
        else:
            volts, device, pair, moment = worst[kind]
            nets = tuple(net_key(device.terminals[terminal]) for terminal in pair)
            results[kind] = Stress(kind, volts, device.name, device.model, pair, nets, moment, counts[kind],
                                   f"window {start:g} to {end:g} s")
    return results
