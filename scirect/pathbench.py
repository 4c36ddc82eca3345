# Path bench at 900 MHz
import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from . import ngspice, spice, values
from .measure import power, raw, settle, stress

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 40
WINDOW_PERIODS = 100
WINDOW = WINDOW_PERIODS * PERIOD
SEGMENT_PERIODS = 450
LOAD_RESISTANCE = 147e3
LOAD_CAPACITANCE = 2e-12
COMMON_MODE_RESISTANCE = 1e9

# A settled point restarted from its own final state moved its window means by up to 7.5 uV
# (path study, floor runs), so the floor counts only where 0.2 % is less, under 5 mV of VOUT
FLOOR = 10e-6

# Accepted time points of a whole point; about 18,200 per segment of 450 periods
STEP_LIMIT = 400_000

MEASURES = ("pin", "pout", "pce")


class PathBenchError(RuntimeError):
    """A point that cannot be judged: a failed run, a missing or garbled output, or a point that did not settle."""


def environment(name, given, error=PathBenchError):
    """An option's value, or else the environment variable that signoff sets for a command bench."""
    if given is not None:
        return given
    value = os.environ.get(name)
    if not value:
        raise error(f"${name} is not set and no option gives it")
    return value


@dataclass(frozen=True)
class Load:
    """The output load: a resistor, a constant current sink or both, with a capacitor."""

    resistance: float | None = LOAD_RESISTANCE
    capacitance: float = LOAD_CAPACITANCE
    current: float = 0.0

    def lines(self):
        lines = ["Vsense out load 0"]
        if self.resistance is not None:
            lines.append(f"Rload load 0 {self.resistance:.6g}")
        lines.append(f"Cload load 0 {self.capacitance:.6g}")
        if self.current:
            lines.append(f"Iload load 0 dc {self.current:.6g}")
        return lines


@dataclass(frozen=True)
class Instance:
    """One path on the bench: its instance name, subcircuit and the bench nets on its ports in port order."""

    name: str
    cell: str
    nets: tuple


@dataclass
class Point:
    """One input amplitude: netlist, corner header, paths, load and the state it starts from."""

    label: str
    netlist: Path
    header: list
    instances: list
    amplitude: float
    load: Load = field(default_factory=Load)
    start: dict = field(default_factory=dict)
    step_limit: int = STEP_LIMIT
    floor: float = FLOOR
    segment_periods: int = SEGMENT_PERIODS

    @cached_property
    def netlist_text(self):
        try:
            return Path(self.netlist).read_text()
        except OSError as error:
            raise PathBenchError(f"{self.label}: cannot read the netlist {self.netlist} ({error.strerror})") from None


@dataclass
class Result:
    label: str
    amplitude: float
    vout: float
    pin: float
    pout: float
    pce_meas: float
    pce_numpy: float
    pce_check_pp: float
    stress: dict
    settle: object
    state: dict
    points: int
    segments: int
    simulated: float
    wall: float
    common_mode: float
    rails: dict


def amplitude_of(text, label="amplitude"):
    if isinstance(text, str):
        try:
            text = spice.number(text)
        except ValueError as error:
            raise PathBenchError(f"{label}: {error}") from None
    value = values.finite(text, label, PathBenchError)
    if not value > 0:
        raise PathBenchError(f"{label} {value} V must be positive")
    return value


