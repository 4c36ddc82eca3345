# Finger count check
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError, Outcome, dummies, place, read_layout, region, walk
from .. import kit, spice

MOS_MODELS = set(kit.DEVICE_KEYS)
CAP_MODELS = {"cap_cmim"}

# Instance name of the cell when its netlist is flattened
TOP = "xdut"


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict
    where: str


def spice_number(text, where):
    try:
        return spice.number(text)
    except ValueError as error:
        raise CheckError(f"{where}: {error}") from None


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"netlist {path} unreadable: {error}") from None


def logical_lines(path, text):
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None


def check_lines(path, lines, cell, extracted):
    """Refuse every line the finger check cannot account for, in every subcircuit of the file."""
    subcircuits = set()
    for _, text in lines:
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            subcircuits.add(words[1].lower())
    for number, text, words, subcircuit in walk(path, lines):
        where = f"{path}:{number}"
        head = words[0].lower()

        # Follow the subcircuits
        if head in (".subckt", ".ends", ".end") or (head == ".global" and subcircuit is None):
            continue
        if head.startswith("."):
            raise CheckError(f"{where}: unexpected control line {words[0]}")
        if subcircuit is None:
            raise CheckError(f"{where}: element outside any .subckt")

        # Check the element
        if head[0] in "cr" and extracted:
            if len(words) != 4:
                raise CheckError(f"{where}: unreadable parasitic line {text!r}")
            spice_number(words[3], where)
            continue
        if head[0] != "x":
            raise CheckError(f"{where}: {words[0]} is not a kit device instance")
        try:
            positional, _ = spice.split_words(words, where)
        except spice.NetlistError as error:
            raise CheckError(str(error)) from None
        if not positional:
            raise CheckError(f"{where}: no model")
        model = positional[-1]
        if model.lower() not in MOS_MODELS | CAP_MODELS | subcircuits:
            raise CheckError(f"{where}: model {model} is not a kit device the finger check knows")
    if cell.lower() not in subcircuits:
        raise CheckError(f"{path}: no .subckt {cell}")


def spellings(lines):
    """Every word of the netlist by its lower-case form, as first written."""
    spelled = {}
    for _, text in lines:
        for word in text.split():
            spelled.setdefault(word.partition("=")[0].lower(), word.partition("=")[0])

    # Show ground as the netlist's gnd where it has one
    spelled.setdefault(spice.GROUND, spelled.get("gnd", spice.GROUND))
    return spelled


def flat_name(name, separator):
    """A flattened name without the top instance, joined as the extracted netlist joins x1/n into x1_n."""
    if name.startswith(f"{TOP}."):
        name = name[len(TOP) + 1:]
    return separator.join(name.split("."))


def read_netlist(path, cell, extracted):
    """Kit devices of one cell, flattened through its own subcircuits, and the netlist's spellings.

    Parasitic C and R lines are allowed in an extracted netlist only. Names are lower case, as
    ngspice reads them, and nets inside a subcircuit instance get the extracted netlist's names,
    so that x1/n of the schematic is x1_n.
    """
    text = read_text(path)
    lines = logical_lines(path, text)
    check_lines(path, lines, cell, extracted)
    try:
        leaves = spice.kit_devices(text, cell, TOP, source=str(path))
    except spice.NetlistError as error:
        raise CheckError(str(error)) from None
    devices = []
    for leaf in leaves:
        nets = tuple(flat_name(net, "_") for net in leaf.nets)
        devices.append(parse_device(flat_name(leaf.name, "."), leaf.model, nets, leaf.params, leaf.where))
    if not devices:
        raise CheckError(f"{path}: .subckt {cell} has no devices")
    return devices, spellings(lines)


