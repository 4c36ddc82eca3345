# Comparator and selector
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit, paths
from .cells import body_ring, isolation
from .centroid import cut
from .draw import Canvas, GRID, grown, nm, rules, snap_down
from .mos import LayoutError, Mos, check_size, column_width, diffusion_row, draw_gates, drain_columns, gate_bar, implant
from .path import path_cell, stack
from .route import pad_half, via, wire

PORTS = ("VOUT", "VREF", "VDRV", "VO", "DRV", "GND")
SELECTOR_PORTS = ("VINP", "VINN", "VOUT", "VREF", "VO", "DRV", "VDRV", "GND")

HV_N = "sg13_hv_nmos"
HV_P = "sg13_hv_pmos"
LV_N = "sg13_lv_nmos"

# Finger W and L of the matched hv groups and of the lv pairs, um
MATCHED = (0.3, 80.0)
LV_PAIR = (1.0, 0.35)

# Spaces in nm: between islands in one ring, between ring outlines and tiers, and from the tiers to the bus
ISLAND_GAP = 1000
RING_GAP = 2000
BURIED_GAP = 3300
BUS_GAP = 1000

# Space from the path to the comparator in the selector, and from both cells to the routes around them, nm
SELECTOR_GAP = 5000
ROUTE_CLEARANCE = 2000


@dataclass
class Strip:
    """One diffusion row: the left net, gate net and right net of every finger, left to right."""

    device: str
    w: float
    l: float
    fingers: list

    def __post_init__(self):
        if not self.fingers:
            raise LayoutError("a strip needs at least one finger")
        for (_, _, right), (left, _, _) in zip(self.fingers, self.fingers[1:]):
            if right != left:
                raise LayoutError(f"neighbouring fingers share a diffusion column, found {right} beside {left}")

    @property
    def gates(self):
        return [gate for _, gate, _ in self.fingers]

    @property
    def columns(self):
        return [self.fingers[0][0]] + [right for _, _, right in self.fingers]


def matched(device, size, fingers, body):
    """A strip with a dummy at each end, its gate on the body and both its diffusions on the net beside it."""
    left, right = fingers[0][0], fingers[-1][2]
    return Strip(device, *size, [(left, body, left), *fingers, (right, body, right)])


@dataclass
class Terminal:
    """Where a stub leaves the device: down from a diffusion column, or up from a gate strap anywhere in low..high."""

    net: str
    x: int
    y: int
    side: str
    low: int
    high: int


@dataclass
class Island:
    strip: Strip
    terminals: list
    extent: db.Box
    activ: db.Box
    metal_bottom: int
    metal_top: int

    def moved(self, dx, dy):
        terminals = [Terminal(t.net, t.x + dx, t.y + dy, t.side, t.low + dx, t.high + dx) for t in self.terminals]
        return Island(self.strip, terminals, self.extent.moved(dx, dy), self.activ.moved(dx, dy),
                      self.metal_bottom + dy, self.metal_top + dy)


def draw_strip(canvas, strip, x0=0, y0=0):
    """Diffusion, gates, one gate strap per finger and Metal1 on every diffusion column."""
    r = rules()
    device = check_size(strip.device, strip.w, strip.l, 1)
    count = len(strip.fingers)
    row = diffusion_row(canvas, nm(strip.w), nm(strip.l), count + 1, x0, y0)
    draw_gates(canvas, row, range(count))
    half = column_width() // 2
    extent = db.Box(row.activ)
    terminals = []

    # Gate straps
    for index, net in enumerate(strip.gates):
        strap, bar = gate_bar(canvas, row, index, index)
        extent += strap
        extent += db.Box(bar.left, y0 + row.gate_bottom, bar.right, bar.top)
        low, high = strap.left + half, strap.right - half
        middle = low + snap_down((high - low) // 2)
        terminals.append(Terminal(net, middle, strap.top, "above", low, high))

    # Diffusion columns
    drain_columns(canvas, row, range(count + 1))
    for (centre, low, high), net in zip(row.columns, strip.columns):
        x = x0 + centre
        terminals.append(Terminal(net, x, y0 + low, "below", x, x))
        extent += db.Box(x - half, y0 + low, x + half, y0 + high)

    implant(canvas, device, row)
    if device.polarity == "p":
        enclose = r.psd_pgate_thick if device.thick_oxide else r.psd_pgate
        extent += grown(row.activ, r.psd_nwell_activ, enclose)
    metal_bottom = min(t.y for t in terminals if t.side == "below")
    metal_top = max(t.y for t in terminals if t.side == "above")
    return Island(strip, terminals, extent, row.activ, metal_bottom, metal_top)


def scratch_canvas(name="scratch"):
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, name)


