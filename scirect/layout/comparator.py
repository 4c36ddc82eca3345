# Comparator and selector
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit, paths
from .cells import body_ring, isolation
from .centroid import cut
from .draw import Canvas, GRID, grown, nm, rules, snap_down
from .mos import LayoutError, Mos, check_size, column_width, diffusion_row, draw_gates, drain_columns, gate_bar
from .path import path_cell, stack
from .route import pad_half, via, wire

PORTS = ("VOUT", "VREF", "VDRV", "VO", "DRV", "GND")
SELECTOR_PORTS = ("VINP", "VINN", "VOUT", "VREF", "VO", "DRV", "VDRV", "GND")

HV_N = "sg13_hv_nmos"
HV_P = "sg13_hv_pmos"
LV_N = "sg13_lv_nmos"

# Finger W and L of the matched hv groups and of the lv pairs, and L of the hv end dummies, um
MATCHED = (0.3, 80.0)
LV_PAIR = (1.0, 0.35)
DUMMY_L = 1.0

# Spaces in nm: between islands in one ring, between ring outlines (wells, a substrate ring, two buried
# layers), and from the tiers to the bus
ISLAND_GAP = 1000
RING_GAP = 2000
SUBSTRATE_GAP = 1000
BURIED_GAP = 3300
BUS_GAP = 1000

# Space from a row to a dummy on its own island, nm
DUMMY_GAP = 300

# Space from the path to the comparator in the selector, and from both cells to the routes around them, nm
SELECTOR_GAP = 5000
ROUTE_CLEARANCE = 2000


@dataclass
class Strip:
    """One diffusion row: the left net, gate net and right net of every finger, left to right.

    Every finger shares its left column with the finger before it, unless its index is in `breaks`, where a
    new diffusion island starts. `lengths` gives each finger its own L and defaults to `l`. Nets in `local`
    join each of their gates to the column beside it inside the strip and get no stub. A `centred` strip
    has its fingers of L `l` on the group's axis.
    """

    device: str
    w: float
    l: float
    fingers: list
    lengths: list = None
    breaks: tuple = ()
    local: tuple = ()
    centred: bool = False

    def __post_init__(self):
        if not self.fingers:
            raise LayoutError("a strip needs at least one finger")
        if self.lengths is None:
            self.lengths = [self.l] * len(self.fingers)
        if len(self.lengths) != len(self.fingers):
            raise LayoutError(f"a strip of {len(self.fingers)} fingers needs as many lengths, got {len(self.lengths)}")
        if any(not 0 < index < len(self.fingers) for index in self.breaks):
            raise LayoutError(f"a break must fall between two fingers, got {sorted(self.breaks)}")
        for index in range(1, len(self.fingers)):
            right, left = self.fingers[index - 1][2], self.fingers[index][0]
            if index not in self.breaks and right != left:
                raise LayoutError(f"neighbouring fingers share a diffusion column, found {right} beside {left}")
        for net in self.local:
            self.joints(net)

    @property
    def gates(self):
        return [gate for _, gate, _ in self.fingers]

    @property
    def islands(self):
        """Finger indices of every diffusion island, left to right."""
        starts = [0, *sorted(self.breaks), len(self.fingers)]
        return [list(range(first, last)) for first, last in zip(starts, starts[1:])]

    @property
    def columns(self):
        """Nets of the diffusion columns, island by island."""
        nets = []
        for island in self.islands:
            nets += [self.fingers[island[0]][0]] + [self.fingers[index][2] for index in island]
        return nets

    def column(self, index, side):
        """Number of the column left or right of a finger, counted over every island."""
        count = 0
        for island in self.islands:
            if index in island:
                return count + island.index(index) + (side == "right")
            count += len(island) + 1
        raise LayoutError(f"the strip has no finger {index}")

    def joints(self, net):
        """(finger, column number) of every gate on a local net, each with the column of that net beside it.

        Every column of the net must be joined to a gate, or the net would need a stub.
        """
        pairs = []
        for index, (left, gate, right) in enumerate(self.fingers):
            if gate != net:
                continue
            if net not in (left, right):
                raise LayoutError(f"local net {net}: the gate of finger {index} has no column of {net} beside it")
            pairs.append((index, self.column(index, "left" if left == net else "right")))
        if not pairs:
            raise LayoutError(f"local net {net} gates no finger of the strip")
        loose = sorted({number for number, found in enumerate(self.columns) if found == net} -
                       {number for _, number in pairs})
        if loose:
            raise LayoutError(f"local net {net}: column {loose[0]} joins no gate of {net}")
        return pairs


