# Guard-ring check
from pathlib import Path

import klayout.db as db

from . import CheckError, Outcome, place, read_layout, region, walk
from .. import spice
from ..layout.draw import GRID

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


def check_nwell(cell, pwell, nwell, holes, buried):
    """Failures of the NWell ring and the buried layer around one p-well."""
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
    return failures


def check_pplus(cell, inside, activ, psd, gates, nwell):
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
    return failures, gate_count


def check_layout(path, cell=None):
    """Every isolated p-well (p-well over nBuLay) has a closed NWell ring and a closed p+ ring around its devices."""
    layout, top = read_layout(path, cell)
    name = top.name
    outcome = Outcome("guard_ring", name)
    buried = region(layout, top, "nBuLay")
    if buried.is_empty():
        outcome.nothing = "no nBuLay, so no isolated p-well to check"
        return outcome
    nwell = region(layout, top, "NWell")
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    gates = activ & region(layout, top, "GatPoly")
    holes = nwell.holes()
    pwells = (buried - nwell).merged()
    if pwells.is_empty():
        outcome.nothing = "nBuLay lies under NWell only, so no isolated p-well to check"
        return outcome
    if nwell.is_empty():
        outcome.failures.append(f"{name}: nBuLay at {place(buried.bbox())} but layer NWell is empty, "
                                f"so no NWell ring isolates the p-well")
        return outcome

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
        return outcome

    # Check each p-well, inside its NWell window where the ring is closed
    for pwell in candidates:
        failures = check_nwell(name, pwell, nwell, holes, buried)
        windows = holes.interacting(pwell)
        inside = windows if not windows.is_empty() and not failures else pwell
        ring_failures, gate_count = check_pplus(name, inside, activ, psd, gates, nwell)
        failures += ring_failures
        outcome.failures += failures
        if not failures:
            outcome.checked.append(f"p-well at {place(pwell.bbox())}: NWell ring and p+ ring closed "
                                   f"around {gate_count} gates")
    if bare:
        outcome.checked.append(f"bare nBuLay outside NWell, not a p-well, at {', '.join(place(box) for box in bare)}")
    return outcome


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


def check_cell(path, extracted, cell=None):
    """The rings of check_layout, and no floating well node in the cell's extracted netlist."""
    outcome = check_layout(path, cell)
    failures, summary = floating_wells(outcome.cell, extracted)
    if outcome.nothing:
        outcome.checked.insert(0, outcome.nothing)
    outcome.failures += failures
    if not failures:
        outcome.checked.append(summary)
    return outcome