def deck_text(point, stop, state):
    """One segment: the paths, a floating sine of 2A, the load, .ic from the state and the measure lines."""
    periods = round(stop / PERIOD)
    if abs(periods * PERIOD - stop) > 1e-6 * PERIOD:
        raise PathBenchError(f"{point.label}: a segment of {stop:.6g} s is no whole number of RF periods")
    if periods < settle.WINDOWS * WINDOW_PERIODS:
        raise PathBenchError(f"{point.label}: a segment of {stop:.4g} s is shorter than {settle.WINDOWS} windows")
    start_window = (periods - settle.WINDOWS * WINDOW_PERIODS) * PERIOD
    last_window = stop - WINDOW
    vectors = ["v(vinp)", "v(vinn)", "i(vrf)", "v(out)", "i(vsense)"] + [f"v({net})" for net in state_nets(point)]

    lines = [f"* {point.label}"]
    lines += [f".include {line}" if not line.startswith((".", "*")) else line for line in point.header]
    lines.append(f".include {point.netlist}")
    lines.append("")
    for item in point.instances:
        lines.append(f"X{item.name} {' '.join(item.nets)} {item.cell}")
    lines.append(f"Vrf vinp vinn sin(0 {2 * point.amplitude:.6g} {FREQUENCY:.6g})")
    lines.append(f"Rcm vinn 0 {COMMON_MODE_RESISTANCE:.6g}")
    lines += point.load.lines()

    # Put breakpoints on the window edges, where meas avg starts without interpolating
    edges = [(periods - k * WINDOW_PERIODS) * PERIOD for k in range(settle.WINDOWS, 0, -1)]
    corners = " ".join(f"{edge:.12g} 0" for edge in edges if edge > 0)
    lines.append(f"Vmark mark 0 pwl(0 0 {corners} {stop:.12g} 1)")
    lines.append("Rmark mark 0 1g")
    lines.append(".ic " + " ".join(f"v({net})={state.get(net, 0.0):.9g}" for net in ic_nets(point)))
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran {STEP:.9g} {stop:.12g} {start_window:.12g} {STEP:.9g}")
    lines.append("let pin_w = -(v(vinp) - v(vinn)) * i(vrf)")
    lines.append("let pout_w = v(out) * i(vsense)")
    lines.append(f"meas tran pin avg pin_w from={last_window:.12g} to={stop:.12g}")
    lines.append(f"meas tran pout avg pout_w from={last_window:.12g} to={stop:.12g}")
    lines.append("let pce = 100 * pout / pin")
    lines.append("print pce")
    lines.append(f"write bench.raw {' '.join(vectors)}")
    lines.append("rusage all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def state_nets(point):
    """Inner nets of every path (xlp.s1 and the like), as the raw file names them."""
    nets = []
    for item in point.instances:
        for net in inner_nets(point.netlist_text, item):
            if net not in nets:
                nets.append(net)
    return nets


def ic_nets(point):
    return ["vinp", "vinn", "out", "load"] + state_nets(point)


def inner_nets(text, item):
    """Nets of the kit devices of one path that are not bench nets, flattened under the instance."""
    try:
        leaves = spice.kit_devices(text, item.cell, f"x{item.name}", list(item.nets), "bench netlist")
    except spice.NetlistError as error:
        raise PathBenchError(str(error)) from None
    bench = {net.lower() for net in item.nets} | {"0", "gnd"}
    nets = []
    for leaf in leaves:
        for net in leaf.nets:
            if net not in bench and net not in nets:
                nets.append(net)
    if not nets:
        raise PathBenchError(f"{item.cell}: no inner net, so no state to start from")
    return nets


def devices(point):
    found = []
    for item in point.instances:
        try:
            found += spice.mos_devices(point.netlist_text, item.cell, f"x{item.name}", list(item.nets),
                                       "bench netlist")
        except spice.NetlistError as error:
            raise PathBenchError(str(error)) from None
    if not found:
        raise PathBenchError(f"{point.label}: no kit MOS device on the bench")
    return found


ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.M)


def accepted_points(text, label):
    matches = ACCEPTED.findall(text)
    if len(matches) != 1:
        raise PathBenchError(f"{label}: {len(matches)} accepted time point counts in the ngspice output, expected 1")
    return int(matches[0])


def within_limit(points, limit, label, settled=False):
    """Refuse a point that used more accepted time points than its limit."""
    if points > limit:
        state = "settled only past it" if settled else "not settled"
        raise PathBenchError(f"{label}: {points} accepted time points, more than the limit of {limit}, {state}")


def read_segment(label, folder, text, stop):
    """Measure lines and the raw record of one segment."""
    try:
        measured = power.meas_values(text, ["pin", "pout"])
    except power.PowerError as error:
        raise PathBenchError(f"{label}: {error}") from None
    pce = print_value(text, "pce", label)
    try:
        plot = raw.read_plot(folder / "bench.raw")
    except raw.RawError as error:
        raise PathBenchError(f"{label}: {error}") from None
    times = plot.scale
    if not len(times) or abs(times[-1] - stop) > 1e-6 * PERIOD:
        end = times[-1] if len(times) else float("nan")
        raise PathBenchError(f"{label}: the raw file ends at {end:.6g} s, the run at {stop:.6g} s")
    return measured, pce, plot


