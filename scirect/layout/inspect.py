# Layout read-back
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit


@dataclass
class GateSummary:
    count: int
    lengths: list
    widths: list

    @property
    def shortest(self):
        return min(self.lengths)

    @property
    def longest(self):
        return max(self.lengths)

    @property
    def narrowest(self):
        return min(self.widths)

    @property
    def widest(self):
        return max(self.widths)


def read_cell(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"layout {path} missing")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise ValueError(f"{path}: no cell {cell or '(top)'}")
    return layout, top


def layer_region(layout, top, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def gates(path, cell=None):
    """Gate rectangles (GatPoly over Activ) in um; the generator draws gates vertically,
    so a gate's length is its x size and its width its y size."""
    layout, top = read_cell(path, cell)
    activ = layer_region(layout, top, "Activ")
    poly = layer_region(layout, top, "GatPoly")
    if activ.is_empty() or poly.is_empty():
        raise ValueError(f"{path}: no Activ or no GatPoly, so no gate")
    lengths, widths = [], []
    for polygon in (activ & poly).each():
        if not polygon.is_box():
            raise ValueError(f"{path}: gate {polygon} is not a rectangle")
        box = polygon.bbox()
        lengths.append(box.width() * layout.dbu)
        widths.append(box.height() * layout.dbu)
    return GateSummary(len(lengths), lengths, widths)