def matched(device, size, fingers, body, dummy=None, local=()):
    """Matched fingers with a dummy at each end, gated by the body, of length `dummy` (the fingers' L if None).

    A dummy shares the end column when that column is on the body. Otherwise it sits on its own island with
    both sides on the body, so that no dummy adds a junction to a drain.
    """
    w, l = size
    dummy = l if dummy is None else dummy
    rows = [(body, body, body), *fingers, (body, body, body)]
    breaks = []
    if fingers[0][0] != body:
        breaks.append(1)
    if fingers[-1][2] != body:
        breaks.append(len(rows) - 1)
    return Strip(device, w, l, rows, [dummy, *[l] * len(fingers), dummy], tuple(breaks), local, True)


@dataclass
class Terminal:
    """Where a stub leaves the device: down from a diffusion column, or up from a gate strap anywhere in low..high.

    Side "inside" marks a local net on its column, for labels only.
    """

    net: str
    x: int
    y: int
    side: str
    low: int
    high: int


@dataclass
class Island:
    """A drawn strip: its terminals, outline, diffusion, Metal1 span, and the x span of its fingers of L `l`
    when it is centred."""

    strip: Strip
    terminals: list
    extent: db.Box
    activ: db.Box
    metal_bottom: int
    metal_top: int
    core: tuple = None

    def moved(self, dx, dy):
        terminals = [Terminal(t.net, t.x + dx, t.y + dy, t.side, t.low + dx, t.high + dx) for t in self.terminals]
        core = None if self.core is None else (self.core[0] + dx, self.core[1] + dx)
        return Island(self.strip, terminals, self.extent.moved(dx, dy), self.activ.moved(dx, dy),
                      self.metal_bottom + dy, self.metal_top + dy, core)