def parse_device(name, model, nets, params, where):
    if model in MOS_MODELS:
        terminals = 4
    elif model in CAP_MODELS:
        terminals = 2
    else:
        raise CheckError(f"{where}: model {model} is not a kit device the finger check knows")
    if len(nets) != terminals:
        raise CheckError(f"{where}: {model} needs {terminals} nets, found {len(nets)}")
    params = dict(params)
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"{where}: {model} line without {key}")
        params[key] = spice_number(params[key], where)
        if params[key] <= 0:
            raise CheckError(f"{where}: {key} must be positive")
    for key in ("ng", "m"):
        if key in params:
            value = spice_number(params[key], where)
            if value < 1 or value != int(value):
                raise CheckError(f"{where}: {key}={params[key]} is not a whole number of at least 1")
            params[key] = int(value)
    return Device(name, model, nets, params, where)


def picometres(value):
    return int(round(value * 1e12))


def key_of(device):
    if device.model in MOS_MODELS:
        drain, gate, source, body = device.nets
        return (device.model, gate, body, tuple(sorted((drain, source))), picometres(device.params["l"]))
    return (device.model, tuple(sorted(device.nets)), picometres(device.params["w"]), picometres(device.params["l"]))


def shown(name, spelled):
    """A lower-case name as the netlist spells it."""
    if name in spelled:
        return spelled[name]
    return ".".join(spelled.get(part, part) for part in name.split("."))


def describe(key, spelled=None):
    spelled = spelled or {}
    if key[0] in MOS_MODELS:
        model, gate, body, pair, length = key
        gate, body, first, second = (shown(net, spelled) for net in (gate, body, *pair))
        return f"{model} gate {gate}, body {body}, source/drain {first}/{second}, L {length / 1e6:g} um"
    model, nets, width, length = key
    first, second = (shown(net, spelled) for net in nets)
    return f"{model} between {first} and {second}, W {width / 1e6:g} um, L {length / 1e6:g} um"


def layout_counts(devices):
    """Fingers per key: one line per finger, or ng times m where a line carries them."""
    counts = Counter()
    for device in devices:
        counts[key_of(device)] += device.params.get("ng", 1) * device.params.get("m", 1)
    return counts


def schematic_counts(devices, where, spelled=None):
    counts = Counter()
    for device in devices:
        if device.model in MOS_MODELS and "ng" not in device.params:
            raise CheckError(f"{where}: {shown(device.name, spelled or {})} has no ng")
        counts[key_of(device)] += device.params.get("ng", 1) * device.params.get("m", 1)
    return counts


def finger_widths(devices):
    """Finger widths in pm per MOS key, each width with its finger count."""
    widths = {}
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        fingers = device.params.get("ng", 1)
        width = picometres(device.params["w"] / fingers)
        widths.setdefault(key_of(device), Counter())[width] += fingers * device.params.get("m", 1)
    return widths


def compare_widths(cell, layout, schematic, spelled=None):
    """Failures for every layout finger whose width no schematic device of its key has."""
    failures = []
    for key in sorted(set(layout) & set(schematic), key=describe):
        described = describe(key, spelled)
        wanted = set(schematic[key])
        for width, count in sorted(layout[key].items()):
            if width not in wanted:
                widths = ", ".join(f"{value / 1e6:g}" for value in sorted(wanted))
                failures.append(f"{cell}: {described}: {count} fingers of {width / 1e6:g} um in the layout, "
                                f"schematic fingers of {widths} um")
    return failures


def compare(cell, layout, schematic, spelled=None):
    """Failures for every key whose finger counts differ."""
    failures = []
    for key in sorted(set(layout) | set(schematic), key=describe):
        drawn, wanted = layout.get(key, 0), schematic.get(key, 0)
        if drawn == wanted:
            continue
        described = describe(key, spelled)
        if wanted == 0:
            failures.append(f"{cell}: {described}: layout has {drawn} fingers, schematic has no such device")
        elif drawn == 0:
            failures.append(f"{cell}: {described}: schematic has {wanted} fingers, layout has no such device")
        else:
            failures.append(f"{cell}: {described}: layout has {drawn} fingers, schematic {wanted}")
    return failures


def parallel_devices(devices):
    """Schematic devices of every key that two or more of them share, in netlist order."""
    members = {}
    for device in devices:
        members.setdefault(key_of(device), []).append(device)
    return {key: group for key, group in members.items() if len(group) > 1}


