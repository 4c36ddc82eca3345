# MIM capacitor array
import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .draw import Canvas, nm, rule_nm, snap_down
from .mos import LayoutError

# Pull TopMetal1 2 um inside every MIM edge. Magic counts fringe from a TopMetal1 edge to the
# Metal5 beyond the MIM up to 8 um away, even where the MIM lies between the two.
TOP_INSET = 2000

# Refuse smaller units: their extracted parasitic exceeds the mim_value accuracy (c_ratio up to 1.03).
# A single unit stays at or below 1.02 from 5.2 um. At 6 um the worst corner reads 1.016, which leaves
# 1.4 % to the limit for wiring that the block adds over and beside the plates.
MIN_SIDE_UM = 6.0


@dataclass(frozen=True)
class MimRules:
    """The kit's MIM rules: lengths in nm, areas in um2, capacitance per um2 and per um in fF."""

    width: int
    space: int
    metal5_enclosure: int
    via_enclosure: int
    min_area: float
    max_area: float
    via: int
    via_space: int
    top_via_enclosure: int
    top_width: int
    min_side: float
    max_side: float
    min_c: float
    max_c: float
    area_c: float
    edge_c: float


def mim_rules():
    return MimRules(
        width=rule_nm("Mim_a"),
        space=rule_nm("Mim_b"),
        metal5_enclosure=rule_nm("Mim_c"),
        via_enclosure=rule_nm("Mim_d"),
        min_area=kit.rule("Mim_f"),
        max_area=kit.rule("Mim_g"),
        via=rule_nm("TV1_a"),
        via_space=rule_nm("TV1_b"),
        top_via_enclosure=rule_nm("TV1_d"),
        top_width=rule_nm("TM1_a"),
        min_side=kit.quantity("cmim_minLW") * 1e6,
        max_side=kit.quantity("cmim_maxLW") * 1e6,
        min_c=kit.quantity("cmim_minC") * 1e15,
        max_c=kit.quantity("cmim_maxC") * 1e15,
        area_c=kit.quantity("cmim_caspec") * 1e3,
        edge_c=kit.quantity("cmim_cpspec") * 1e9,
    )


def unit_capacitance_ff(side_um):
    """Capacitance of one square unit by the kit's area and perimeter coefficients."""
    r = mim_rules()
    return r.area_c * side_um**2 + r.edge_c * 4 * side_um


def check_unit(side_um):
    """Refuse a square unit that the kit's rules or its device limits do not allow."""
    r = mim_rules()
    if not kit.on_grid(side_um):
        raise LayoutError(f"unit side {side_um} um is off the {kit.grid()} um grid")
    width = max(r.width / 1000, r.min_side)
    if side_um < width - 1e-9:
        raise LayoutError(f"unit side {side_um} um is below the kit's minimum MIM width {width} um")
    area = side_um**2
    if area < r.min_area - 1e-9:
        raise LayoutError(f"unit area {area:.4f} um2 is below the kit's minimum MIM area {r.min_area} um2")
    if area > r.max_area + 1e-9:
        raise LayoutError(f"unit area {area:.1f} um2 is above the kit's maximum MIM area {r.max_area} um2")
    if side_um < MIN_SIDE_UM - 1e-9:
        raise LayoutError(f"unit side {side_um} um is below the array's minimum {MIN_SIDE_UM} um: "
                          "the extracted parasitic of a smaller unit exceeds the mim_value accuracy")
    if side_um > r.max_side + 1e-9:
        raise LayoutError(f"unit side {side_um} um is above the kit's maximum {r.max_side} um")
    value = unit_capacitance_ff(side_um)
    if not r.min_c <= value <= r.max_c:
        raise LayoutError(f"unit of {value:.1f} fF lies outside the kit's range {r.min_c} to {r.max_c} fF")
    return side_um