def runs(indices, lengths):
    """Consecutive fingers of one L, as lists of indices."""
    groups = []
    for index in indices:
        if groups and lengths[groups[-1][-1]] == lengths[index]:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def jumper(canvas, column, strap, net):
    """Metal2 from the top of a diffusion column to the near end of a gate strap, each with a Via1.

    Returns the column's terminal for labels.
    """
    r = rules()
    x, _, high = column
    half = r.via // 2
    end = half + r.mx_via_end
    y_column = high - r.m1_via_end - half
    y_strap = strap.bottom + snap_down(strap.height() // 2)
    if x < strap.left:
        x_strap = strap.left + r.m1_via_end + half
    else:
        x_strap = strap.right - r.m1_via_end - half
    width = track_width() // 2
    cut(canvas, "Via1", x, y_column)
    cut(canvas, "Via1", x_strap, y_strap)
    canvas.box("Metal2", x - width, y_column - end, x + width, y_strap + width)
    canvas.box("Metal2", min(x, x_strap) - end, y_strap - width, max(x, x_strap) + end, y_strap + width)
    return Terminal(net, x, y_column, "inside", x, x)


def draw_strip(canvas, strip, x0=0, y0=0):
    """Diffusion, gates, one gate strap per finger and Metal1 on every diffusion column, island by island.

    Fingers of different L are drawn as runs whose end columns coincide, and the shapes are merged into the
    canvas, so that a shared column is drawn once.
    """
    r = rules()
    device = check_size(strip.device, strip.w, strip.l, 1)
    for length in set(strip.lengths):
        check_size(strip.device, strip.w, length, 1)
    half = column_width() // 2
    scratch = scratch_canvas()
    start = r.activ_cont + r.cont // 2
    activ = db.Box()
    extent = db.Box()
    terminals, straps, columns, spans = [], [], [], []
    x = x0
    for island in strip.islands:
        for number, run in enumerate(runs(island, strip.lengths)):
            row = diffusion_row(scratch, nm(strip.w), nm(strip.lengths[run[0]]), len(run) + 1, x, y0)
            draw_gates(scratch, row, range(len(run)))
            activ += row.activ

            # Gate straps
            for offset, index in enumerate(run):
                strap, bar = gate_bar(scratch, row, offset, offset)
                straps.append(strap)
                extent += strap
                extent += db.Box(bar.left, y0 + row.gate_bottom, bar.right, bar.top)
                if strip.lengths[index] == strip.l:
                    left = x + row.gate_left(offset)
                    spans.append((left, left + row.length))
                if strip.gates[index] in strip.local:
                    continue
                low, high = strap.left + half, strap.right - half
                middle = low + snap_down((high - low) // 2)
                terminals.append(Terminal(strip.gates[index], middle, strap.top, "above", low, high))

            # Diffusion columns, the first one only at the start of an island
            drain_columns(scratch, row, range(len(run) + 1))
            nets = [strip.fingers[run[0]][0]] + [strip.fingers[index][2] for index in run]
            for place, ((centre, low, high), net) in enumerate(zip(row.columns, nets)):
                if number and not place:
                    continue
                columns.append((x + centre, y0 + low, y0 + high))
                extent += db.Box(x + centre - half, y0 + low, x + centre + half, y0 + high)
                if net not in strip.local:
                    terminals.append(Terminal(net, x + centre, y0 + low, "below", x + centre, x + centre))
            x += row.columns[-1][0] - start
        x = activ.right + DUMMY_GAP

    # Join the local nets
    for net in strip.local:
        for index, number in strip.joints(net):
            terminals.append(jumper(scratch, columns[number], straps[index], net))

    # Draw the implant over every island in one piece
    if device.polarity == "p":
        enclose = r.psd_pgate_thick if device.thick_oxide else r.psd_pgate
        select = grown(activ, r.psd_nwell_activ, enclose)
        scratch.box("pSD", select.left, select.bottom, select.right, select.top)
        extent += select
    extent += activ

    # Merge into the canvas
    for index in scratch.layout.layer_indexes():
        shapes = db.Region(scratch.cell.shapes(index)).merged()
        if not shapes.is_empty():
            canvas.cell.shapes(canvas.layout.layer(scratch.layout.get_info(index))).insert(shapes)

    metal_bottom = min(low for _, low, _ in columns)
    metal_top = max(strap.top for strap in straps)
    core = None
    if strip.centred:
        core = (min(left for left, _ in spans), max(right for _, right in spans))
    return Island(strip, terminals, extent, activ, metal_bottom, metal_top, core)


def scratch_canvas(name="scratch"):
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, name)


def measure(strip):
    """The island of a strip drawn at the origin, to place it before it is drawn."""
    return draw_strip(scratch_canvas(), strip)


@dataclass
class Group:
    """Islands in one ring, per band of their tier, left to right, with the centred strips of every band on
    the group's axis.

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


def ring_gap(first, second):
    """Space between the outlines of two groups of these kinds, in nm."""
    if first == second == "isolated":
        return BURIED_GAP
    if "substrate" in (first, second):
        return SUBSTRATE_GAP
    return RING_GAP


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
    """A drawn tier: its outline, the Metal2 tracks that the bus picks up, and the placed islands of every
    group, band by band."""

    outline: db.Box
    tracks: list = field(default_factory=list)
    groups: list = field(default_factory=list)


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


def anchor(row):
    """Middle of the centred fingers of a band's islands, or of its first island when none is centred."""
    cores = [island.core for island in row if island.core is not None]
    if cores:
        return (min(low for low, _ in cores) + max(high for _, high in cores)) // 2
    return row[0].extent.center().x if row else 0


def band_terminals(islands, index, side):
    return [t for group in islands for island in group[index] for t in island.terminals if t.side == side]


def draw_tier(canvas, groups, x_left, y_bottom):
    """Groups side by side, each band's islands level, with a channel of Metal2 tracks below, between and
    above the bands, and every group's rings around its islands and channels.

    Every track runs left, past the outline, to the bus. Returns the tier with its outline, tracks and islands.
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

    # Line up the islands of every band
    lined = []
    for group in measured:
        rows = []
        for band in group:
            row = []
            for island in band:
                dx = 0 if not row else row[-1].extent.right + ISLAND_GAP - island.extent.left
                row.append(island.moved(dx - dx % GRID, 0))
            rows.append((row, anchor(row)))
        lined.append(rows)

    # Place the groups left to right, every band's anchor on the group's axis
    margins = [ring_margin(group) for group in groups]
    placed, spans = [], []
    previous = None
    for group, rows, margin in zip(groups, lined, margins):
        reach_left = max(middle - row[0].extent.left for row, middle in rows if row)
        if previous is None:
            left = x_left + margin
        else:
            left = previous[0] + ring_gap(previous[1], group.kind) + margin
        axis = left + reach_left
        axis -= axis % GRID
        low, high = axis - reach_left, axis
        positions = []
        for index, (row, middle) in enumerate(rows):
            dx = axis - middle
            dx -= dx % GRID
            dy = y_bottom + origins[index]
            shifted = [island.moved(dx, dy) for island in row]
            for island in shifted:
                low, high = min(low, island.extent.left), max(high, island.extent.right)
            positions.append(shifted)
        placed.append(positions)
        spans.append((low, high))
        previous = (high + margin, group.kind)

    # Draw the islands
    for group, positions in zip(measured, placed):
        for band, row in zip(group, positions):
            for island, moved in zip(band, row):
                dx = moved.extent.left - island.extent.left
                dy = moved.metal_bottom - island.metal_bottom
                draw_strip(canvas, island.strip, dx, dy)

    # Draw the stubs and tracks of every channel
    tier = Tier(db.Box(), groups=placed)
    width = column_width()
    for index, nets in enumerate(channels):
        level = {net: y_bottom + y for net, y in levels[index].items()}
        risers = band_terminals(placed, index - 1, "above") if index > 0 else []
        droppers = band_terminals(placed, index, "below") if index < count else []
        rights = {}
        for terminal, (x, bottom, top) in place_stubs(index, level, risers, droppers):
            canvas.box("Metal1", x - width // 2, bottom, x + width // 2, top)
            cut(canvas, "Via1", x, level[terminal.net])
            rights[terminal.net] = max(rights.get(terminal.net, x), x)
        tier.tracks += [Track(net, level[net], rights[net]) for net in nets]

    # Draw the rings, with a via wherever a track of a ring's net crosses the ring's left side
    outline = db.Box()
    for group, positions, (low, high), margin in zip(groups, placed, spans, margins):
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
    below = []
    for groups in tiers:
        if below:
            y += max(ring_gap(lower.kind, upper.kind) for lower in below for upper in groups)
        margin = max(ring_margin(group) for group in groups)
        tier = draw_tier(canvas, groups, x_left, y + margin)
        drawn.append(tier)
        y = tier.outline.top
        below = groups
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
    """The comparator's tiers, bottom to top: the hv nMOS mirror on the substrate, then the lv pairs, the
    driver, the clamp and MP1, then the pMOS on VOUT."""
    # Mirror of MN5: MN8 and MN5 on one source, and MN9 above MN5
    mirror = [
        [matched(HV_N, MATCHED, [("b3", "b3", "GND"), ("GND", "a3", "a3")], "GND", DUMMY_L)],
        [matched(HV_N, MATCHED, [("GND", "a3", "VO")], "GND", DUMMY_L)],
    ]

    # Hysteresis: two fingers of MN7 below the mirror with MN6, and one left of MN9
    mirror.insert(0, [matched(HV_N, MATCHED, [("h", "a3", "VO"), ("VO", "a3", "h")], "GND", DUMMY_L),
                      Strip(HV_N, 1.0, 0.45, [("GND", "DRV", "h")])])
    mirror[-1].insert(0, matched(HV_N, MATCHED, [("VO", "a3", "h")], "GND", DUMMY_L))

    # The lv pairs in their isolated p-wells, the driver and the clamp, and MP1 on VREF below MP2
    clamp = Strip(HV_N, 0.3, 1.0, [("VO", "VO", "c1"), ("c1", "c1", "c2"), ("c2", "c2", "GND")], local=("c1", "c2"))
    middle = [
        Group("isolated", LV_N, "a3", [[matched(LV_N, LV_PAIR, [("a3", "a2", "a2"), ("a2", "a1", "a1")], "a3",
                                                local=("a2",))]], ring_net="a1"),
        Group("isolated", LV_N, "b3", [[matched(LV_N, LV_PAIR, [("b3", "b2", "b2"), ("b2", "b1", "b1")], "b3",
                                                local=("b2",))]], ring_net="b1"),
        Group("well", HV_P, "VDRV", [[Strip(HV_P, 0.3, 3.0, [("VDRV", "VO", "DRV")])]]),
        Group("substrate", HV_N, "GND", [[Strip(HV_N, 3.0, 0.45, [("GND", "VO", "DRV")]), clamp]]),
        Group("well", HV_P, "VREF", [[matched(HV_P, MATCHED, [("VREF", "a1", "a1")], "VREF", DUMMY_L)]]),
    ]

    # MP2 between the two rows of MP4
    pull_up = matched(HV_P, MATCHED, [("VOUT", "b1", "VO"), ("VO", "b1", "VOUT")], "VOUT", DUMMY_L)
    upper = [[pull_up], [matched(HV_P, MATCHED, [("VOUT", "b1", "b1")], "VOUT", DUMMY_L)], [pull_up]]
    return [[Group("substrate", HV_N, "GND", mirror)], middle, [Group("well", HV_P, "VOUT", upper)]]


# The picture doc/comparator.png is floorplan.draw (scripts/floorplan.py) of build/gds/comparator.gds, with
# Metal3.text added to the shown layers and a size of 1600 x 360 pixels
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
