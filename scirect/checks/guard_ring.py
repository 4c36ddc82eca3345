# Guard-ring check
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError, Outcome, fingers, place, read_layout, region, walk
from .. import kit, spice
from ..layout.draw import GRID

NMOS_MODELS = {name for name, (polarity, _, _) in kit.DEVICE_KEYS.items() if polarity == "n"}

# Close an open ring with growing radii, so that the narrowest opening shows first
CLOSING = [GRID * 2 ** step for step in range(12)]


def first_places(shapes, count=3):
    boxes = [polygon.bbox() for polygon in shapes.each()]
    boxes.sort(key=lambda box: (box.left, box.bottom))
    text = ", ".join(place(box) for box in boxes[:count])
    if len(boxes) > count:
        text += f" and {len(boxes) - count} more"
    return text


def gap_places(ring):
    """Where closing the ring first fills something: the narrowest gap of an open ring."""
    for radius in CLOSING:
        filled = ring.sized(radius).sized(-radius) - ring
        if not filled.is_empty():
            return filled
    return db.Region()


@dataclass
class Isolation:
    """The substrate net of a schematic and the nMOS fingers it puts on every other body net."""

    substrate: str
    bodies: dict
    nmos: bool = True

    @property
    def fingers(self):
        return sum(self.bodies.values())

    def describe(self):
        if not self.nmos:
            return "the schematic has no nMOS"
        if not self.bodies:
            return f"the schematic puts every nMOS on the substrate net {self.substrate}"
        listed = ", ".join(f"{count} on {body}" for body, count in self.bodies.items())
        return (f"the schematic puts {self.fingers} nMOS fingers on bodies other than the substrate net "
                f"{self.substrate} ({listed})")


def subcircuit_ports(path, cell):
    try:
        definitions, _ = spice.read_definitions(fingers.read_text(path), str(path))
    except (spice.NetlistError, ValueError) as error:
        raise CheckError(str(error)) from None
    if cell.lower() not in definitions:
        raise CheckError(f"{path}: no .subckt {cell}")
    return definitions[cell.lower()].ports


def isolation_needed(schematic, cell):
    """Which nMOS of the schematic need an isolated p-well: those whose body is not the substrate net.

    The substrate is GND when the cell has a GND port. A cell without one, such as a single device
    with its body port B, has its substrate on the one body net that all its nMOS share, and a cell
    with nMOS on several body nets and no GND port cannot be decided, so it fails.
    """
    devices, spelled = fingers.read_netlist(schematic, cell, extracted=False)
    ports = subcircuit_ports(schematic, cell)
    nmos = [device for device in devices if device.model in NMOS_MODELS]
    bodies = sorted({device.nets[3] for device in nmos})
    if any(port in (spice.GROUND, "gnd") for port in ports):
        substrate = spice.GROUND
    elif len(bodies) <= 1:
        substrate = bodies[0] if bodies else spice.GROUND
    else:
        names = ", ".join(fingers.shown(body, spelled) for body in bodies)
        raise CheckError(f"{schematic}: {cell} has no GND port and its nMOS sit on several body nets ({names}), "
                         f"so the substrate net is unknown")
    counts = {}
    for device in nmos:
        body = device.nets[3]
        if body != substrate:
            name = fingers.shown(body, spelled)
            counts[name] = counts.get(name, 0) + device.params.get("ng", 1) * device.params.get("m", 1)
    return Isolation(fingers.shown(substrate, spelled), counts, bool(nmos))


def contacts_on(cont, shapes):
    return cont.overlapping(shapes).count()


def check_nwell(cell, pwell, nwell, holes, buried, taps, cont):
    """Failures of the NWell ring, its contacts and the buried layer around one p-well."""
    failures = []
    frame = place(pwell.bbox())
    if not (pwell - holes).is_empty():
        exposed = (pwell.sized(GRID) - pwell) - nwell
        where = first_places(exposed) if not exposed.is_empty() else frame
        failures.append(f"{cell}: layer NWell ring around the p-well at {frame} is not closed, "
                        f"the p-well meets the substrate at {where}")
        return failures
    for hole in holes.interacting(pwell).each():
        window = db.Region(hole)
        uncovered = window.sized(GRID) - buried
        if not uncovered.is_empty():
            failures.append(f"{cell}: layer nBuLay does not reach under the NWell ring around {place(hole.bbox())}, "
                            f"missing at {first_places(uncovered)}")
        ring = nwell.interacting(window.sized(GRID))
        if contacts_on(cont, taps & ring) == 0:
            failures.append(f"{cell}: NWell ring around the p-well at {frame} has no contact "
                            f"(no Cont on n+ Activ over the ring)")
    return failures


