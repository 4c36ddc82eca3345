# Rectifier paths
import math
from dataclasses import dataclass

import klayout.db as db

from .. import paths
from .cells import draw_cc_pair
from .cmim import MIN_SIDE_UM, draw_cmim_array, mim_rules, unit_capacitance_ff, unit_side_um
from .draw import Canvas, rule_nm, rules, snap_down, snap_up
from .mos import LayoutError
from .route import METALS, pad_half, via, wire

RAIL_WIDTH = 2000


@dataclass
class CapUnit:
    """A capacitor cell and the places that the path connects to, in the cell's nm."""

    cell: object
    plate: db.Box
    minus: db.Box
    plus: db.Box
    landing: db.Point


def plate_space():
    """Space between two Metal5 plates of different nets: the wide-metal rule holds for plates."""
    return max(rule_nm("Mn_f"), mim_rules().space)


def top_via_span(plate):
    """Bottom and top of a TopVia1 above `plate`, inside a Metal5 piece that starts one plate space up."""
    r = mim_rules()
    bottom = plate.top + plate_space() + rule_nm("TV1_c")
    top = bottom + r.via
    if top + r.top_via_enclosure > plate.top + r.top_width:
        raise LayoutError("the TopMetal1 port of a cap_cmim unit is too short to enclose its TopVia1")
    return bottom, top