def is_dummy(key):
    return key[0] in MOS_MODELS and key[3][0] == key[3][1]


def count_of(device):
    return device.params.get("ng", 1) * device.params.get("m", 1)


def label_names(net):
    """Label names of a layout net as the netlists name nets: lower case, with gnd as ground."""
    names = {name.lower() for name in dummies.net_names(net)}
    return {spice.GROUND if name == "gnd" else name for name in names}


def inner_point(polygon):
    """A point inside a polygon, away from its edges, for probing."""
    for part in [polygon, *polygon.decompose_trapezoids()]:
        box = part.bbox()
        if part.is_box() and box.width() > 1 and box.height() > 1:
            return box.center()
    raise CheckError(f"no point to probe inside the shape at {place(polygon.bbox())}")


@dataclass
class Finger:
    model: str
    gate: set
    sides: list
    length: int
    island: int


def model_of(gate, psd, thick):
    """Kit model of a gate by its implant and oxide, or None where a layer covers part of it."""
    flags = []
    for cover in (psd, thick):
        inside = gate & cover
        if inside.is_empty():
            flags.append(False)
        elif (gate - cover).is_empty():
            flags.append(True)
        else:
            return None
    polarity = "p" if flags[0] else "n"
    for model, (kind, thick_oxide, _) in kit.DEVICE_KEYS.items():
        if kind == polarity and thick_oxide == flags[1]:
            return model
    return None


def layout_fingers(layout, top):
    """Every gate of the layout with its model, L, nets by label and diffusion island."""
    extractor, layers = dummies.connectivity(layout, top)
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    psd = region(layout, top, "pSD")
    thick = region(layout, top, "ThickGateOx")
    fingers = []
    for number, island in enumerate(activ.each()):
        island_region = db.Region(island)
        pieces = list((island_region - poly).merged().each())
        for gate in (island_region & poly).each():
            gate_region = db.Region(gate)
            gate_edges = gate_region.edges()
            centre = inner_point(gate)
            names = label_names(extractor.probe_net(layers["GatPoly"], centre))

            # Find the diffusion on each side
            sides, shared = [], None
            for piece in pieces:
                common = db.Region(piece).edges() & gate_edges
                if common.is_empty():
                    continue
                shared = next(common.each())
                sides.append(label_names(extractor.probe_net(layers["diffusion"], inner_point(piece))))

            # Measure L across the channel
            length = None
            if gate.is_box() and shared is not None:
                box = gate.bbox()
                across = box.width() if shared.dx() == 0 else box.height()
                length = picometres(across * layout.dbu * 1e-6)
            fingers.append(Finger(model_of(gate_region, psd, thick), names, sides, length, number))

    # Collect every label name
    labelled = set()
    circuit = extractor.netlist().top_circuit()
    if circuit is not None:
        for net in circuit.each_net():
            labelled |= label_names(net)
    return fingers, labelled


def belongs(finger, key):
    model, gate, _, pair, length = key
    if finger.model != model or finger.length != length or gate not in finger.gate or len(finger.sides) != 2:
        return False
    first, second = finger.sides
    return (pair[0] in first and pair[1] in second) or (pair[1] in first and pair[0] in second)


def joined(words):
    words = [str(word) for word in words]
    if len(words) == 1:
        return words[0]
    return ", ".join(words[:-1]) + " and " + words[-1]


