# MIM capacitor array
import math
from dataclasses import dataclass

import klayout.db as db

from .. import kit
from .draw import Canvas, nm, rule_nm, snap_up
from .mos import LayoutError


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
    top: db.Box


def draw_cmim_array(canvas, rows, columns, total_ff):
    """Draw `rows` x `columns` equal square cap_cmim units with their plates joined.

    Every unit is its own MIM rectangle with a Vmim field to one TopMetal1 sheet (PLUS).
    One Metal5 sheet under all units is the bottom plate (MINUS). Both plates have a
    full-width strip beyond the array for the port: PLUS at the top, MINUS at the bottom.
    """
    for name, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{name} must be a whole number of at least 1, got {value!r}")
    r = mim_rules()
    side_um = unit_side_um(total_ff, rows * columns)
    side = nm(side_um)
    pitch = side + r.space

    # Draw the units with their via fields
    units = []
    vias = []
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch, row * pitch
            units.append(canvas.box("MIM", x, y, x + side, y + side))
            inner = (x + r.via_enclosure, y + r.via_enclosure, x + side - r.via_enclosure, y + side - r.via_enclosure)
            vias += canvas.cuts("Vmim", r.via, r.via_space, *inner)
    array = db.Box(0, 0, columns * pitch - r.space, rows * pitch - r.space)

    # Enclose every Vmim as a TopVia1 (TV1.d), since the kit gives Vmim no enclosure rule of its own
    top = db.Box(array)
    for cut in vias:
        top += db.Box(cut.left - r.top_via_enclosure, cut.bottom - r.top_via_enclosure,
                      cut.right + r.top_via_enclosure, cut.top + r.top_via_enclosure)
    if top.width() < r.top_width:
        grow = snap_up(-(-(r.top_width - top.width()) // 2))
        top = db.Box(top.left - grow, top.bottom, top.right + grow, top.top)
    if top.height() < r.top_width:
        grow = snap_up(-(-(r.top_width - top.height()) // 2))
        top = db.Box(top.left, top.bottom - grow, top.right, top.top + grow)

    # Draw the bottom plate with its port strip below.
    # Each port strip is as tall as TopMetal1's minimum width, which holds a TopVia1 with its enclosure.
    reach = r.top_width
    plate = db.Box(array.left - r.metal5_enclosure, array.bottom - r.metal5_enclosure,
                   array.right + r.metal5_enclosure, array.top + r.metal5_enclosure)
    minus = db.Box(plate.left, plate.bottom - reach, plate.right, plate.bottom)
    canvas.box("Metal5", plate.left, minus.bottom, plate.right, plate.top)
    canvas.pin("Metal5", "MINUS", minus)

    # Draw the top plate with its port strip above the bottom plate
    plus = db.Box(top.left, plate.top, top.right, plate.top + reach)
    canvas.box("TopMetal1", top.left, top.bottom, top.right, plus.top)
    canvas.pin("TopMetal1", "PLUS", plus)
    return MimArray(canvas, rows, columns, side_um, units, plate, top)


def cmim_cell(layout, entry, name=None):
    canvas = Canvas(layout, name or entry.cell)
    draw_cmim_array(canvas, entry.rows, entry.columns, entry.total_ff)
    return canvas
