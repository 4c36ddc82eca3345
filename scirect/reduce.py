# Finger merging
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .spice import NetlistError

JUNCTIONS = ("ad", "as", "pd", "ps")
REVERSED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SIZES = ("w", "l")
COUNTS = ("ng", "m")

# The kit's junction model is linear in the diffusion area above about 5e-16 m2 and in the
# perimeter above about the finger width, where it clamps; fingers below these bounds merge apart
SMALL_AREA = 1e-15
PERIMETER_MARGIN = 0.1e-6


@dataclass
class Statement:
    """One SPICE statement with its continuation lines, as raw lines numbered from 1."""

    numbers: list
    lines: list
    text: str = ""


@dataclass
class Finger:
    """A kit MOS line: nets and words as written, numbers in SI units, and its m as the finger count."""

    name: str
    model: str
    nets: tuple
    params: dict
    values: dict
    fingers: int
    statement: Statement

    @property
    def drain(self):
        return self.nets[0].lower()

    @property
    def source(self):
        return self.nets[2].lower()


@dataclass
class Device:
    """One merged instance: the first finger's name, nets and orientation, with the totals of all its fingers.

    W and the diffusion totals are summed over the fingers, each finger's diffusion taken in the
    first finger's orientation.
    """

    first: Finger
    members: list = field(default_factory=list)
    totals: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return sum(member.fingers for member in self.members)

    def reversed(self, finger):
        return finger.drain != finger.source and (finger.drain, finger.source) == (self.first.source,
                                                                                   self.first.drain)

    def add(self, finger):
        self.members.append(finger)

    def total(self):
        self.totals["w"] = math.fsum(member.fingers * member.values["w"] for member in self.members)
        for key in JUNCTIONS:
            self.totals[key] = math.fsum(
                member.fingers * member.values[REVERSED[key] if self.reversed(member) else key]
                for member in self.members)
        return self


def picometres(value):
    return int(round(value * 1e12))


def si(value):
    return format(value, ".12g")


