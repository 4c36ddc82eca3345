# Comparator bench
import math
import shutil
import time
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ngspice, pathbench, reduce, spice, values
from .measure import power, raw, settle

CELL = "selector"
CELL_PORTS = ("vinp", "vinn", "vout", "vref", "vo", "drv", "vdrv", "gnd")
REF_CELL = "selector_ref"
REF_PORTS = ("VINP", "VINN", "OUT", "GND")
COMPARATOR_CELL = "selector_comparator"
COMPARATOR_PORTS = ("VOUT", "VREF", "VDRV", "VO", "DRV", "GND")

# Nets the split starts from and never crosses
REF_SEEDS = ("vinp", "vinn")
COMPARATOR_SEEDS = ("vout", "vo", "drv", "vdrv")
STOPS = frozenset({"vref", "gnd", spice.GROUND})
DRAWN_CAPACITORS = frozenset({"cap_cmim", "cap_rfcmim"})
CROSS_LIMIT = 1e-15

# Amplitude per side where both paths give VOUT = 1.0 V, and the VOUT drop at the switch point (path study)
AMPLITUDES = {"tt": 0.2153, "ss": 0.2544, "ff": 0.1766}
DROPS = {"tt": 0.205, "ss": 0.202, "ff": 0.186}

# VOUT of both paths at the switch point (path study), where the trip that selects the path happens
SWITCH_VREF = {"tt": 2.128, "ss": 2.655, "ff": 1.473}
VOUT_HELD = 1.0

# REF path alone, open and forced
REF_NETS = ("vinp", "vinn", "out", spice.GROUND)
OPEN_CAPACITANCE = 0.2e-12
SEGMENT_PERIODS = pathbench.SEGMENT_PERIODS
OPEN_STEP_LIMIT = pathbench.STEP_LIMIT
FORCED_STEP_LIMIT = 100_000

# A settled forced run continued from its own final state moved its window means by under 0.001 nA (ss), so
# the floor is set by the crossing instead, which 0.2 nA of REF current moves by about 0.15 mV
CURRENT_FLOOR = 0.2e-9
BREAK_PERIODS = 20

# Crossing search below the open-circuit VREF, first stepping by the comparator current times the
# REF path's output resistance at the top of the path study's 0.5 to 1 MOhm
OUTPUT_RESISTANCE = 1e6
MIN_STEP = 1e-3
SEARCH_SPAN = 0.15
CROSSING_POINTS = 12
CURRENT_TOLERANCE = 0.2e-9
VOLTS_TOLERANCE = 0.1e-3

# V_O must stay below this share of VREF in the DC runs, unless both nodesets reach one operating point
LOW_STATE_SHARE = 0.1
UNIQUE_VOLTS = 1e-3
UNIQUE_SHARE = 1e-3

# Trip ramps: a coarse ramp up and back, then slow ramps that start at rest in the approach side's state
# from REFINE_SPAN before the coarse trip (doubled on each retry) to REFINE_PAST after it
RAMP_BELOW = 0.7
RAMP_ABOVE = 0.2
RAMP_TIME = 20e-3
RAMP_STEP = 4e-6
REFINE_SPAN = 0.06
REFINE_PAST = 0.01
SLOW_RATE = 3.0
REFINE_STEP = 20e-6
REFINE_EDGE = 5e-3
REFINE_TRIES = 4
TRIP_STEP_LIMIT = 40_000

# Full transient of the REF path into the comparator
FULL_FLOOR = 0.1e-3
FULL_STEP_LIMIT = 600_000


class CompBenchError(RuntimeError):
    """A comparator bench step that cannot be judged: a bad netlist or split, a failed or garbled run, no crossing."""


def checked(value, label, **sign):
    return values.finite(value, label, CompBenchError, **sign)


def corner_values(corner):
    """Amplitude per side and VOUT drop at the switch point of a corner."""
    if corner not in AMPLITUDES:
        raise CompBenchError(f"corner {corner!r} has no amplitude from the path study, known are "
                             f"{', '.join(AMPLITUDES)}")
    return AMPLITUDES[corner], DROPS[corner]


def switch_vref(corner):
    """VREF at the switch point of a corner, where the hysteresis must cover the drop."""
    if corner not in SWITCH_VREF:
        raise CompBenchError(f"corner {corner!r} has no switch point from the path study, known are "
                             f"{', '.join(SWITCH_VREF)}")
    return SWITCH_VREF[corner]


# Netlist reading

@dataclass(frozen=True)
class Element:
    """One statement of the cell: its kind, nets and words as written, and a wiring capacitance's value."""

    name: str
    kind: str
    nets: tuple
    words: tuple
    where: str
    model: str | None = None
    capacitance: float | None = None

    @property
    def keys(self):
        return tuple(net.lower() for net in self.nets)

    @property
    def own(self):
        return frozenset(self.keys) - STOPS

    @property
    def joins(self):
        """Wiring capacitances do not join nets, so that a stray coupling cannot merge the parts."""
        return self.kind != "capacitor"

    def line(self, mapping):
        nets = [mapping.get(net.lower(), net) for net in self.nets]
        return " ".join([self.words[0], *nets, *self.words[1 + len(self.nets):]])

    def describe(self):
        if self.kind == "capacitor":
            return f"{self.name} ({self.capacitance * 1e15:.4g} fF, {' '.join(self.nets)})"
        return f"{self.name} ({self.model or self.kind}, {' '.join(self.nets)})"