def measure(strip):
    """The island of a strip drawn at the origin, to place it before it is drawn."""
    return draw_strip(scratch_canvas(), strip)


@dataclass
class Group:
    """Islands in one ring, per band of their tier, the first island of each band centred on the group's axis.

    kind "substrate" is a p+ ring on the substrate net, "well" an NWell with its n+ ring, and "isolated"
    a p-well on `net` with its p+ ring, isolated by nBuLay and an NWell ring on `ring_net`.
    """

    kind: str
    device: str
    net: str
    bands: list
    ring_net: str = None


def draw_ring(canvas, group, content, activ):
    """The group's rings around `content`, each with its net."""
    device = kit.device(group.device)
    if group.kind == "isolated":
        if device.polarity != "n" or device.thick_oxide:
            raise LayoutError(f"an isolated p-well holds lv nMOS only, got {group.device}")
        iso = isolation(canvas, content)
        return [(group.net, iso.pwell_ring), (group.ring_net, iso.nwell_ring)]
    wanted = {"substrate": "n", "well": "p"}.get(group.kind)
    if wanted is None:
        raise LayoutError(f"ring kind must be substrate, well or isolated, got {group.kind!r}")
    if device.polarity != wanted:
        raise LayoutError(f"a {group.kind} ring holds {'nMOS' if wanted == 'n' else 'pMOS'}, got {group.device}")
    mos = Mos(device=device, w=0, l=0, nf=0, activ=activ, extent=content)
    return [(group.net, body_ring(canvas, mos))]


def ring_margin(group):
    """How far the group's rings, wells and implants reach past its content, in nm."""
    canvas = scratch_canvas()
    content = db.Box(0, 0, 10000, 10000)
    draw_ring(canvas, group, content, grown(content, -1000))
    outline = canvas.cell.bbox()
    return max(content.left - outline.left, outline.right - content.right,
               content.bottom - outline.bottom, outline.top - content.top)


def track_width():
    return rules().mx_width


def track_pitch():
    return track_width() + rules().mx_space


def reach():
    """How far a wire runs past the centre of the last via on it, so that it encloses the via's end."""
    r = rules()
    return r.via // 2 + max(r.m1_via_end, r.mx_via_end)


@dataclass
class Track:
    net: str
    y: int
    right: int


@dataclass
class Tier:
    """A drawn tier: its outline and the Metal2 tracks that the bus picks up."""

    outline: db.Box
    tracks: list = field(default_factory=list)


def channel_order(below, above):
    """Track nets of a channel, bottom to top: nets of the band below only, shared nets, nets of the band above only.

    Stubs rise from the band below and drop from the band above, so that in this order a rising and a
    dropping stub of different nets overlap in y only when both end on shared tracks.
    """
    lower, upper = set(below), set(above)
    return sorted(lower - upper) + sorted(lower & upper) + sorted(upper - lower)


def place_stubs(channel, levels, risers, droppers):
    """The x of every stub of one channel and its Metal1 from bottom to top.

    A gate stub that would meet another stub moves along its strap, first onto a stub of its own net.
    """
    r = rules()
    space = column_width() + r.m1_space
    end = reach()
    placed = []

    def span(terminal, x):
        level = levels[terminal.net]
        if terminal.side == "above":
            return x, terminal.y, level + end
        return x, level - end, terminal.y

    def clear(terminal, x):
        _, bottom, top = span(terminal, x)
        for other, (other_x, other_bottom, other_top) in placed:
            if other.net == terminal.net:
                if other_x != x and abs(other_x - x) < space:
                    return False
            elif abs(other_x - x) < space and bottom < other_top + r.m1_space and other_bottom < top + r.m1_space:
                return False
        return True

    for terminal in droppers:
        if not clear(terminal, terminal.x):
            raise LayoutError(f"channel {channel}: diffusion stubs of {terminal.net} at {terminal.x} nm collide")
        placed.append((terminal, span(terminal, terminal.x)))
    for terminal in risers:
        shared = [x for other, (x, _, _) in placed if other.net == terminal.net and terminal.low <= x <= terminal.high]
        steps = sorted(range(terminal.low, terminal.high + 1, 20 * GRID), key=lambda x: abs(x - terminal.x))
        for x in [terminal.x, *shared, *steps]:
            if clear(terminal, x):
                placed.append((terminal, span(terminal, x)))
                break
        else:
            raise LayoutError(f"channel {channel}: no room for the gate stub of {terminal.net} at {terminal.x} nm")
    return placed