def statements(text, source):
    """Statements in file order. A continuation joins the last statement that is not a comment."""
    result = []
    current = None
    for number, raw in enumerate(text.splitlines(keepends=True), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            current.numbers.append(number)
            current.lines.append(raw)
            continue
        statement = Statement([number], [raw])
        result.append(statement)
        if stripped and not stripped.startswith("*"):
            current = statement

    # Join each statement as the shared reader does
    for statement in result:
        joined = spice.logical_lines("".join(statement.lines))
        statement.text = joined[0][1] if joined else ""
    return result


def number(text, key, name, where, positive=False):
    try:
        value = spice.number(text)
    except ValueError:
        raise NetlistError(f"{where}: {key}={text} of {name} is not a number") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise NetlistError(f"{where}: {key}={text} of {name} must be {'positive' if positive else 'at least 0'}")
    return value


def whole(text, key, name, where):
    value = number(text, key, name, where, positive=True)
    if value != int(value):
        raise NetlistError(f"{where}: {key}={text} of {name} is not a whole number")
    return int(value)


def read_finger(words, model, nets, params, statement, where):
    name = words[0]
    if len(nets) != len(spice.TERMINALS):
        raise NetlistError(f"{where}: {model} {name} needs 4 nets (d g s b), found {len(nets)}")
    values = {}
    for key in (*SIZES, *JUNCTIONS):
        if key not in params:
            raise NetlistError(f"{where}: {model} {name} has no {key}")
        values[key] = number(params[key], key, name, where, positive=key in SIZES)
    if "ng" in params and whole(params["ng"], "ng", name, where) != 1:
        raise NetlistError(f"{where}: {name} has ng={params['ng']}; only single fingers are merged, because the "
                           f"kit's models divide the gate fringe capacitance by ng")
    fingers = whole(params["m"], "m", name, where) if "m" in params else 1
    return Finger(name, model, tuple(nets), params, values, fingers, statement)


def computed(finger):
    """The kit's model ignores all four diffusion values of a finger with as = 0 and computes them."""
    return finger.values["as"] <= 1e-50


def diffusion_classes(finger):
    """Each diffusion net of a finger, with whether its area is small and its perimeter in the model's clamp."""
    limit = finger.values["w"] + PERIMETER_MARGIN
    sides = ((finger.drain, "ad", "pd"), (finger.source, "as", "ps"))
    return frozenset((net, finger.values[area] < SMALL_AREA, finger.values[perimeter] < limit)
                     for net, area, perimeter in sides)


def key_of(finger, scope):
    """Fingers with equal keys merge. Lengths are compared on a picometre grid, so that 0.5u and 500n are equal.

    The mean diffusion of the merged instance is exact only where the model is linear in it, so fingers
    whose diffusion the model computes, and fingers with a small area or a perimeter in the model's
    clamp on a net, merge only with their like.
    """
    drain, gate, source, body = (net.lower() for net in finger.nets)
    others = tuple(sorted((key, value.lower()) for key, value in finger.params.items()
                          if key not in (*SIZES, *JUNCTIONS, *COUNTS)))
    diffusion = ("computed",) if computed(finger) else ("given", diffusion_classes(finger))
    return (scope, finger.model.lower(), gate, body, frozenset((drain, source)),
            picometres(finger.values["l"]), picometres(finger.values["w"]), diffusion, others)


def merged_line(device):
    """One finger's W with m equal to the finger count, and the mean diffusion of a finger.

    The model multiplies by m, so the diffusion totals stay those of the fingers, and every finger
    keeps its own gate fringe. A merge into ng fingers would not, since the kit divides cfrw by ng.
    """
    first = device.first
    count = device.fingers
    words = [first.name, *first.nets, first.model]
    for key, value in first.params.items():
        if key in JUNCTIONS and computed(first):
            words.append(f"{key}=0")
        elif key in JUNCTIONS:
            words.append(f"{key}={si(device.totals[key] / count)}")
        elif key not in COUNTS:
            words.append(f"{key}={value}")
    words.append(f"m={count}")
    raw = first.statement.lines[0]
    ending = raw[len(raw.rstrip("\r\n")):]
    return " ".join(words) + ending


@dataclass
class Reduction:
    text: str
    before: int
    after: int
    devices: list


def reduce_text(text, source="netlist"):
    """The netlist with the fingers of each kit MOS device merged into one instance.

    Fingers merge when model, gate, body, L, finger width and every other parameter are equal and
    their drain and source are the same two nets in either order. The merged instance keeps the
    first finger's name, place and orientation. Every other line is passed on unchanged.
    """
    items = statements(text, source)
    by_number = {statement.numbers[0]: statement for statement in items}
    joined = [(statement.numbers[0], statement.text) for statement in items if statement.text]

    # Collect the subcircuit names that device lines may instantiate
    defined = set()
    for _, line in joined:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())

    devices = {}
    order = []
    subcircuits = 0
    others = 0
    for number, line, words, scope in spice.walk(joined, source, skip_control=True):
        where = f"{source}:{number}"
        head = words[0].lower()

        # Count subcircuits and pass dot lines on
        if head == ".subckt":
            subcircuits += 1
        if head.startswith("."):
            continue
        if head[0] == "m":
            raise NetlistError(f"{where}: {words[0]} is a MOS primitive, but the kit's devices are subcircuits")
        if head[0] != "x":
            continue

        # Read the device line
        positional, params = spice.split_words(words, where)
        if len(positional) < 2:
            raise NetlistError(f"{where}: device line {line!r} needs nets and a model")
        model, nets = positional[-1], positional[:-1]
        if model.lower() not in spice.MOS_MODELS:
            if model.lower() not in spice.KIT_LEAVES and model.lower() not in defined:
                raise NetlistError(f"{where}: {words[0]} names {model}, which is neither a kit device "
                                   f"nor a subcircuit of this netlist")
            others += 1
            continue
        finger = read_finger(words, model, nets, params, by_number[number], where)
        key = key_of(finger, scope)
        if key not in devices:
            devices[key] = Device(finger)
            order.append(devices[key])
        devices[key].add(finger)

    if subcircuits == 0:
        raise NetlistError(f"{source}: no .subckt, nothing to reduce")
    if not order and others == 0:
        raise NetlistError(f"{source}: no device line")

    # Replace each merged device's first line and drop the lines of its other fingers
    replaced = {}
    for device in order:
        device.total()
        if len(device.members) == 1:
            continue
        for member in device.members:
            for number in member.statement.numbers:
                replaced[number] = ""
        replaced[device.first.statement.numbers[0]] = merged_line(device)

    lines = text.splitlines(keepends=True)
    reduced = "".join(replaced.get(number, raw) for number, raw in enumerate(lines, start=1))
    before = sum(len(device.members) for device in order)
    return Reduction(reduced, before, len(order), order)


def reduce_file(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise NetlistError(f"netlist {source} missing")
    result = reduce_text(source.read_text(), str(source))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result.text)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of each device of an extracted netlist")
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="reduced netlist to write")
    args = parser.parse_args(argv)
    try:
        result = reduce_file(args.source, args.target)
    except NetlistError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 2
    fingers = sum(device.fingers for device in result.devices)
    print(f"reduce: {args.source}: {result.before} MOS instances before, {result.after} after, "
          f"{fingers} fingers, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