def unit_side_um(total_ff, count):
    """Side of the square unit, on the grid, that gives `total_ff` with `count` equal units."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise LayoutError(f"unit count must be a whole number of at least 1, got {count!r}")
    if not total_ff > 0:
        raise LayoutError(f"total capacitance must be positive, got {total_ff!r}")
    r = mim_rules()

    # Solve area_c s^2 + 4 edge_c s = C for s
    unit = total_ff / count
    side = (-4 * r.edge_c + math.sqrt((4 * r.edge_c) ** 2 + 4 * r.area_c * unit)) / (2 * r.area_c)
    step = kit.grid()
    side = round(round(side / step) * step, 6)
    return check_unit(side)


@dataclass
class MimArray:
    canvas: Canvas
    rows: int
    columns: int
    side: float
    units: list
    plate: db.Box
    top: db.Region
    plus: db.Box
    minus: db.Box


def draw_cmim_array(canvas, rows, columns, total_ff, pins=True):
    """Draw `rows` x `columns` equal square cap_cmim units with their plates joined.

    Every unit is its own MIM rectangle with a TopMetal1 patch TOP_INSET inside its edges and a
    Vmim field under the patch. Bridges of TopMetal1's minimum width join the patches along each
    column and across the top row, and one more runs from the top row to the PLUS port beyond the
    bottom plate. One Metal5 sheet under all units is the bottom plate (MINUS), with its port strip
    along the bottom edge. With `pins` false the ports are drawn as plain metal, for an array
    that a cell above labels.
    """
    for name, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{name} must be a whole number of at least 1, got {value!r}")
    r = mim_rules()
    side_um = unit_side_um(total_ff, rows * columns)
    side = nm(side_um)
    pitch = side + r.space
    bridge = r.top_width
    offset = snap_down((side - bridge) // 2)

    # Draw the units, their patches and via fields
    units = []
    top = db.Region()
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch, row * pitch
            units.append(canvas.box("MIM", x, y, x + side, y + side))
            patch = db.Box(x + TOP_INSET, y + TOP_INSET, x + side - TOP_INSET, y + side - TOP_INSET)
            top.insert(patch)
            inner = patch.enlarged(-r.top_via_enclosure, -r.top_via_enclosure)
            canvas.cuts("Vmim", r.via, r.via_space, inner.left, inner.bottom, inner.right, inner.top)

    # Join each column upwards and the top row sideways
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch, row * pitch
            if row + 1 < rows:
                top.insert(db.Box(x + offset, y + side - TOP_INSET, x + offset + bridge, y + pitch + TOP_INSET))
            if row + 1 == rows and column + 1 < columns:
                top.insert(db.Box(x + side - TOP_INSET, y + offset, x + pitch + TOP_INSET, y + offset + bridge))
    array = db.Box(0, 0, columns * pitch - r.space, rows * pitch - r.space)

    # Draw the bottom plate with its port strip below.
    # Each port is as tall as TopMetal1's minimum width, which holds a TopVia1 with its enclosure.
    reach = r.top_width
    plate = db.Box(array.left - r.metal5_enclosure, array.bottom - r.metal5_enclosure,
                   array.right + r.metal5_enclosure, array.top + r.metal5_enclosure)
    minus = db.Box(plate.left, plate.bottom - reach, plate.right, plate.bottom)
    canvas.box("Metal5", plate.left, minus.bottom, plate.right, plate.top)
    if pins:
        canvas.pin("Metal5", "MINUS", minus)

    # Run a bridge from the middle of the top row to the PLUS port above the bottom plate
    x = (columns - 1) // 2 * pitch + offset
    plus = db.Box(x, plate.top, x + bridge, plate.top + reach)
    top.insert(db.Box(x, array.top - TOP_INSET, x + bridge, plate.top))
    top.insert(plus)
    top.merge()
    canvas.region("TopMetal1", top)
    if pins:
        canvas.pin("TopMetal1", "PLUS", plus)
    return MimArray(canvas, rows, columns, side_um, units, plate, top, plus, minus)


def cmim_cell(layout, entry, name=None):
    canvas = Canvas(layout, name or entry.cell)
    draw_cmim_array(canvas, entry.rows, entry.columns, entry.total_ff)
    return canvas