def band_terminals(islands, index, side):
    return [t for group in islands for island in group[index] for t in island.terminals if t.side == side]


def draw_tier(canvas, groups, x_left, y_bottom):
    """Groups side by side, each band's islands level, with a channel of Metal2 tracks below, between and
    above the bands, and every group's rings around its islands and channels.

    Every track runs left, past the outline, to the bus. Returns the tier's outline and tracks.
    """
    r = rules()
    count = len(groups[0].bands)
    if any(len(group.bands) != count for group in groups):
        raise LayoutError("every group of a tier needs the same number of bands")
    pitch = track_pitch()
    end = reach()

    # Measure every island and the Metal1 of every band
    measured = [[[measure(strip) for strip in band] for band in group.bands] for group in groups]
    bands = []
    for index in range(count):
        islands = [island for group in measured for island in group[index]]
        if not islands:
            raise LayoutError(f"band {index} of a tier holds no island")
        bands.append((min(island.metal_bottom for island in islands), max(island.metal_top for island in islands)))

    # Order the tracks of every channel
    channels = []
    for index in range(count + 1):
        below = band_terminals(measured, index - 1, "above") if index > 0 else []
        above = band_terminals(measured, index, "below") if index < count else []
        channels.append(channel_order([t.net for t in below], [t.net for t in above]))

    # Stack channels and bands from the lowest Metal1
    levels, origins = [], []
    cursor = 0
    for index, nets in enumerate(channels):
        levels.append({net: cursor + end + number * pitch for number, net in enumerate(nets)})
        top = cursor + (len(nets) - 1) * pitch + 2 * end
        if index == count:
            height = top
            break
        origin = top + r.m1_space - bands[index][0]
        origins.append(origin)
        cursor = origin + bands[index][1] + r.m1_space

    # Place the groups left to right, each band's first island centred on the group's axis
    margins = [ring_margin(group) for group in groups]
    placed, spans = [], []
    previous = None
    for group, islands, margin in zip(groups, measured, margins):
        half_width = max(band[0].extent.width() // 2 for band in islands if band)
        if previous is None:
            left = x_left + margin
        else:
            gap = BURIED_GAP if previous[1] == "isolated" and group.kind == "isolated" else RING_GAP
            left = previous[0] + gap + margin
        axis = left + half_width
        axis -= axis % GRID
        low, high = axis - half_width, axis + half_width
        positions = []
        for index, band in enumerate(islands):
            row = []
            for number, island in enumerate(band):
                if number == 0:
                    dx = axis - (island.extent.left + island.extent.width() // 2)
                else:
                    dx = row[-1][2].extent.right + ISLAND_GAP - island.extent.left
                dx -= dx % GRID
                dy = y_bottom + origins[index]
                row.append((dx, dy, island.moved(dx, dy)))
                low, high = min(low, row[-1][2].extent.left), max(high, row[-1][2].extent.right)
            positions.append(row)
        placed.append(positions)
        spans.append((low, high))
        previous = (high + margin, group.kind)

    # Draw the islands
    for positions in placed:
        for row in positions:
            for dx, dy, island in row:
                draw_strip(canvas, island.strip, dx, dy)

    # Draw the stubs and tracks of every channel
    tier = Tier(db.Box())
    width = column_width()
    moved = [[[island for _, _, island in row] for row in positions] for positions in placed]
    for index, nets in enumerate(channels):
        level = {net: y_bottom + y for net, y in levels[index].items()}
        risers = band_terminals(moved, index - 1, "above") if index > 0 else []
        droppers = band_terminals(moved, index, "below") if index < count else []
        rights = {}
        for terminal, (x, bottom, top) in place_stubs(index, level, risers, droppers):
            canvas.box("Metal1", x - width // 2, bottom, x + width // 2, top)
            cut(canvas, "Via1", x, level[terminal.net])
            rights[terminal.net] = max(rights.get(terminal.net, x), x)
        tier.tracks += [Track(net, level[net], rights[net]) for net in nets]

    # Draw the rings, with a via wherever a track of a ring's net crosses the ring's left side
    outline = db.Box()
    for group, positions, (low, high), margin in zip(groups, moved, spans, margins):
        content = db.Box(low, y_bottom, high, y_bottom + height)
        activ = db.Box()
        for row in positions:
            for island in row:
                activ += island.activ
                content += island.extent
        for net, ring in draw_ring(canvas, group, content, activ):
            side = ring.sides["left"]
            x = side.left + snap_down(side.width() // 2)
            crossing = [track for track in tier.tracks if track.net == net and track.right > side.right]
            if not crossing:
                raise LayoutError(f"no track of {net} crosses the left side of its ring")
            for track in crossing:
                cut(canvas, "Via1", x, track.y)
        outline += grown(content, margin)
    tier.outline = outline
    return tier


def draw_tiers(canvas, tiers, x_left=0, y_bottom=0):
    """Tiers stacked bottom to top, their outlines left-aligned at x_left."""
    drawn = []
    y = y_bottom
    for groups in tiers:
        margin = max(ring_margin(group) for group in groups)
        tier = draw_tier(canvas, groups, x_left, y + margin)
        drawn.append(tier)
        y = tier.outline.top + RING_GAP
    return drawn


def draw_bus(canvas, tiers, ports):
    """One Metal3 line per net left of the tiers, ports first, each track run to its line and joined by a Via2.

    Returns the line of every net.
    """
    r = rules()
    tracks = [track for tier in tiers for track in tier.tracks]
    used = {track.net for track in tracks}
    missing = [port for port in ports if port not in used]
    if missing:
        raise LayoutError(f"no device reaches the port{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    nets = list(ports) + sorted(used - set(ports))
    left = min(tier.outline.left for tier in tiers)
    half = track_width() // 2
    end = reach()
    shortest = -(-r.mx_area // track_width())
    lines = {}
    for number, net in enumerate(nets):
        x = left - BUS_GAP - end - number * track_pitch()
        x -= x % GRID
        ys = [track.y for track in tracks if track.net == net]
        bottom, top = min(ys) - end, max(ys) + end
        if top - bottom < shortest:
            top = bottom + shortest + (-shortest % GRID)
        for track in tracks:
            if track.net == net:
                canvas.box("Metal2", x - end, track.y - half, track.right + end, track.y + half)
                cut(canvas, "Via2", x, track.y)
        lines[net] = canvas.box("Metal3", x - half, bottom, x + half, top)
    return lines


def comparator_tiers():
    """The comparator's tiers, bottom to top: the hv nMOS on the substrate, then MP1, the driver's pMOS and
    the two lv pairs, then the pMOS on VOUT."""
    # Mirror of MN5: MN5 with MN8, then MN9 with the clamp and the driver's nMOS
    clamp = Strip(HV_N, 0.3, 1.0, [("VO", "VO", "c1"), ("c1", "c1", "c2"), ("c2", "c2", "GND")])
    driver_n = Strip(HV_N, 3.0, 0.45, [("GND", "VO", "DRV")])
    mirror = [
        [matched(HV_N, MATCHED, [("a3", "a3", "GND"), ("GND", "b3", "b3")], "GND")],
        [matched(HV_N, MATCHED, [("VO", "a3", "GND")], "GND"), clamp, driver_n],
    ]

    # Hysteresis: MN7 in a row below and a row above the mirror, MN6 beside its single finger
    mirror.insert(0, [matched(HV_N, MATCHED, [("h", "a3", "VO"), ("VO", "a3", "h")], "GND")])
    mirror.append([matched(HV_N, MATCHED, [("h", "a3", "VO")], "GND"), Strip(HV_N, 1.0, 0.45, [("GND", "DRV", "h")])])

    # MP1 on VREF, the driver's pMOS on VDRV, and the lv pairs in their isolated p-wells
    middle = [
        Group("well", HV_P, "VREF", [[matched(HV_P, MATCHED, [("a1", "a1", "VREF")], "VREF")]]),
        Group("well", HV_P, "VDRV", [[Strip(HV_P, 0.3, 3.0, [("VDRV", "VO", "DRV")])]]),
        Group("isolated", LV_N, "a3", [[matched(LV_N, LV_PAIR, [("a3", "a2", "a2"), ("a2", "a1", "a1")], "a3")]],
              ring_net="a1"),
        Group("isolated", LV_N, "b3", [[matched(LV_N, LV_PAIR, [("b3", "b2", "b2"), ("b2", "b1", "b1")], "b3")]],
              ring_net="b1"),
    ]

    # MP2 between the two rows of MP4
    pull_up = matched(HV_P, MATCHED, [("VOUT", "b1", "VO"), ("VO", "b1", "VOUT")], "VOUT")
    upper = [[pull_up], [matched(HV_P, MATCHED, [("b1", "b1", "VOUT")], "VOUT")], [pull_up]]
    return [[Group("substrate", HV_N, "GND", mirror)], middle, [Group("well", HV_P, "VOUT", upper)]]


def comparator_cell(layout, name="comparator"):
    """The comparator with every port labelled on its bus line."""
    canvas = Canvas(layout, name)
    tiers = draw_tiers(canvas, comparator_tiers())
    lines = draw_bus(canvas, tiers, PORTS)
    for port in PORTS:
        canvas.pin("Metal3", port, lines[port])
    return canvas


def selector_cell(layout, name="selector", path_name="path_ref"):
    """The REF path with the comparator beside it, OUT on the comparator's VREF and the two grounds joined."""
    canvas = Canvas(layout, name)
    reference = path_cell(layout, paths.path(path_name))
    compare = comparator_cell(layout)
    r = rules()

    # Place the comparator right of the path, bottoms level
    path_box = reference.cell.bbox()
    compare_box = compare.cell.bbox()
    shift = path_box.right + SELECTOR_GAP - compare_box.left
    shift -= shift % GRID
    place = db.Trans(shift, path_box.bottom - compare_box.bottom)
    canvas.cell.insert(db.CellInstArray(reference.cell.cell_index(), db.Trans()))
    canvas.cell.insert(db.CellInstArray(compare.cell.cell_index(), place))
    lines = {port: place * box for port, [(_, box)] in compare.ports.items()}

    # Run OUT up above both cells, across on Metal5 and down on Metal3 into the VREF line
    _, out = reference.ports["OUT"][0]
    vref = lines["VREF"]
    x_out = snap_down(out.center().x)
    x_ref = snap_down(vref.center().x)
    y_route = max(path_box.top, (place * compare_box).top) + ROUTE_CLEARANCE
    width = 2 * pad_half("Metal5") + 2 * GRID
    route = wire(canvas, "Metal5", x_out, y_route, x_ref, y_route, width)
    wire(canvas, "Metal5", x_out, out.top - width, x_out, y_route, width)
    stack(canvas, x_ref, y_route, "Metal3", "Metal5")
    wire(canvas, "Metal3", x_ref, vref.top - reach(), x_ref, y_route, track_width())

    # Join the path's substrate ring to the comparator's GND line below both cells
    _, ground = reference.ports["GND"][0]
    line = lines["GND"]
    x_ground = snap_down(ground.right - pad_half("Metal1") - r.m1_space)
    x_line = snap_down(line.center().x)
    y_ground = min(path_box.bottom, (place * compare_box).bottom) - ROUTE_CLEARANCE
    wire(canvas, "Metal1", x_ground, y_ground, x_ground, ground.top - pad_half("Metal1"))
    via(canvas, x_ground, y_ground, "Metal1", "Metal2")
    bridge = wire(canvas, "Metal2", x_ground, y_ground, x_line, y_ground)
    via(canvas, x_line, y_ground, "Metal2", "Metal3")
    wire(canvas, "Metal3", x_line, y_ground, x_line, line.bottom + reach(), track_width())

    # Label every port on a shape of the top cell
    found = {"VREF": ("Metal5", route), "GND": ("Metal2", bridge)}
    for port in ("VINP", "VINN"):
        found[port] = reference.ports[port][0]
    for port in ("VOUT", "VO", "DRV", "VDRV"):
        found[port] = ("Metal3", lines[port])
    for port in SELECTOR_PORTS:
        metal, box = found[port]
        canvas.box(metal, box.left, box.bottom, box.right, box.top)
        canvas.pin(metal, port, box)
    return canvas