def compare_parallel(cell, parallel, schematic_keys, layout, layout_path, spelled):
    """Failures for every key of parallel devices whose fingers the layout puts in other groups or cannot group.

    A key's fingers are grouped by the diffusion island they cross, and the islands' finger counts must be
    the devices' ng times m. Dummy gates, whose source and drain are one net, are counted by key only.
    """
    failures, decided = [], 0
    fingers = labelled = None
    for key in sorted(parallel, key=describe):
        devices = parallel[key]
        described = describe(key, spelled)
        names = joined(shown(device.name, spelled) for device in devices)

        # Count units of parallel capacitors
        if key[0] in CAP_MODELS:
            if any(count_of(device) > 1 for device in devices):
                failures.append(f"{cell}: {described}: parallel capacitors {names} have m above 1, so the layout "
                                f"cannot tell which units belong to which")
            continue

        # Count dummy gates by key only, because a pair's two dummies share its diffusion row by design
        if is_dummy(key):
            continue

        # Read the layout once
        if layout is None:
            failures.append(f"{cell}: {described}: no layout given, so the parallel devices {names} cannot be "
                            f"told apart")
            continue
        if fingers is None:
            fingers, labelled = layout_fingers(*layout)

        # Require a label on every net of the key
        _, gate, _, pair, _ = key
        missing = [net for net in dict.fromkeys((gate, *pair)) if net not in labelled]
        if missing:
            nets = joined(shown(net, spelled) for net in missing)
            have = "nets {} have" if len(missing) > 1 else "net {} has"
            failures.append(f"{cell}: {described}: {have.format(nets)} no metal label in {layout_path}, so the "
                            f"parallel devices {names} cannot be told apart")
            continue

        # Refuse keys that differ in body only
        twins = [other for other in schematic_keys if other != key and other[0] == key[0]
                 and other[1] == gate and other[3] == pair and other[4] == key[4]]
        if twins:
            failures.append(f"{cell}: {described}: another device of the same nets differs in its body only, "
                            f"so the parallel devices {names} cannot be told apart")
            continue

        # Group the key's fingers by diffusion island
        islands = Counter(finger.island for finger in fingers if belongs(finger, key))
        wanted = sum(count_of(device) for device in devices)
        drawn = sum(islands.values())
        if drawn != wanted:
            failures.append(f"{cell}: {described}: the layout's labels show {drawn} fingers of the parallel "
                            f"devices {names}, the extracted netlist {wanted}, so they cannot be told apart")
            continue
        if len(islands) < len(devices):
            failures.append(f"{cell}: {described}: the parallel devices {names} lie in {len(islands)} diffusion "
                            f"island{'s' if len(islands) > 1 else ''} for {len(devices)} devices, so the layout "
                            f"cannot tell them apart")
            continue
        if len(islands) > len(devices):
            failures.append(f"{cell}: {described}: the {len(devices)} parallel devices {names} spread over "
                            f"{len(islands)} diffusion islands, so the layout cannot tell them apart")
            continue
        counts = sorted(islands.values(), reverse=True)
        if counts != sorted((count_of(device) for device in devices), reverse=True):
            failures.append(f"{cell}: {described}: the parallel devices {names} have "
                            f"{joined(count_of(device) for device in devices)} fingers in the schematic, "
                            f"their diffusion islands {joined(counts)} in the layout")
            continue
        decided += 1
    return failures, decided


def check_cell(cell, extracted_path, schematic_path, layout_path=None):
    outcome = Outcome("fingers", cell)
    drawn, extracted_spelled = read_netlist(extracted_path, cell, extracted=True)
    wanted, schematic_spelled = read_netlist(schematic_path, cell, extracted=False)
    layout = read_layout(layout_path, cell) if layout_path is not None else None

    # Spell nets as the schematic does, and as the extracted netlist where the schematic lacks them
    spelled = {**extracted_spelled, **schematic_spelled}
    extracted = layout_counts(drawn)
    schematic = schematic_counts(wanted, schematic_path, spelled)
    outcome.failures = compare(cell, extracted, schematic, spelled)
    outcome.failures += compare_widths(cell, finger_widths(drawn), finger_widths(wanted), spelled)

    # Tell parallel devices apart where the counts agree
    parallel = {key: devices for key, devices in parallel_devices(wanted).items()
                if extracted.get(key, 0) == schematic[key]}
    failures, decided = compare_parallel(cell, parallel, set(schematic), layout, layout_path, spelled)
    outcome.failures += failures
    if not outcome.failures:
        keys = "device key" if len(schematic) == 1 else "device keys"
        outcome.checked.append(f"{len(schematic)} {keys}, {sum(schematic.values())} fingers as in the schematic")
        if decided:
            outcome.checked.append(f"parallel devices of {decided} key{'s' if decided > 1 else ''} in their own "
                                   f"diffusion islands")
    return outcome