@dataclass
class Netlist:
    """Subcircuit bodies as logical lines, their .subckt lines and the top-level .param and .global lines."""

    source: str
    headers: dict
    bodies: dict
    order: list
    top: list


def read_netlist(text, source="netlist"):
    headers, bodies, order, top = {}, {}, [], []
    try:
        for number, line, words, subcircuit in spice.walk(spice.logical_lines(text), source, skip_control=True):
            where = f"{source}:{number}"
            head = words[0].lower()
            if head == ".subckt":
                if subcircuit in bodies:
                    raise CompBenchError(f"{where}: subcircuit {subcircuit} defined twice")
                headers[subcircuit], bodies[subcircuit] = line, []
                order.append(subcircuit)
            elif head == ".ends":
                continue
            elif subcircuit is not None:
                bodies[subcircuit].append((where, line, words))
            elif head in (".param", ".global"):
                top.append(line)
            elif head != ".end":
                raise CompBenchError(f"{where}: {words[0]} outside a subcircuit, which the bench does not read")
    except (spice.NetlistError, ValueError) as error:
        raise CompBenchError(str(error)) from None
    return Netlist(source, headers, bodies, order, top)


def ports_of(netlist, cell):
    words = netlist.headers[cell].split()[2:]
    return [word for word in words if "=" not in word and word.lower() != "params:"]


