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
    """The layout and the named cell, or its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"layout {path} missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"layout {path} unreadable: {error}") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"layout {path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"layout {path} has {len(tops)} top cells, name the cell to read")
    return layout, tops[0]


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


def buried_pockets(layout, top):
    """nBuLay that lies neither under NWell nor in an NWell window.

    Magic reads such a piece as a p-well of its own, floating, since no tap reaches it.
    """
    buried = layer_region(layout, top, "nBuLay")
    nwell = layer_region(layout, top, "NWell")
    windows = db.Region()
    for hole in nwell.holes().each():
        windows.insert(hole)
    return (buried - nwell - windows).merged()