def check_pplus(cell, inside, activ, psd, gates, nwell, cont):
    """Failures of the p+ ring around the devices of one p-well, and its gate count.

    n+ diffusion that touches NWell is a well tap, not a device, even where a gap in the
    NWell ring leaves part of it over the p-well.
    """
    failures = []
    frame = place(inside.bbox())
    pplus = (activ & psd & inside).merged()
    nplus = activ - psd
    nplus = (nplus - nplus.interacting(nwell)) & inside
    devices = (gates & inside) + nplus
    gate_count = (gates & inside).count()
    if pplus.is_empty():
        bare = (activ & inside).holes()
        detail = ""
        if not bare.is_empty():
            detail = f", the closed Activ ring at {place(bare.bbox())} has no pSD"
        failures.append(f"{cell}: no p+ ring (Activ with pSD) in the p-well at {frame}{detail}")
        return failures, gate_count
    enclosed = pplus.holes()
    if enclosed.is_empty():
        gaps = gap_places(pplus)
        where = first_places(gaps) if not gaps.is_empty() else place(pplus.bbox())
        failures.append(f"{cell}: layer Activ with pSD ring in the p-well at {frame} is not closed, gap at {where}")
        return failures, gate_count
    outside = devices - enclosed
    if not outside.is_empty():
        failures.append(f"{cell}: devices in the p-well at {frame} lie outside the closed p+ ring, "
                        f"at {first_places(outside)}")
    ring = db.Region([polygon for polygon in pplus.each() if polygon.holes()])
    if contacts_on(cont, ring) == 0:
        failures.append(f"{cell}: p+ ring in the p-well at {frame} has no contact (no Cont on the ring's Activ)")
    return failures, gate_count


def check_layout(path, needed, cell=None):
    """Every isolated p-well (p-well over nBuLay) has closed, contacted NWell and p+ rings around its devices,
    and the isolated p-wells hold at least the nMOS fingers that the schematic puts on a body other than the
    substrate, one well for each such body net."""
    layout, top = read_layout(path, cell)
    name = top.name
    outcome = Outcome("guard_ring", name)
    wells = find_wells(layout, top, outcome)
    isolated_gates, isolated_wells = 0, 0
    for pwell, failures, gate_count in wells:
        outcome.failures += failures
        if not failures:
            isolated_gates += gate_count
            isolated_wells += 1
            outcome.checked.append(f"p-well at {place(pwell.bbox())}: NWell ring and p+ ring closed and contacted "
                                   f"around {gate_count} gates")

    # Compare with what the schematic needs
    if isolated_gates < needed.fingers or isolated_wells < len(needed.bodies):
        outcome.failures.append(f"{name}: {needed.describe()}, but the layout has {isolated_gates} gates in "
                                f"{wells_text(isolated_wells)}")
    elif needed.bodies:
        outcome.checked.append(f"{needed.describe()}, and {wells_text(isolated_wells)} hold {isolated_gates} gates")
    elif outcome.nothing:
        outcome.nothing += f", and {needed.describe()}"
    return outcome


def wells_text(count):
    return f"{count} closed isolated p-well" + ("" if count == 1 else "s")


def find_wells(layout, top, outcome):
    """Each p-well over nBuLay with the failures of its rings and its gate count; notes go to the outcome."""
    name = top.name
    buried = region(layout, top, "nBuLay")
    if buried.is_empty():
        outcome.nothing = "no nBuLay, so no isolated p-well to check"
        return []
    nwell = region(layout, top, "NWell")
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    cont = region(layout, top, "Cont")
    gates = activ & region(layout, top, "GatPoly")
    holes = nwell.holes()
    pwells = (buried - nwell).merged()
    if pwells.is_empty():
        outcome.nothing = "nBuLay lies under NWell only, so no isolated p-well to check"
        return []
    if nwell.is_empty():
        outcome.failures.append(f"{name}: nBuLay at {place(buried.bbox())} but layer NWell is empty, "
                                f"so no NWell ring isolates the p-well")
        return []

    # Leave out bare nBuLay beside the NWell, in no window of the ring and with no diffusion but well taps
    candidates, bare = [], []
    loose = activ - activ.interacting(nwell)
    for polygon in pwells.each():
        pwell = db.Region(polygon)
        if holes.interacting(pwell).is_empty() and loose.interacting(pwell).is_empty():
            bare.append(polygon.bbox())
        else:
            candidates.append(pwell)
    if not candidates:
        outcome.nothing = (f"nBuLay outside NWell holds no diffusion but well taps and lies in no NWell window, "
                           f"at {', '.join(place(box) for box in bare)}, so no isolated p-well to check")
        return []
    if bare:
        outcome.checked.append(f"bare nBuLay outside NWell, not a p-well, at {', '.join(place(box) for box in bare)}")

    # Check each p-well, inside its NWell window where the ring is closed
    taps = (activ - psd) & nwell
    wells = []
    for pwell in candidates:
        failures = check_nwell(name, pwell, nwell, holes, buried, taps, cont)
        windows = holes.interacting(pwell)
        inside = windows if not windows.is_empty() and not failures else pwell
        ring_failures, gate_count = check_pplus(name, inside, activ, psd, gates, nwell, cont)
        wells.append((pwell, failures + ring_failures, gate_count))
    return wells


