# SPICE netlist reading
import re
from dataclasses import dataclass, field

from . import kit

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
UNITS = "ohm|hz|[fhsvam]"
NUMBER = re.compile(rf"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(?:{UNITS})?", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale factor and an optional unit such as F or m after it."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"value {text!r} is not a number")
    value = float(match.group(1))
    scale = match.group(2)
    return value * SCALES[scale.lower()] if scale else value


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as (first line number, text)."""
    joined = []
    for count, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {count}: continuation with no line before it")
            first, before = joined[-1]
            joined[-1] = (first, before + " " + line[1:].strip())
            continue
        joined.append((count, line))
    return joined


# Kit device subcircuits
MOS_MODELS = tuple(kit.DEVICE_KEYS)
TERMINALS = ("d", "g", "s", "b")

# Taken from the .subckt lines of the kit's ngspice model files
KIT_LEAVES = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap", *MOS_MODELS,
})

GROUND = "0"


class NetlistError(ValueError):
    """A netlist that cannot be flattened: garbled lines, unknown subcircuits, wrong port counts."""


@dataclass(frozen=True)
class Mos:
    """A kit MOS instance with its hierarchical name, its nets by terminal and its parameters as written."""

    name: str
    model: str
    terminals: dict
    params: dict
    where: str


@dataclass(frozen=True)
class Leaf:
    """A kit device instance with its hierarchical name, its nets in line order and its parameters as written."""

    name: str
    model: str
    nets: tuple
    params: dict
    where: str


@dataclass
class Definition:
    name: str
    ports: list
    where: str
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict
    where: str


def split_words(words, where):
    """Positional words after the instance name, and the parameters with lower-case keys and values as written."""
    words = [word for word in words if word.lower() != "params:"]
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assigned = words[1:split], words[split:]
    params = {}
    for word in assigned:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: unreadable parameter {word!r} of {words[0]}")
        params[key.lower()] = value
    return positional, params


def split_instance(words, where):
    """Nets, model and parameters of an X line, lower-cased as ngspice reads them."""
    positional, params = split_words(words, where)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {words[0]} needs nets and a subcircuit name")
    return Instance(words[0].lower(), tuple(net.lower() for net in positional[:-1]), positional[-1].lower(), params,
                    where)


def walk(lines, source="netlist", skip_control=False):
    """Logical lines as (line number, text, words, lower-case name of the subcircuit they are in, or None).

    The .subckt and .ends lines come with the name of the subcircuit they open or close. A .subckt
    inside a .subckt, a .subckt without a name, an .ends without .subckt and a subcircuit without
    .ends raise NetlistError, and so does a skipped .control block without .endc.
    """
    subcircuit = None
    control = None
    for number, text in lines:
        where = f"{source}:{number}"
        words = text.split()
        head = words[0].lower()

        # Skip control blocks
        if skip_control and (control is not None or head == ".control"):
            control = None if head == ".endc" else (control or number)
            continue

        # Open and close subcircuits
        if head == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {subcircuit}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subcircuit = words[1].lower()
        elif head == ".ends" and subcircuit is None:
            raise NetlistError(f"{where}: .ends without .subckt")
        yield number, text, words, subcircuit
        if head == ".ends":
            subcircuit = None
    if subcircuit is not None:
        raise NetlistError(f"{source}: subcircuit {subcircuit} has no .ends")
    if control is not None:
        raise NetlistError(f"{source}:{control}: .control block has no .endc")


def read_definitions(text, source="netlist"):
    """Subcircuits by lower-case name with their instance lines, and the nets made global by .global."""
    definitions = {}
    global_nets = set()
    current = None
    for number, _, words, subcircuit in walk(logical_lines(text), source, skip_control=True):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if subcircuit in definitions:
                raise NetlistError(f"{where}: subcircuit {subcircuit} defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Definition(subcircuit, ports, where)
        elif head == ".ends":
            definitions[subcircuit] = current
        elif head == ".global":
            global_nets.update(word.lower() for word in words[1:])
        elif subcircuit is None:
            continue
        elif head.startswith("."):
            if head not in (".param", ".model"):
                raise NetlistError(f"{where}: {words[0]} inside subcircuit {subcircuit}")
        elif head[0] == "m":
            raise NetlistError(f"{where}: {words[0]} is a MOS primitive, but the kit's devices are subcircuits")
        elif head[0] == "x":
            current.instances.append(split_instance(words, where))
    return definitions, global_nets


def port_nets(definitions, cell, mapping, source="netlist"):
    """The bench nets that `mapping` gives each port of cell, in the netlist's own port order."""
    if cell not in definitions:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    ports = definitions[cell].ports
    if sorted(ports) != sorted(mapping):
        raise NetlistError(f"{source}: {cell} has ports {' '.join(ports)}, the bench drives {' '.join(mapping)}")
    return [mapping[port] for port in ports]


def kit_devices(text, top, instance="xdut", nets=None, source="netlist"):
    """Kit device instances of top, flattened as ngspice names them when a bench instantiates top as instance.

    nets are the bench's nets on the ports of top, in port order (by default the port names). Devices
    are named like xdut.x1.xmn1 and internal nets like xdut.s1. Own subcircuits are followed, kit
    devices are leaves and lines other than X are left out.
    """
    definitions, global_nets = read_definitions(text, source)
    top = top.lower()
    if top not in definitions:
        raise NetlistError(f"{source}: no subcircuit {top}")
    ports = definitions[top].ports
    nets = list(ports if nets is None else nets)
    if len(nets) != len(ports):
        raise NetlistError(f"{source}: {top} has {len(ports)} ports ({' '.join(ports)}), {len(nets)} nets given")

    # Treat gnd as ground, as ngspice does in every subcircuit, even where it is a port
    def outer(net):
        net = net.lower()
        return GROUND if net in (GROUND, "gnd") else net

    devices = []

    def expand(definition, prefix, mapping, stack):
        def resolve(net):
            if net in (GROUND, "gnd"):
                return GROUND
            if net in mapping:
                return mapping[net]
            if net in global_nets:
                return net
            return f"{prefix}.{net}"

        for item in definition.instances:
            name = f"{prefix}.{item.name}"
            connected = tuple(resolve(net) for net in item.nets)
            if item.model in MOS_MODELS:
                if len(connected) != len(TERMINALS):
                    raise NetlistError(f"{item.where}: {item.model} {item.name} needs 4 nets (d g s b), "
                                       f"found {len(connected)}")
                devices.append(Leaf(name, item.model, connected, dict(item.params), item.where))
            elif item.model in definitions:
                inner = definitions[item.model]
                if item.model in stack:
                    raise NetlistError(f"{item.where}: subcircuit {item.model} instantiates itself through "
                                       f"{' > '.join(stack)}")
                if len(connected) != len(inner.ports):
                    raise NetlistError(f"{item.where}: {item.name} gives {len(connected)} nets to {item.model}, "
                                       f"which has {len(inner.ports)} ports")
                expand(inner, name, bind(inner, connected, item.where), stack + [item.model])
            elif item.model in KIT_LEAVES:
                devices.append(Leaf(name, item.model, connected, dict(item.params), item.where))
            else:
                raise NetlistError(f"{item.where}: {item.name} instantiates {item.model}, "
                                   f"which is neither defined here nor a kit device")

    def bind(definition, connected, where):
        mapping = dict(zip(definition.ports, connected))
        for port, net in mapping.items():
            if port == "gnd" and net != GROUND:
                raise NetlistError(f"{where}: port {port} of {definition.name} is connected to {net}, "
                                   f"but ngspice ties every net named gnd to ground")
        return mapping

    expand(definitions[top], instance.lower(), bind(definitions[top], [outer(net) for net in nets], source), [top])
    return devices


def mos_devices(text, top, instance="xdut", nets=None, source="netlist"):
    """Kit MOS devices of top, flattened and named as in kit_devices."""
    return [Mos(leaf.name, leaf.model, dict(zip(TERMINALS, leaf.nets)), leaf.params, leaf.where)
            for leaf in kit_devices(text, top, instance, nets, source) if leaf.model in MOS_MODELS]