def top_via(canvas, x, plate):
    r = mim_rules()
    bottom, top = top_via_span(plate)
    return canvas.box("TopVia1", x - r.via // 2, bottom, x + r.via // 2, top)


def stage_cap_cell(layout, name):
    """A stage capacitor unit whose top plate reaches up, through its TopVia1, into the
    bottom plate of the unit above it."""
    canvas = Canvas(layout, name)
    array = draw_cmim_array(canvas, 1, 1, paths.STAGE_CAP_FF, pins=False)
    x = array.plus.center().x
    top_via(canvas, x, array.plate)
    return CapUnit(canvas.cell, array.plate, array.minus, array.plus, db.Point(x, array.plate.top))


def coupling_cap_cell(layout, name, value_ff, count):
    """A coupling capacitor of `count` equal units side by side, turned so that its bottom
    plate's port faces the rail on the left and its top plate lands on Metal4 on the right,
    through a Metal5 island beside the last unit."""
    canvas = Canvas(layout, name)

    # Draw the units as one column with the port island above it
    scratch = Canvas(layout, f"{name}_column")
    array = draw_cmim_array(scratch, count, 1, value_ff, pins=False)
    x = array.plus.center().x
    cut = top_via(scratch, x, array.plate)
    island = cut.enlarged(rule_nm("TV1_c"), rule_nm("TV1_c"))
    scratch.box("Metal5", island.left, island.bottom, island.right, island.top)
    centre = island.center()
    via(scratch, centre.x, centre.y, "Metal4", "Metal5")

    # Turn the column into a row
    turn = db.Trans(db.Trans.R270)
    for index in layout.layer_indexes():
        canvas.cell.shapes(index).insert(scratch.cell.shapes(index), turn)
    layout.delete_cell(scratch.cell.cell_index())
    return CapUnit(canvas.cell, array.plate.transformed(turn), array.minus.transformed(turn),
                   array.plus.transformed(turn), turn * centre)


def stage_cell(layout, path):
    """The stage pair of a path, with no labels, since only the path's top cell names nets."""
    canvas = Canvas(layout, path.stage_cell)
    pair = draw_cc_pair(canvas, path.nmos, path.pmos)
    return canvas.cell, pair


@dataclass
class Band:
    """The cells of one stage band and its heights, in nm from the band's bottom edge."""

    stage: object
    pair: object
    stage_cap: CapUnit
    pitch: int
    plate_top: int
    pair_top: int


def draw_band(layout, path):
    """The stage pair and the stage capacitor of a path, and the band that they set."""
    stage, pair = stage_cell(layout, path)
    stage_cap = stage_cap_cell(layout, f"{path.name}_stage_cap")
    pitch = stage_cap.plate.top + plate_space() - stage_cap.minus.bottom
    plate_top = stage_cap.plate.top - stage_cap.minus.bottom
    return Band(stage, pair, stage_cap, pitch, plate_top, stage.bbox().height())


def line_clearance():
    return pad_half("Metal4") + rules().mx_space


def coupling_misfit(path, band, coupling_cap):
    """Why a coupling capacitor, with its top plate level with the stage capacitor's, does not fit
    the band; None when it fits."""
    if coupling_cap.cell.bbox().height() + plate_space() > band.pitch:
        return f"coupling capacitor of {path.coupling_ff} fF is taller than a stage band"
    landing = coupling_cap.landing.y + band.plate_top - coupling_cap.plate.top
    if band.pair_top > landing - line_clearance():
        return (f"stage pair of {path.name} is {band.pair_top / 1000:g} um tall, "
                f"more than its band leaves below the coupling lines")
    return None


def coupling_count(path):
    """Least number of equal units side by side that draws the coupling capacitor of a path within
    its stage band, with the A and B lines clear of the stage pair."""
    paths.check(path)
    scratch = db.Layout()
    scratch.dbu = 0.001
    band = draw_band(scratch, path)
    r = mim_rules()

    # Estimate the count from the tallest unit allowed.
    # The lines land level with the middle of the row, so a row may be twice as tall as the
    # room between the pair and the stage capacitor's top, less the line's clearance.
    tallest = min(band.pitch - plate_space(), 2 * (band.plate_top - band.pair_top - line_clearance()))
    side_um = (tallest - 2 * r.metal5_enclosure) / 1000
    if side_um < MIN_SIDE_UM:
        raise LayoutError(f"coupling capacitor of {path.coupling_ff} fF cannot be drawn in a stage band of "
                          f"{path.name}: the band leaves {max(side_um, 0):g} um for a unit, below the "
                          f"least side of {MIN_SIDE_UM:g} um")
    count = max(1, math.ceil(path.coupling_ff / unit_capacitance_ff(side_um)) - 1)

    # Add units from one below the estimate until the row fits
    while True:
        try:
            trial = coupling_cap_cell(scratch, f"coupling_{count}", path.coupling_ff, count)
        except LayoutError as error:
            raise LayoutError(f"coupling capacitor of {path.coupling_ff} fF cannot be drawn in a stage band "
                              f"of {path.name}: {error}") from None
        if coupling_misfit(path, band, trial) is None:
            return count
        count += 1


def coupling_units(path):
    """Count and side, um, of the equal square units of each coupling capacitor, as layout and
    schematic both draw them."""
    count = coupling_count(path)
    return count, unit_side_um(path.coupling_ff, count)


def stack(canvas, x, y, lower, upper):
    """Stacked vias whose inner landing pads are grown to the metal's minimum area."""
    via(canvas, x, y, lower, upper)
    area = rules().mx_area
    half = snap_up(math.ceil(math.sqrt(area) / 2))
    for metal in METALS[METALS.index(lower) + 1:METALS.index(upper)]:
        canvas.box(metal, x - half, y - half, x + half, y + half)


def side_centre(ring, side):
    box = ring.sides[side]
    return box.center()


def path_cell(layout, path):
    """Five stage pairs with their stage and coupling capacitors, one band per stage.

    Each band holds one stage pair, its stage capacitor over the pair's centre, and its
    coupling capacitors to the left (A, bottom plate on VINP) and right (B, bottom plate
    on VINN), each a row of equal units. The capacitors lie over the devices. The stage
    capacitors stack into a chain, each top plate reaching into the bottom plate of the
    unit above it.
    """
    paths.check(path)
    canvas = Canvas(layout, path.name)
    space = plate_space()

    # Draw the stage cells and stack the bands at the stage capacitor's pitch
    band = draw_band(layout, path)
    stage, pair, stage_cap, pitch = band.stage, band.pair, band.stage_cap, band.pitch

    # Refuse a stage pair whose wells would come closer to the next stage's than the kit allows
    for layer, rule in (("nBuLay", "NBL_c"), ("NWell", "NW_b1")):
        extent = stage.bbox_per_layer(canvas.layer_index(layer))
        if pitch - extent.height() < rule_nm(rule):
            raise LayoutError(f"{layer} of neighbouring stages of {path.name} would be "
                              f"{(pitch - extent.height()) / 1000:g} um apart, below the kit's {rule} "
                              f"of {rule_nm(rule) / 1000:g} um")

    # Draw the coupling capacitor as the fewest units that fit the band, and keep every
    # stage below its band's A and B lines
    coupling_cap = coupling_cap_cell(layout, f"{path.name}_coupling_cap", path.coupling_ff,
                                     coupling_count(path))
    misfit = coupling_misfit(path, band, coupling_cap)
    if misfit:
        raise LayoutError(misfit)

    # Centre the stage pair and the stage capacitor on x = 0
    bbox = stage.bbox()
    stage_shift = db.Trans(-pair.centre, -bbox.bottom)
    stage_cap_x = -stage_cap.landing.x
    stage_cap_rise = -stage_cap.minus.bottom
    cs_left = stage_cap.plate.left + stage_cap_x
    cs_right = stage_cap.plate.right + stage_cap_x

    # Put the A coupling capacitor left of it, top plates level and the landing island
    # between the two, and its mirror image, for B, right of it
    coupling_x = min(cs_left, -cs_right) - space - coupling_cap.cell.bbox().right
    coupling_rise = stage_cap.plate.top + stage_cap_rise - coupling_cap.plate.top
    rail_right = coupling_cap.plate.left + coupling_x
    rail_left = min(rail_right - RAIL_WIDTH, coupling_cap.minus.left + coupling_x)
    landing_y = coupling_cap.landing.y + coupling_rise
    landing_x = coupling_cap.landing.x + coupling_x
    trunk_top = stage_shift * db.Point(0, pair.trunk_top)

    stage_nets = path.stage_nets()
    strip_via = stage_cap.minus.height() - 2 * pad_half("Metal4")
    out_y = side_centre(pair.nwell_ring, "top").y - bbox.bottom
    in_y = side_centre(pair.pwell_ring, "bottom").y - bbox.bottom
    for index, nets in enumerate(stage_nets):
        base = index * pitch

        # Place the stage pair and its stage capacitor
        canvas.cell.insert(db.CellInstArray(stage.cell_index(), db.Trans(0, base) * stage_shift))
        canvas.cell.insert(db.CellInstArray(stage_cap.cell.cell_index(),
                                            db.Trans(stage_cap_x, base + stage_cap_rise)))

        # Tie the input ring to the stage capacitor's bottom plate
        stack(canvas, 0, base + in_y, "Metal1", "Metal4")
        via(canvas, 0, base + strip_via, "Metal4", "Metal5")
        wire(canvas, "Metal4", 0, base + strip_via, 0, base + in_y)

        # Run the output ring up to the next bottom plate, or to the OUT strip
        stack(canvas, 0, base + out_y, "Metal1", "Metal4")
        wire(canvas, "Metal4", 0, base + out_y, 0, base + pitch + strip_via)

        # Label the output S1 to S5, the last one beside the OUT pin on the same net
        half = pad_half("Metal4")
        canvas.pin("Metal4", f"S{nets.number}", db.Box(-half, base + out_y + half, half, base + out_y + 4 * half))

        # Couple A and B, or join them to the rails
        for sign, node in ((1, nets.a), (-1, nets.b)):
            trunk = sign * (pair.trunk_a - pair.centre)
            wire(canvas, "Metal3", trunk, base + trunk_top.y, trunk, base + landing_y)
            via(canvas, trunk, base + landing_y, "Metal3", "Metal4")
            if nets.coupled:
                end = sign * landing_x
                placement = db.Trans(coupling_x, base + coupling_rise)
                if sign < 0:
                    placement = db.Trans(db.Trans.M90, -coupling_x, base + coupling_rise)
                canvas.cell.insert(db.CellInstArray(coupling_cap.cell.cell_index(), placement))
            else:
                end = sign * snap_middle(rail_left, rail_right)
                via(canvas, end, base + landing_y, "Metal4", "Metal5")
            line = wire(canvas, "Metal4", trunk, base + landing_y, end, base + landing_y)
            if nets.coupled:
                middle = snap_middle(line.left, line.right)
                canvas.pin("Metal4", node, db.Box(middle - 500, line.bottom, middle + 500, line.top))

    # Join the substrate rings of neighbouring stages on both sides
    ring = pair.substrate_ring
    for index in range(len(stage_nets) - 1):
        lower = db.Trans(0, index * pitch) * stage_shift
        upper = db.Trans(0, (index + 1) * pitch) * stage_shift
        for side in ("left", "right"):
            below = lower * ring.sides[side]
            above = upper * ring.sides[side]
            canvas.box("Metal1", below.left, below.top - ring.sides["top"].height(),
                       below.right, above.bottom + ring.sides["bottom"].height())

    # Tie the first stage's input ring to the substrate ring
    ground = stage_shift * side_centre(ring, "bottom")
    via(canvas, 0, ground.y, "Metal1", "Metal2")
    wire(canvas, "Metal2", 0, ground.y, 0, in_y)

    # Draw the rails and the OUT strip
    top = len(stage_nets) * pitch
    last_band = (len(stage_nets) - 1) * pitch
    rail_top = last_band + coupling_rise + coupling_cap.plate.top
    for sign, name in ((1, "VINP"), (-1, "VINN")):
        left, right = sorted((sign * rail_left, sign * rail_right))
        canvas.box("Metal5", left, 0, right, rail_top)
        canvas.pin("Metal5", name, db.Box(left, 0, right, stage_cap.minus.height()))
    strip = db.Box(cs_left, top, cs_right, top + stage_cap.minus.height())
    canvas.box("Metal5", strip.left, strip.bottom, strip.right, strip.top)
    via(canvas, 0, top + strip_via, "Metal4", "Metal5")
    canvas.pin("Metal5", "OUT", strip)

    # Label GND on the first substrate ring
    bottom_side = stage_shift * ring.sides["bottom"]
    canvas.box("Metal1", bottom_side.left, bottom_side.bottom, bottom_side.right, bottom_side.top)
    canvas.pin("Metal1", "GND", bottom_side)
    return canvas


def snap_middle(left, right):
    return snap_down((left + right) // 2)