def read_extracted(path, cell):
    """Ports of the cell and, per lower-case node, the kinds of element on it and the Rfloat lines that end it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{cell}: extracted netlist {path} missing")
    try:
        lines = spice.logical_lines(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"{cell}: extracted netlist {path} unreadable: {error}") from None
    ports, kinds, ends, spelled = None, {}, {}, {}
    for number, text, words, subcircuit in walk(path, lines):
        where = f"{path}:{number}"
        head = words[0].lower()

        # Follow the subcircuit of the cell
        if head == ".subckt":
            if subcircuit == cell.lower():
                if ports is not None:
                    raise CheckError(f"{where}: .subckt {cell} defined twice")
                ports = {word.lower() for word in words[2:] if "=" not in word}
            continue
        if head in (".ends", ".end"):
            continue
        if head.startswith("."):
            raise CheckError(f"{where}: unexpected control line {words[0]}")
        if subcircuit is None:
            raise CheckError(f"{where}: element outside any .subckt")
        if subcircuit != cell.lower():
            continue

        # Sort the element's nodes by what ties them
        if head[0] == "x":
            try:
                positional, _ = spice.split_words(words, where)
            except spice.NetlistError as error:
                raise CheckError(str(error)) from None
            if len(positional) < 2:
                raise CheckError(f"{where}: device {words[0]} needs nets and a model")
            nodes, kind = positional[:-1], "device"
        elif head[0] in "cr":
            if len(words) != 4:
                raise CheckError(f"{where}: unreadable parasitic line {text!r}")
            try:
                spice.number(words[3])
            except ValueError as error:
                raise CheckError(f"{where}: {error}") from None
            nodes, kind = words[1:3], "capacitor" if head[0] == "c" else "resistor"
            if head.startswith("rfloat"):
                if words[2] != spice.GROUND or words[1].lower() in (spice.GROUND, "gnd"):
                    raise CheckError(f"{where}: unreadable Rfloat line {text!r}, which must end a node to 0")
                ends.setdefault(words[1].lower(), []).append(words[0])
                nodes, kind = words[1:2], "rfloat"
        else:
            raise CheckError(f"{where}: {words[0]} is not a device or parasitic line")
        for node in nodes:
            spelled.setdefault(node.lower(), node)
            kinds.setdefault(node.lower(), set()).add(kind)
    if ports is None:
        raise CheckError(f"{cell}: extracted netlist {path} has no .subckt {cell}")
    return ports, kinds, ends, spelled


def floating_wells(cell, path):
    """Failures for every node of the extracted netlist that nothing ties, and a summary when there is none.

    A node is floating when an Rfloat line ends it to 0 and neither a port of the cell nor another
    resistor ties it, such as the Rsubstrate that signoff writes for an untied substrate. A device
    terminal does not tie a node, since a device body in a well without a tap floats with the well.
    A node on parasitic capacitors and nothing else is floating too, with or without an Rfloat line.
    """
    ports, kinds, ends, spelled = read_extracted(path, cell)
    failures = []
    for node, found in sorted(kinds.items()):
        if node in ports or node in (spice.GROUND, "gnd") or "resistor" in found:
            continue
        if node in ends:
            failures.append(f"{cell}: floating well node {spelled[node]} in {path}, "
                            f"ended by {', '.join(ends[node])} and tied by nothing else")
        elif found == {"capacitor"}:
            failures.append(f"{cell}: floating node {spelled[node]} in {path}, on parasitic capacitors only")
    return failures, f"no floating well node among the {len(kinds)} nodes of {path}"


def check_cell(path, extracted, schematic, cell=None):
    """The rings of check_layout against the schematic's bodies, and no floating well node in the extracted netlist."""
    layout_cell = cell or Path(path).stem
    outcome = check_layout(path, isolation_needed(schematic, layout_cell), cell)
    failures, summary = floating_wells(outcome.cell, extracted)
    if outcome.nothing:
        outcome.checked.insert(0, outcome.nothing)
    outcome.failures += failures
    if not failures:
        outcome.checked.append(summary)
    return outcome