def print_value(text, name, label):
    """A value that the deck's print line wrote as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise PathBenchError(f"{label}: {len(found)} lines '{name} = number' in the ngspice output, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise PathBenchError(f"{label}: garbled line '{name} = {found[0]}'") from None
    if not math.isfinite(value):
        raise PathBenchError(f"{label}: {name} is {value}")
    return value


def final_state(plot, point):
    """The last value of every net that the next segment starts from."""
    # Take the load node from OUT, across the 0 V sense source
    state = {}
    for net in ic_nets(point):
        source = "v(out)" if net == "load" else f"v({net})"
        state[net] = float(plot.vector(source)[-1])
    return state


def numpy_pce(plot):
    times = plot.scale
    drive = plot.vector("v(vinp)") - plot.vector("v(vinn)")
    try:
        return power.pce_percent(times, drive, plot.vector("i(vrf)"), plot.vector("v(out)"),
                                 plot.vector("i(vsense)"), PERIOD, WINDOW_PERIODS)
    except power.PowerError as error:
        raise PathBenchError(f"PCE from the raw file: {error}") from None


def rail_amplitude(plot, net):
    """Half the peak-to-peak of a rail over the last window."""
    times = plot.scale
    inside = times >= times[-1] - WINDOW
    trace = plot.vector(f"v({net})")[inside]
    return float((trace.max() - trace.min()) / 2)


def path_stress(point, plot):
    window = (plot.scale[-1] - settle.WINDOWS * WINDOW, plot.scale[-1])
    voltages = {name: plot.vector(name) for name in plot.names if name.lower().startswith("v(")}
    try:
        return stress.stress(devices(point), voltages, plot.scale, window)
    except stress.StressError as error:
        raise PathBenchError(f"{point.label}: {error}") from None


def run(point, folder, report=print):
    """Run segments from the start state until VOUT settles, within the step limit."""
    try:
        return run_segments(point, folder, report)
    except (raw.RawError, settle.SettleError, power.PowerError, stress.StressError, ValueError) as error:
        raise PathBenchError(f"{point.label}: {error}") from None


def run_segments(point, folder, report):
    amplitude_of(point.amplitude)
    periods = point.segment_periods
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise PathBenchError(f"{point.label}: segment of {periods!r} periods, it must be a whole number")
    state = dict(point.start)
    unknown = sorted(set(state) - set(ic_nets(point)))
    if unknown:
        raise PathBenchError(f"{point.label}: start state names nets not on the bench: {', '.join(unknown)}")
    stop = point.segment_periods * PERIOD
    total, wall, segment = 0, 0.0, 0
    folder = Path(folder)

    while True:
        segment += 1
        here = ngspice.run_folder(folder / f"segment{segment}")
        deck = here / "bench.cir"
        deck.write_text(deck_text(point, stop, state))
        label = f"{point.label} segment {segment}"
        begin = time.perf_counter()
        log, returncode, _, threads, text = ngspice.run_batch(label, deck)
        wall += time.perf_counter() - begin
        failure = ngspice.log_failure(returncode, text)
        if failure:
            raise PathBenchError(f"{label}: {failure}, see {log}")
        if threads > 1:
            raise PathBenchError(f"{label}: ngspice ran {threads} threads, expected 1")
        total += accepted_points(text, label)
        measured, pce, plot = read_segment(label, here, text, stop)
        verdict = settle.settle(plot.scale, plot.vector("v(out)"), WINDOW, point.floor, node="VOUT")
        state = final_state(plot, point)
        report(f"  {label}: {segment * stop * 1e6:.2f} us, {total} points, {wall:.0f} s, "
               f"VOUT {verdict.means[-1]:.5f} V, residual {verdict.residual * 1e3:.4g} mV "
               f"(limit {verdict.limit * 1e3:.4g} mV), {'settled' if verdict.settled else 'not settled'}")
        within_limit(total, point.step_limit, point.label, verdict.settled)
        if verdict.settled:
            break
        if segment > 1:
            shutil.rmtree(folder / f"segment{segment - 1}")

    # Measure the settled window
    pin, pout = measured["pin"].value, measured["pout"].value
    if not pin > 0:
        raise PathBenchError(f"{point.label}: input power {pin:.6g} W from the meas line is not positive")
    pce_numpy = numpy_pce(plot)
    check = power.pce_check_pp(pce_numpy, pce)
    common = power.window_mean(plot.scale, (plot.vector("v(vinp)") + plot.vector("v(vinn)")) / 2,
                               plot.scale[-1] - WINDOW, plot.scale[-1])
    return Result(point.label, point.amplitude, verdict.means[-1], pin, pout, pce, pce_numpy, check,
                  path_stress(point, plot), verdict, state, total, segment, segment * stop, wall, common,
                  {"vinp": rail_amplitude(plot, "vinp"), "vinn": rail_amplitude(plot, "vinn")})
