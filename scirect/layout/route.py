# Routing helpers
from .draw import rules

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


def pad_half(metal):
    """Half size of a square landing pad that encloses a via with end-cap margin."""
    r = rules()
    return r.via // 2 + (r.m1_via_end if metal == "Metal1" else r.mx_via_end)


def via(canvas, x, y, lower, upper):
    """A single cut from `lower` to `upper` metal at (x, y) with square landing pads."""
    r = rules()
    start, stop = METALS.index(lower), METALS.index(upper)
    if stop <= start:
        raise ValueError(f"via from {lower} to {upper}")
    for index in range(start, stop):
        below, above = METALS[index], METALS[index + 1]
        canvas.box(VIAS[(below, above)], x - r.via // 2, y - r.via // 2, x + r.via // 2, y + r.via // 2)
        for metal in (below, above):
            half = pad_half(metal)
            canvas.box(metal, x - half, y - half, x + half, y + half)


def wire(canvas, metal, x1, y1, x2, y2, width=None):
    """A straight wire between two points, horizontal or vertical, ends extended by half its width."""
    width = width or 2 * pad_half(metal)
    half = width // 2
    if x1 != x2 and y1 != y2:
        raise ValueError("wires run horizontally or vertically")
    left, right = sorted((x1, x2))
    bottom, top = sorted((y1, y2))
    return canvas.box(metal, left - half, bottom - half, right + half, top + half)