def element(netlist, where, words):
    """An element of the cell, or CompBenchError for a statement the split cannot place."""
    name = words[0]
    head = name[0].lower()
    if head == "x":
        try:
            instance = spice.split_instance(words, where)
        except spice.NetlistError as error:
            raise CompBenchError(str(error)) from None
        nets = tuple(words[1:1 + len(instance.nets)])
        if instance.model in spice.MOS_MODELS:
            if len(nets) != len(spice.TERMINALS):
                raise CompBenchError(f"{where}: {instance.model} {name} needs 4 nets (d g s b), found {len(nets)}")
            kind = "mos"
        elif instance.model in DRAWN_CAPACITORS:
            kind = "drawn"
        elif instance.model in spice.KIT_LEAVES:
            kind = "leaf"
        elif instance.model in netlist.bodies:
            kind = "instance"
        else:
            raise CompBenchError(f"{where}: {name} instantiates {instance.model}, which is neither a kit device "
                                 f"nor a subcircuit of the netlist")
        return Element(name, kind, nets, tuple(words), where, instance.model)
    if head in "cr":
        if len(words) < 4:
            raise CompBenchError(f"{where}: {name} needs two nets and a value")
        if head == "r":
            return Element(name, "resistor", tuple(words[1:3]), tuple(words), where)
        try:
            value = spice.number(words[3])
        except ValueError:
            raise CompBenchError(f"{where}: capacitor {name} has the value {words[3]!r}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CompBenchError(f"{where}: capacitor {name} has the value {words[3]}")
        return Element(name, "capacitor", tuple(words[1:3]), tuple(words), where, capacitance=value)
    raise CompBenchError(f"{where}: {name} is an element the split does not read")


@dataclass
class Cell:
    netlist: Netlist
    name: str
    ports: list
    elements: list
    params: list


def read_cell(text, cell=CELL, source="netlist"):
    """The cell's elements, with its ports checked against the selector's."""
    netlist = read_netlist(text, source)
    cell = cell.lower()
    if cell not in netlist.bodies:
        raise CompBenchError(f"{source}: no subcircuit {cell}")
    ports = ports_of(netlist, cell)
    if sorted(port.lower() for port in ports) != sorted(CELL_PORTS):
        raise CompBenchError(f"{source}: {cell} has ports {' '.join(ports)}, the bench needs "
                             f"{' '.join(port.upper() for port in CELL_PORTS)}")
    elements, params = [], []
    for where, line, words in netlist.bodies[cell]:
        head = words[0].lower()
        if head == ".param":
            params.append(line)
        elif head.startswith("."):
            raise CompBenchError(f"{where}: {words[0]} inside {cell}, which the bench does not read")
        else:
            elements.append(element(netlist, where, words))
    if not elements:
        raise CompBenchError(f"{source}: {cell} holds no element")
    return Cell(netlist, cell, ports, elements, params)


# Split into the REF part and the comparator part

def flood(elements, seeds):
    """Nets reached from the seeds through joining elements, never through VREF or GND."""
    by_net = defaultdict(list)
    for item in elements:
        if item.joins:
            for net in item.own:
                by_net[net].append(item)
    reached = set(seeds)
    queue = list(seeds)
    while queue:
        net = queue.pop()
        for item in by_net[net]:
            for other in item.own - reached:
                reached.add(other)
                queue.append(other)
    return reached


@dataclass
class Split:
    ref: list
    comparator: list
    loads: list
    dropped: list

    @property
    def dropped_total(self):
        return math.fsum(item.capacitance for item in self.dropped)


def listed(items, count=5):
    shown = ", ".join(item.describe() for item in items[:count])
    return shown + (f" and {len(items) - count} more" if len(items) > count else "")


def split(elements, limit=CROSS_LIMIT):
    """REF elements, comparator elements (with the VREF-GND loads), and the wiring capacitances between them."""
    ref_nets = flood(elements, REF_SEEDS)
    comparator_nets = flood(elements, COMPARATOR_SEEDS)
    ref, comparator, loads, dropped, both, neither = [], [], [], [], [], []
    for item in elements:
        own = item.own
        if not own:
            loads.append(item)
            comparator.append(item)
            continue
        in_ref, in_comparator = bool(own & ref_nets), bool(own & comparator_nets)
        if in_ref and in_comparator:
            (dropped if item.kind == "capacitor" else both).append(item)
        elif in_ref:
            ref.append(item)
        elif in_comparator:
            comparator.append(item)
        else:
            neither.append(item)

    # Refuse devices that belong to both parts or to none
    if both:
        raise CompBenchError(f"{len(both)} devices are reached from both VINP/VINN and VOUT/VO/DRV/VDRV: "
                             f"{listed(both)}")
    if neither:
        raise CompBenchError(f"{len(neither)} devices are reached from neither part: {listed(neither)}")
    if not ref:
        raise CompBenchError("nothing is reached from VINP and VINN, so there is no REF part")
    if not any(item.kind in ("mos", "instance") for item in comparator):
        raise CompBenchError("no device is reached from VOUT, VO, DRV and VDRV, so there is no comparator part")
    result = Split(ref, comparator, loads, dropped)
    if result.dropped_total > limit:
        raise CompBenchError(f"{len(dropped)} capacitors between the parts add up to "
                             f"{result.dropped_total * 1e15:.4g} fF, more than {limit * 1e15:g} fF: {listed(dropped)}")
    return result


def needed(netlist, elements):
    """Own subcircuits that the elements instantiate, directly or below, in file order."""
    found = set()
    stack = [item.model for item in elements if item.kind == "instance"]
    while stack:
        name = stack.pop()
        if name in found:
            continue
        found.add(name)
        for where, _, words in netlist.bodies[name]:
            if words[0][0].lower() != "x":
                continue
            try:
                model = spice.split_instance(words, where).model
            except spice.NetlistError as error:
                raise CompBenchError(str(error)) from None
            if model in netlist.bodies:
                stack.append(model)
    return [name for name in netlist.order if name in found]


def part_text(cell, name, ports, elements, mapping, definitions, title):
    netlist = cell.netlist
    lines = [f"* {title}", *netlist.top]
    for definition in definitions:
        lines.append(netlist.headers[definition])
        lines += [line for _, line, _ in netlist.bodies[definition]]
        lines.append(f".ends {definition}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += cell.params
    lines += [item.line(mapping) for item in elements]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@dataclass
class Parts:
    ref: Path
    comparator: Path
    split: Split


def write_parts(netlist, folder, cell=CELL, report=print):
    """Split the cell of a netlist file into its REF part and comparator part files."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise CompBenchError(f"cannot read the netlist {netlist} ({error.strerror})") from None
    selector = read_cell(text, cell, str(netlist))
    result = split(selector.elements)
    if any("out" in item.keys for item in result.ref):
        raise CompBenchError(f"{netlist}: a REF net is named OUT, which would join the REF part's output port")

    # Keep each part's own subcircuits apart, so that both parts fit in one deck
    ref_definitions = needed(selector.netlist, result.ref)
    comparator_definitions = needed(selector.netlist, result.comparator)
    shared = sorted(set(ref_definitions) & set(comparator_definitions))
    if shared:
        raise CompBenchError(f"{netlist}: subcircuits {', '.join(shared)} are used by both parts")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ref = folder / f"{REF_CELL}.spice"
    comparator = folder / f"{COMPARATOR_CELL}.spice"
    ref.write_text(part_text(selector, REF_CELL, REF_PORTS, result.ref, {"vref": "OUT"}, ref_definitions,
                             f"REF part of {cell} from {netlist}"))
    comparator.write_text(part_text(selector, COMPARATOR_CELL, COMPARATOR_PORTS, result.comparator, {},
                                    comparator_definitions, f"comparator part of {cell} from {netlist}"))
    report(f"split: {len(result.ref)} REF elements, {len(result.comparator)} comparator elements "
           f"({len(result.loads)} of them on VREF and GND only), {len(result.dropped)} capacitors between the parts "
           f"dropped, {result.dropped_total * 1e15:.4g} fF in all")
    return Parts(ref, comparator, result)


def grouped(path, cell):
    """True when a part's MOS devices carry ng, as a schematic netlist's do, so there are no fingers to merge."""
    text = Path(path).read_text()
    try:
        devices = spice.mos_devices(text, cell, "xdut", None, str(path))
        return any(spice.number(device.params.get("ng", "1")) > 1 for device in devices)
    except (spice.NetlistError, ValueError) as error:
        raise CompBenchError(f"{path}: {error}") from None


def ref_netlist(parts, merge=True, report=print):
    """The REF part as simulated: merged by finger, or as it is for a schematic netlist or when asked."""
    if grouped(parts.ref, REF_CELL):
        report("REF part: schematic netlist with grouped fingers, simulated as it is")
        return parts.ref
    if not merge:
        report("REF part: simulated unmerged")
        return parts.ref
    target = parts.ref.with_name(f"{REF_CELL}.merged.spice")
    try:
        merged = reduce.reduce_file(parts.ref, target)
    except spice.NetlistError as error:
        raise CompBenchError(str(error)) from None
    report(f"REF part: {merged.before} MOS device lines merged into {merged.after}")
    return target


# Simulation runs

def simulate(label, deck):
    """Run a deck with one ngspice thread and return its output, or CompBenchError."""
    try:
        log, returncode, _, threads, text = ngspice.run_batch(label, deck)
    except ngspice.BenchError as error:
        raise CompBenchError(str(error)) from None
    failure = ngspice.log_failure(returncode, text)
    if failure:
        raise CompBenchError(f"{label}: {failure}, see {log}")
    if threads > 1:
        raise CompBenchError(f"{label}: ngspice ran {threads} threads, expected 1")
    return text


def read_vectors(path, names, label, points=None):
    """Named vectors of a raw file, each checked to be finite and, if given, of that many points."""
    try:
        plot = raw.read_plot(path)
        vectors = {name: np.asarray(plot.vector(name), dtype=float) for name in names}
        scale = np.asarray(plot.scale, dtype=float)
    except raw.RawError as error:
        raise CompBenchError(f"{label}: {error}") from None
    for name, vector in {"scale": scale, **vectors}.items():
        if points is not None and len(vector) != points:
            raise CompBenchError(f"{label}: {name} has {len(vector)} points, expected {points}")
        if not len(vector):
            raise CompBenchError(f"{label}: {name} holds no point")
        if not np.all(np.isfinite(vector)):
            raise CompBenchError(f"{label}: {name} is not finite")
    return scale, vectors


def early_break():
    """A source with breakpoints soon after the start, which changes nothing in the circuit.

    A restart from .ic sets off trapezoidal ringing in the current of a source that holds OUT, and the
    backward Euler step at the first breakpoint dumps it. The path deck's first breakpoint is the first
    settle window's edge, where the dump moved that window's mean current by 0.3 nA (ss), so the breakpoint
    is put 20 periods in instead.
    """
    corners = " ".join(f"{periods * pathbench.PERIOD:.12g} 0" for periods in (BREAK_PERIODS, 2 * BREAK_PERIODS))
    return [f"Vbreak break 0 pwl(0 0 {corners})", "Rbreak break 0 1g"]


@dataclass(frozen=True)
class Forced:
    """OUT held at a DC level, with the sense source that the path deck measures."""

    volts: float

    def lines(self):
        return ["Vsense out load 0", f"Vforce load 0 dc {self.volts:.9g}", *early_break()]


@dataclass(frozen=True)
class Comparator:
    """The sense source into the comparator part on the load node, and VOUT held."""

    def lines(self):
        return ["Vsense out load 0", f"Vout vout 0 dc {VOUT_HELD:.9g}", *early_break()]


@dataclass
class Segments:
    verdicts: list
    state: dict
    text: str
    points: int
    segments: int
    wall: float


def run_segments(point, folder, judge, report=print, extra=()):
    """Segments of the path deck from the point's start state until judge(plot) settles, within the step limit."""
    state = dict(point.start)
    stop = point.segment_periods * pathbench.PERIOD
    total, wall, segment = 0, 0.0, 0
    folder = Path(folder)
    try:
        while True:
            segment += 1
            here = ngspice.run_folder(folder / f"segment{segment}")
            deck = here / "bench.cir"
            text = pathbench.deck_text(point, stop, state)
            if extra:
                if "rusage all\n" not in text:
                    raise CompBenchError(f"{point.label}: the path deck has no rusage line to put the extra lines before")
                text = text.replace("rusage all\n", "".join(line + "\n" for line in extra) + "rusage all\n")
            deck.write_text(text)
            label = f"{point.label} segment {segment}"
            begin = time.perf_counter()
            output = simulate(label, deck)
            wall += time.perf_counter() - begin
            total += pathbench.accepted_points(output, label)
            _, _, plot = pathbench.read_segment(label, here, output, stop)
            verdicts = judge(plot)
            state = pathbench.final_state(plot, point)
            settled = all(verdict.settled for verdict in verdicts)
            report(f"  {label}: {segment * stop * 1e6:.2f} us, {total} points, {wall:.0f} s, "
                   + "; ".join(brief(verdict) for verdict in verdicts))
            pathbench.within_limit(total, point.step_limit, point.label, settled)
            if settled:
                break
            if segment > 1:
                shutil.rmtree(folder / f"segment{segment - 1}")
    except (raw.RawError, settle.SettleError, power.PowerError, spice.NetlistError) as error:
        raise CompBenchError(f"{point.label}: {error}") from None
    except pathbench.PathBenchError as error:
        raise CompBenchError(str(error)) from None
    return Segments(verdicts, state, output, total, segment, wall)


def brief(verdict):
    scale, unit = (1e9, "nA") if verdict.node.startswith("I") else (1.0, "V")
    return (f"{verdict.node} {verdict.means[-1] * scale:.5f} {unit}, residual {verdict.residual * scale:.3g} {unit} "
            f"(limit {verdict.limit * scale:.3g} {unit}), {'settled' if verdict.settled else 'not settled'}")


def ref_point(label, netlist, header, amplitude, load, start, step_limit):
    return pathbench.Point(label, Path(netlist).resolve(), [str(header)],
                           [pathbench.Instance("ref", REF_CELL, REF_NETS)], amplitude, load=load, start=start,
                           step_limit=step_limit, segment_periods=SEGMENT_PERIODS)


@dataclass
class Open:
    volts: float
    last: float
    state: dict
    run: Segments


def open_run(netlist, header, amplitude, folder, report=print):
    """The REF part into 0.2 pF from all-zero until VREF settles by the path bench's rule."""
    point = ref_point("REF open", netlist, header, amplitude,
                      pathbench.Load(resistance=None, capacitance=OPEN_CAPACITANCE), {}, OPEN_STEP_LIMIT)

    def judge(plot):
        return [settle.settle(plot.scale, plot.vector("v(out)"), pathbench.WINDOW, pathbench.FLOOR, node="VREF")]

    run = run_segments(point, folder, judge, report)
    verdict = run.verdicts[0]
    return Open(verdict.final, verdict.means[-1], run.state, run)


@dataclass
class ForcedResult:
    volts: float
    current: float
    run: Segments


def forced_run(netlist, header, amplitude, volts, start, folder, report=print):
    """The REF part with OUT held at volts from the open run's state, until its mean current settles."""
    volts = checked(volts, "forced VREF", positive=True)
    state = dict(start, out=volts, load=volts)
    point = ref_point(f"REF at {volts:.5f} V", netlist, header, amplitude, Forced(volts), state, FORCED_STEP_LIMIT)

    def judge(plot):
        return [settle.settle(plot.scale, plot.vector("i(vsense)"), pathbench.WINDOW, CURRENT_FLOOR, node="I_ref")]

    run = run_segments(point, folder, judge, report)
    return ForcedResult(volts, run.verdicts[0].means[-1], run)


# Comparator DC

def comparator_nets(path):
    """Inner nets of the comparator part, as a bench instance xcomp names them."""
    try:
        leaves = spice.kit_devices(Path(path).read_text(), COMPARATOR_CELL, "xcomp",
                                   ["vout", "vref", "vref", "vo", "drv", spice.GROUND], str(path))
    except spice.NetlistError as error:
        raise CompBenchError(str(error)) from None
    nets = []
    for leaf in leaves:
        for net in leaf.nets:
            if net.startswith("xcomp.") and net not in nets:
                nets.append(net)
    return nets


def comparator_lines(parts, header):
    """Header and both parts, with the whole REF part grounded ahead of the comparator.

    The kit's mismatch draws follow the instance order, so the grounded REF part keeps the comparator's
    draws apart from the REF part's and the same whether the REF part is merged or not.
    """
    return [f".include {header}", f".include {parts.ref}", f".include {parts.comparator}", "",
            f"Xref 0 0 0 0 {REF_CELL}",
            f"Xcomp vout vref vref vo drv 0 {COMPARATOR_CELL}"]


def dc_deck(parts, header, volts, nets, state="low"):
    lines = [f"* comparator DC at VREF {volts:.6f} V and VOUT {VOUT_HELD:g} V"]
    lines += comparator_lines(parts, header)
    lines.append(f"Vout vout 0 dc {VOUT_HELD:.9g}")
    lines.append(f"Vref vref 0 dc {volts:.9g}")
    if state == "low":
        lines.append(f".nodeset v(vo)=0 v(drv)={volts:.9g}")
    elif state == "high":
        lines.append(f".nodeset v(vo)={VOUT_HELD:.9g} v(drv)=0")
    else:
        raise CompBenchError(f"unknown start state {state!r}")
    lines += ["", ".control", "set num_threads=1", "op",
              "write dc.raw v(vo) v(drv) i(vref) i(vout) " + " ".join(f"v({net})" for net in nets),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class DcPoint:
    volts: float
    from_vref: float
    from_vout: float
    vo: float
    drv: float
    state: dict

    @property
    def total(self):
        return abs(self.from_vref) + abs(self.from_vout)


def drawn(source_current):
    """The current drawn from a source, from ngspice's current into its + terminal."""
    return -source_current


def low_state(volts, vo, label="comparator DC"):
    if vo > LOW_STATE_SHARE * volts:
        raise CompBenchError(f"{label}: V_O is {vo:.4g} V at VREF {volts:.5f} V, above a tenth of VREF, so the "
                             f"comparator is in its high state")


def read_dc(path, volts, nets, label="comparator DC"):
    """Currents drawn from VREF and VOUT, V_O and the inner state of one operating point."""
    names = ["v(vo)", "v(drv)", "i(vref)", "i(vout)"] + [f"v({net})" for net in nets]
    _, vectors = read_vectors(path, names, label, points=1)
    return DcPoint(volts, drawn(float(vectors["i(vref)"][0])), drawn(float(vectors["i(vout)"][0])),
                   float(vectors["v(vo)"][0]), float(vectors["v(drv)"][0]),
                   {net: float(vectors[f"v({net})"][0]) for net in nets})


def chosen_state(low, high, label="comparator DC"):
    """The low-state point, or the only operating point where no low state exists.

    A point reached from the low nodeset with V_O above a tenth of VREF is accepted only when the high nodeset
    reaches the same point, because then the comparator has one state there (as without hysteresis near its
    trip), and refused when the two differ, because then the low state was missed.
    """
    if low.vo <= LOW_STATE_SHARE * low.volts:
        return low
    if high is not None and abs(high.vo - low.vo) <= UNIQUE_VOLTS and \
            abs(high.total - low.total) <= UNIQUE_SHARE * low.total:
        return low
    low_state(low.volts, low.vo, label)
    return low


class ComparatorCurve:
    """The comparator's DC currents against VREF, one operating point per asked VREF."""

    def __init__(self, parts, header, folder, report=print):
        self.parts, self.header, self.folder, self.report = parts, header, Path(folder), report
        self.nets = comparator_nets(parts.comparator)
        self.points = {}

    def point(self, volts):
        if volts in self.points:
            return self.points[volts]
        here = ngspice.run_folder(self.folder / f"dc{len(self.points) + 1:02d}")
        deck = here / "dc.cir"
        deck.write_text(dc_deck(self.parts, self.header, volts, self.nets))
        label = f"comparator DC at {volts:.5f} V"
        simulate(label, deck)
        result = read_dc(here / "dc.raw", volts, self.nets, label)

        # Look for a second state from the high side when the low nodeset did not land in the low state
        high = None
        if result.vo > LOW_STATE_SHARE * volts:
            other = here / "high"
            other.mkdir()
            shutil.copy(here / ".spiceinit", other / ".spiceinit")
            deck = other / "dc.cir"
            deck.write_text(dc_deck(self.parts, self.header, volts, self.nets, "high"))
            simulate(f"{label} from the high state", deck)
            high = read_dc(other / "dc.raw", volts, self.nets, label)
            self.report(f"  {label}: V_O {result.vo * 1e3:.3f} mV from the low side, {high.vo * 1e3:.3f} mV from "
                        f"the high side")
        result = chosen_state(result, high, label)
        self.report(f"  {label}: {result.from_vref * 1e9:.4f} nA from VREF, {result.from_vout * 1e9:.4f} nA from "
                    f"VOUT, V_O {result.vo * 1e3:.3f} mV")
        self.points[volts] = result
        return result

    def __call__(self, volts):
        return self.point(volts).from_vref


class RefCurve:
    """The REF part's current against VREF, zero at the open-circuit VREF and a forced run elsewhere."""

    def __init__(self, netlist, header, amplitude, opened, folder, report=print):
        self.netlist, self.header, self.amplitude = netlist, header, amplitude
        self.opened, self.folder, self.report = opened, Path(folder), report
        self.currents = {opened.volts: 0.0}
        self.runs = []

    def __call__(self, volts):
        if volts not in self.currents:
            result = forced_run(self.netlist, self.header, self.amplitude, volts, self.opened.state,
                                self.folder / f"forced{len(self.runs) + 1:02d}", self.report)
            self.report(f"  REF delivers {result.current * 1e9:.4f} nA at {volts:.5f} V")
            self.runs.append(result)
            self.currents[volts] = result.current
        return self.currents[volts]


# Crossing

@dataclass
class Crossing:
    volts: float
    points: list
    reason: str


def crossing(first, second, high, low, step=MIN_STEP, limit=CROSSING_POINTS, current_tolerance=CURRENT_TOLERANCE,
             volts_tolerance=VOLTS_TOLERANCE):
    """The VREF between low and high where first(V) equals second(V), searched downwards from high.

    The step below high doubles until the difference changes sign, then regula falsi with the Illinois
    rule narrows the bracket. Every evaluation of the pair counts against limit.
    """
    high, low = checked(high, "upper VREF"), checked(low, "lower VREF")
    step = checked(step, "first step", positive=True)
    if not low < high:
        raise CompBenchError(f"search range {low:.6g} V to {high:.6g} V is empty")
    points = []

    def evaluate(volts):
        if len(points) >= limit:
            raise CompBenchError(f"no crossing within {limit} points, last between {lower:.6f} V and "
                                 f"{upper:.6f} V")
        a = checked(first(volts), f"first current at {volts:.6f} V")
        b = checked(second(volts), f"second current at {volts:.6f} V")
        points.append((volts, a, b))
        return a - b

    def done(volts, reason):
        return Crossing(volts, points, reason)

    # Step down from the top until the difference changes sign
    lower, upper = low, high
    f_upper = evaluate(high)
    if abs(f_upper) <= current_tolerance:
        return done(high, "within the current tolerance")
    distance = step
    while True:
        lower = max(high - distance, low)
        f_lower = evaluate(lower)
        if abs(f_lower) <= current_tolerance:
            return done(lower, "within the current tolerance")
        if (f_lower > 0) != (f_upper > 0):
            break
        if lower <= low:
            raise CompBenchError(f"no crossing between {low:.6f} V and {high:.6f} V: the currents differ by "
                                 f"{f_upper * 1e9:.4g} nA at the top and {f_lower * 1e9:.4g} nA at the bottom")
        upper, f_upper = lower, f_lower
        distance *= 2

    # Narrow the bracket, halving the weight of an end kept twice in a row
    weight_lower, weight_upper = f_lower, f_upper
    kept = 0
    while upper - lower > volts_tolerance:
        volts = (lower * weight_upper - upper * weight_lower) / (weight_upper - weight_lower)
        volts = min(max(volts, lower + 0.01 * (upper - lower)), upper - 0.01 * (upper - lower))
        value = evaluate(volts)
        if abs(value) <= current_tolerance:
            return done(volts, "within the current tolerance")
        if (value > 0) == (f_upper > 0):
            upper, f_upper, weight_upper = volts, value, value
            if kept == 1:
                weight_lower /= 2
            kept = 1
        else:
            lower, f_lower, weight_lower = volts, value, value
            if kept == -1:
                weight_upper /= 2
            kept = -1
    volts = (lower * f_upper - upper * f_lower) / (f_upper - f_lower)
    return done(volts, "within the voltage tolerance")


def operating_point(reference, comparator, top):
    """The crossing below the open-circuit VREF, first stepping by the comparator's current there times the
    REF path's output resistance."""
    step = max(MIN_STEP, comparator(top) * OUTPUT_RESISTANCE)
    return crossing(reference, comparator, top, top - SEARCH_SPAN, step)


# Trips

def level_crossings(times, trace, level):
    """Times and directions (+1 rising, -1 falling) where trace crosses level, interpolated linearly."""
    above = trace > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - trace[index]) / (trace[index + 1] - trace[index])
        found.append((float(times[index] + share * (times[index + 1] - times[index])),
                      1 if above[index + 1] else -1))
    return found


@dataclass(frozen=True)
class Trip:
    volts: float
    moment: float


def trip(times, vout, drv, level, rising, label="ramp"):
    """VOUT and time where DRV crosses level once: falling while VOUT rises, rising while VOUT falls."""
    try:
        times, vout = settle.record(times, vout)
        _, drv = settle.record(times, drv)
    except settle.SettleError as error:
        raise CompBenchError(f"{label}: {error}") from None
    level = checked(level, "DRV level")
    if (vout[-1] > vout[0]) != rising:
        raise CompBenchError(f"{label}: VOUT goes from {vout[0]:.4f} V to {vout[-1]:.4f} V, not "
                             f"{'up' if rising else 'down'}")
    found = level_crossings(times, drv, level)
    if not found:
        raise CompBenchError(f"{label}: DRV never crosses {level:.4f} V, no trip between VOUT {vout.min():.4f} V "
                             f"and {vout.max():.4f} V")
    if len(found) > 1:
        listing = ", ".join(f"{'up' if sense > 0 else 'down'} at VOUT {np.interp(moment, times, vout):.4f} V"
                            for moment, sense in found)
        raise CompBenchError(f"{label}: DRV crosses {level:.4f} V {len(found)} times ({listing}), expected once")
    moment, sense = found[0]
    volts = float(np.interp(moment, times, vout))
    if sense != (-1 if rising else 1):
        raise CompBenchError(f"{label}: DRV {'rose' if sense > 0 else 'fell'} at VOUT {volts:.4f} V while VOUT "
                             f"{'rose' if rising else 'fell'}, a swapped edge")
    return Trip(volts, moment)


def ramp_deck(parts, header, vref, corners, step, state=None):
    stop = corners[-1][0]
    wave = " ".join(f"{moment:.9g} {volts:.9g}" for moment, volts in corners)
    lines = [f"* comparator trips at VREF {vref:.6f} V"]
    lines += comparator_lines(parts, header)
    lines.append(f"Vref vref 0 dc {vref:.9g}")
    lines.append(f"Vout vout 0 pwl({wave})")

    # Start at rest in the state of the side the ramp comes from, so the comparator does not lag at its start
    if state == "low":
        lines.append(f".nodeset v(vo)=0 v(drv)={vref:.9g}")
    elif state == "high":
        lines.append(f".nodeset v(vo)={corners[0][1]:.9g} v(drv)=0")
    elif state is not None:
        raise CompBenchError(f"unknown start state {state!r}")
    lines += ["", ".control", "set num_threads=1", f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
              "write trip.raw v(vout) v(drv) v(vo)", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_run(parts, header, vref, corners, step, folder, label, state=None):
    here = ngspice.run_folder(Path(folder))
    deck = here / "trip.cir"
    deck.write_text(ramp_deck(parts, header, vref, corners, step, state))
    text = simulate(label, deck)
    try:
        points = pathbench.accepted_points(text, label)
        pathbench.within_limit(points, TRIP_STEP_LIMIT, label)
    except pathbench.PathBenchError as error:
        raise CompBenchError(str(error)) from None
    times, vectors = read_vectors(here / "trip.raw", ["v(vout)", "v(drv)"], label)
    return times, vectors["v(vout)"], vectors["v(drv)"], points


def approach(start, far):
    """Ramp corners: from start to far at the slow rate."""
    return [(0.0, start), (abs(far - start) / SLOW_RATE, far)]


@dataclass
class Trips:
    rising: float
    falling: float
    coarse_rising: float
    coarse_falling: float
    points: int

    @property
    def hysteresis(self):
        return self.rising - self.falling


def trips(parts, header, vref, folder, report=print):
    """Both trips of VOUT at this VREF, from a coarse ramp up and back and a slow ramp onto each."""
    folder = Path(folder)
    vref = checked(vref, "VREF", positive=True)
    level = vref / 2
    bottom, top = vref - RAMP_BELOW, vref + RAMP_ABOVE
    half = RAMP_TIME / 2
    times, vout, drv, total = ramp_run(parts, header, vref, [(0.0, bottom), (half, top), (RAMP_TIME, bottom)],
                                       RAMP_STEP, folder / "coarse", "coarse ramp")
    up = times <= half
    down = times >= half
    coarse_rising = trip(times[up], vout[up], drv[up], level, True, "coarse ramp up").volts
    coarse_falling = trip(times[down], vout[down], drv[down], level, False, "coarse ramp down").volts
    report(f"  coarse ramp: rising trip {coarse_rising:.4f} V, falling trip {coarse_falling:.4f} V")

    # The coarse ramp trips late, so each slow ramp starts before the coarse trip, at rest in the state of that
    # side. Where that state does not exist the comparator starts switched, and the start moves further out.
    found = {}
    for name, centre, sign, state in (("rising", coarse_rising, 1, "low"), ("falling", coarse_falling, -1, "high")):
        reach = REFINE_SPAN
        for attempt in range(1, REFINE_TRIES + 1):
            start = centre - sign * reach
            label = f"slow {name} ramp {attempt}"
            times, vout, drv, points = ramp_run(parts, header, vref, approach(start, centre + sign * REFINE_PAST),
                                                REFINE_STEP, folder / f"{name}{attempt}", label, state)
            total += points
            switched = drv[0] < level if sign > 0 else drv[0] > level
            if switched:
                report(f"  {label} from {start:.4f} V: the comparator starts switched, so the start moves out")
            else:
                result = trip(times, vout, drv, level, sign > 0, label)
                report(f"  {label} from {start:.4f} V at {SLOW_RATE:g} uV/us: trip {result.volts:.5f} V, "
                       f"{points} points")
                if sign * (result.volts - start) >= REFINE_EDGE:
                    found[name] = result.volts
                    break
            reach *= 2
        else:
            raise CompBenchError(f"slow {name} ramp: no start before the trip in {REFINE_TRIES} ramps, the last "
                                 f"from {start:.4f} V")
    return Trips(found["rising"], found["falling"], coarse_rising, coarse_falling, total)


# Full transient

@dataclass
class Full:
    vref: float
    from_vref: float
    from_vout: float
    run: Segments

    @property
    def total(self):
        return abs(self.from_vref) + abs(self.from_vout)


def full_run(ref, parts, header, amplitude, opened, comparator_state, folder, report=print):
    """The REF part driving the comparator part in one transient, from the open run's state, until VREF settles."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    combined = folder / "full.spice"
    combined.write_text(Path(ref).read_text() + "\n" + Path(parts.comparator).read_text())
    state = dict(opened.state, **comparator_state)
    state["load"] = state["out"]
    point = pathbench.Point("full", combined.resolve(), [str(header)],
                            [pathbench.Instance("ref", REF_CELL, REF_NETS),
                             pathbench.Instance("comp", COMPARATOR_CELL, ("vout", "load", "load", "vo", "drv",
                                                                          spice.GROUND))],
                            amplitude, load=Comparator(), start=state, step_limit=FULL_STEP_LIMIT,
                            segment_periods=SEGMENT_PERIODS)
    try:
        missing = sorted(set(pathbench.ic_nets(point)) - set(state))
    except pathbench.PathBenchError as error:
        raise CompBenchError(str(error)) from None
    if missing:
        raise CompBenchError(f"full run: no start value for {', '.join(missing[:5])}")
    stop = SEGMENT_PERIODS * pathbench.PERIOD
    window = f"from={stop - pathbench.WINDOW:.12g} to={stop:.12g}"

    last = []

    # Also hold VREF's last window to the floor from one segment to the next, because a slow drift can look
    # settled within one segment's three windows
    def judge(plot):
        vref = settle.settle(plot.scale, plot.vector("v(out)"), pathbench.WINDOW, FULL_FLOOR, relative=0.0,
                             node="VREF")
        moved = abs(vref.means[-1] - last[-1]) if last else math.inf
        last.append(vref.means[-1])
        if vref.settled and moved > FULL_FLOOR:
            vref = replace(vref, settled=False, reason=f"{vref.reason}, but it moved {moved * 1e3:.3g} mV since "
                                                       f"the last segment")
        return [vref, settle.settle(plot.scale, plot.vector("i(vsense)"), pathbench.WINDOW, CURRENT_FLOOR,
                                    node="I_ref")]

    run = run_segments(point, folder / "runs", judge, report, [f"meas tran vout_current avg i(vout) {window}"])
    try:
        measured = power.meas_values(run.text, ["vout_current"])
    except power.PowerError as error:
        raise CompBenchError(f"full run: {error}") from None
    return Full(run.verdicts[0].means[-1], run.verdicts[1].means[-1], drawn(measured["vout_current"].value), run)


# Whole bench

@dataclass
class Result:
    vref_open: float
    vref_op: float
    dc: DcPoint
    trips: Trips
    drop: float
    switch_vref: float | None = None
    switch_trips: Trips | None = None

    @property
    def i_na(self):
        return self.dc.total * 1e9

    @property
    def margin(self):
        return self.trips.hysteresis - self.drop

    def figures(self):
        figures = {
            "vref_op_v": self.vref_op,
            "vref_open_v": self.vref_open,
            "i_na": self.i_na,
            "trip_mv": self.trips.rising * 1e3,
            "fall_mv": self.trips.falling * 1e3,
            "hysteresis_mv": self.trips.hysteresis * 1e3,
            "offset_mv": (self.trips.rising - self.vref_op) * 1e3,
            "margin_mv": self.margin * 1e3,
        }

        # The hysteresis grows with VREF, so the margin that keeps HP mode is read at the switch point
        if self.switch_trips is not None:
            figures["switch_hysteresis_mv"] = self.switch_trips.hysteresis * 1e3
            figures["switch_offset_mv"] = (self.switch_trips.rising - self.switch_vref) * 1e3
            figures["switch_margin_mv"] = (self.switch_trips.hysteresis - self.drop) * 1e3
        return figures


def interpolated(points, volts):
    """The first current of the crossing points at volts, linear between the two nearest points."""
    ordered = sorted(points)
    grid = np.array([item[0] for item in ordered])
    return float(np.interp(volts, grid, np.array([item[1] for item in ordered])))
