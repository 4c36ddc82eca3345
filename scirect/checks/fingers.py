# Finger count check
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import CheckError, Outcome
from .. import kit, spice

MOS_MODELS = set(kit.DEVICE_KEYS)
CAP_MODELS = {"cap_cmim"}


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict
    line: int


def spice_number(text, where):
    try:
        return spice.number(text)
    except ValueError as error:
        raise CheckError(f"{where}: {error}") from None


def logical_lines(path):
    try:
        return spice.logical_lines(Path(path).read_text())
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None


def read_devices(path, cell, extracted):
    """Kit devices of one subcircuit. Parasitic C and R lines are allowed in an extracted netlist only."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} missing")
    devices = []
    inside = None
    found = False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()

        # Follow the subcircuit of the cell
        if head == ".subckt":
            if inside is not None:
                raise CheckError(f"{where}: .subckt inside .subckt {inside}")
            if len(words) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            inside = words[1]
            found = found or inside == cell
            continue
        if head == ".ends":
            if inside is None:
                raise CheckError(f"{where}: .ends without .subckt")
            inside = None
            continue
        if head == ".end":
            continue
        if head.startswith("."):
            raise CheckError(f"{where}: unexpected control line {words[0]}")
        if inside is None:
            raise CheckError(f"{where}: element outside any .subckt")
        if inside != cell:
            continue

        # Read the element
        if head[0] in "cr" and extracted:
            if len(words) != 4:
                raise CheckError(f"{where}: unreadable parasitic line {text!r}")
            spice_number(words[3], where)
            continue
        if head[0] not in "xm":
            raise CheckError(f"{where}: {words[0]} is not a kit device instance")
        devices.append(parse_device(words, where, number))
    if inside is not None:
        raise CheckError(f"{path}: .subckt {inside} has no .ends")
    if not found:
        raise CheckError(f"{path}: no .subckt {cell}")
    if not devices:
        raise CheckError(f"{path}: .subckt {cell} has no devices")
    return devices


def parse_device(words, where, number):
    try:
        positional, params = spice.split_words(words, where)
    except spice.NetlistError as error:
        raise CheckError(str(error)) from None
    if not positional:
        raise CheckError(f"{where}: no model")
    model = positional[-1]
    nets = tuple(positional[:-1])
    if model in MOS_MODELS:
        terminals = 4
    elif model in CAP_MODELS:
        terminals = 2
    else:
        raise CheckError(f"{where}: model {model} is not a kit device the finger check knows")
    if len(nets) != terminals:
        raise CheckError(f"{where}: {model} needs {terminals} nets, found {len(nets)}")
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
    return Device(words[0], model, nets, params, number)


def picometres(value):
    return int(round(value * 1e12))


def key_of(device):
    if device.model in MOS_MODELS:
        drain, gate, source, body = device.nets
        return (device.model, gate, body, tuple(sorted((drain, source))), picometres(device.params["l"]))
    return (device.model, tuple(sorted(device.nets)), picometres(device.params["w"]), picometres(device.params["l"]))


def describe(key):
    if key[0] in MOS_MODELS:
        model, gate, body, pair, length = key
        return f"{model} gate {gate}, body {body}, source/drain {pair[0]}/{pair[1]}, L {length / 1e6:g} um"
    model, nets, width, length = key
    return f"{model} between {nets[0]} and {nets[1]}, W {width / 1e6:g} um, L {length / 1e6:g} um"


def layout_counts(devices):
    """Fingers per key: one line per finger, or ng times m where a line carries them."""
    counts = Counter()
    for device in devices:
        counts[key_of(device)] += device.params.get("ng", 1) * device.params.get("m", 1)
    return counts


def schematic_counts(devices, where):
    counts = Counter()
    for device in devices:
        if device.model in MOS_MODELS and "ng" not in device.params:
            raise CheckError(f"{where}: {device.name} has no ng")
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


def compare_widths(cell, layout, schematic):
    """Failures for every layout finger whose width no schematic device of its key has."""
    failures = []
    for key in sorted(set(layout) & set(schematic), key=describe):
        wanted = set(schematic[key])
        for width, count in sorted(layout[key].items()):
            if width not in wanted:
                shown = ", ".join(f"{value / 1e6:g}" for value in sorted(wanted))
                failures.append(f"{cell}: {describe(key)}: {count} fingers of {width / 1e6:g} um in the layout, "
                                f"schematic fingers of {shown} um")
    return failures


def compare(cell, layout, schematic):
    """Failures for every key whose finger counts differ, and a summary of what matched."""
    failures = []
    for key in sorted(set(layout) | set(schematic), key=describe):
        drawn, wanted = layout.get(key, 0), schematic.get(key, 0)
        if drawn == wanted:
            continue
        if wanted == 0:
            failures.append(f"{cell}: {describe(key)}: layout has {drawn} fingers, schematic has no such device")
        elif drawn == 0:
            failures.append(f"{cell}: {describe(key)}: schematic has {wanted} fingers, layout has no such device")
        else:
            failures.append(f"{cell}: {describe(key)}: layout has {drawn} fingers, schematic {wanted}")
    return failures


def check_cell(cell, extracted_path, schematic_path):
    outcome = Outcome("fingers", cell)
    drawn = read_devices(extracted_path, cell, extracted=True)
    wanted = read_devices(schematic_path, cell, extracted=False)
    layout = layout_counts(drawn)
    schematic = schematic_counts(wanted, schematic_path)
    outcome.failures = compare(cell, layout, schematic)
    outcome.failures += compare_widths(cell, finger_widths(drawn), finger_widths(wanted))
    if not outcome.failures:
        keys = "device key" if len(schematic) == 1 else "device keys"
        outcome.checked.append(f"{len(schematic)} {keys}, {sum(schematic.values())} fingers as in the schematic")
    return outcome
