# Tap rings and wells
from dataclasses import dataclass

import klayout.db as db

from .draw import grown, rules


@dataclass
class Ring:
    activ_inner: db.Box
    activ_outer: db.Box
    metal_inner: db.Box
    metal_outer: db.Box
    polarity: str

    @property
    def sides(self):
        outer, inner = self.metal_outer, self.metal_inner
        return {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
        }


def frame(canvas, layer, inner, outer):
    canvas.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.box(layer, outer.left, inner.top, outer.right, outer.top)
    canvas.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    canvas.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def tap_ring(canvas, inner, polarity):
    """A closed tap ring whose diffusion starts at `inner`.

    polarity "p" draws a p+ ring (p-well or substrate tie), "n" an n+ ring (NWell
    tie). The NWell itself is the caller's.
    """
    r = rules()
    width = r.cont + 2 * r.activ_cont
    outer = grown(inner, width)
    frame(canvas, "Activ", inner, outer)

    # Contacts along every side
    edge = r.activ_cont
    rows = [
        (outer.left + edge, outer.bottom + edge, outer.right - edge, inner.bottom - edge),
        (outer.left + edge, inner.top + edge, outer.right - edge, outer.top - edge),
    ]
    side_bottom = inner.bottom - edge + r.cont_space
    side_top = inner.top + edge - r.cont_space
    columns = [
        (outer.left + edge, side_bottom, inner.left - edge, side_top),
        (inner.right + edge, side_bottom, outer.right - edge, side_top),
    ]
    for x1, y1, x2, y2 in rows + columns:
        canvas.cuts("Cont", r.cont, r.cont_space, x1, y1, x2, y2)

    # Metal1 over the diffusion
    metal_margin = (width - r.cont) // 2 - r.m1_cont_end
    metal_inner = grown(inner, -metal_margin)
    metal_outer = grown(outer, -metal_margin)
    frame(canvas, "Metal1", metal_inner, metal_outer)

    if polarity == "p":
        frame(canvas, "pSD", grown(inner, -r.psd_pwell_activ), grown(outer, r.psd_pwell_activ))
    elif polarity != "n":
        raise ValueError(f"ring polarity must be 'p' or 'n', got {polarity!r}")
    return Ring(inner, outer, metal_inner, metal_outer, polarity)
