# Guard-ring check
import klayout.db as db

from . import Outcome, place, read_layout, region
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


def check_cell(path, cell=None):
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
