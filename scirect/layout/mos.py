# Multi-finger MOS
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from .draw import GRID, nm, rules, snap_down, snap_up


class LayoutError(ValueError):
    pass


@dataclass
class Mos:
    """A drawn multi-finger transistor and the boxes that cells above connect to.

    Sources sit on the even diffusion columns and drains on the odd ones. Gates are
    joined by a poly bar at the top, sources by a Metal1 strap at the bottom and
    drains by a Metal2 strap across the middle of the fingers.
    """

    device: kit.Device
    w: float
    l: float
    nf: int
    ports: dict = field(default_factory=dict)
    activ: db.Box = None
    gates: list = field(default_factory=list)
    extent: db.Box = None


@dataclass
class Row:
    """One diffusion row of equal fingers, in nm relative to its origin (x0, y0).

    `columns` holds each diffusion column as (centre, Metal1 bottom, Metal1 top).
    """

    x0: int
    y0: int
    finger: int
    length: int
    cont_gate: int
    landing: int
    centres: list
    columns: list
    activ_bottom: int
    activ_top: int
    activ_right: int

    def put(self, canvas, layer, x1, y1, x2, y2):
        return canvas.box(layer, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)

    @property
    def activ(self):
        return db.Box(self.x0, self.y0 + self.activ_bottom, self.x0 + self.activ_right, self.y0 + self.activ_top)

    def gate_left(self, index):
        return self.centres[index] + rules().cont // 2 + self.cont_gate

    @property
    def gate_bottom(self):
        return self.activ_bottom - rules().poly_endcap

    @property
    def column_top(self):
        return max(high for _, _, high in self.columns)

    @property
    def column_bottom(self):
        return min(low for _, low, _ in self.columns)

    @property
    def gate_cut_bottom(self):
        r = rules()
        return max(self.activ_top + r.polycont_activ, self.column_top + r.m1_space + r.m1_cont_end)

    @property
    def bar_bottom(self):
        return self.gate_cut_bottom - rules().poly_cont

    @property
    def bar_top(self):
        r = rules()
        return self.gate_cut_bottom + r.cont + r.poly_cont

    @property
    def source_top(self):
        return min(self.column_bottom, self.gate_bottom) - rules().m1_space

    @property
    def source_bottom(self):
        r = rules()
        return self.source_top - (r.cont + 2 * r.m1_cont_end)


def check_size(device_name, w, l, nf, kit_name=kit.KIT_NAME):
    device = kit.device(device_name, kit_name)
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise LayoutError(f"nf must be a whole number of at least 1, got {nf!r}")
    if not w > 0 or not l > 0:
        raise LayoutError(f"W and L must be positive, got W={w} L={l}")
    finger = w / nf
    if finger < device.min_finger_width - 1e-9:
        raise LayoutError(
            f"finger width {finger:.4f} um of {device.name} is below the kit's minimum "
            f"{device.min_finger_width} um (W={w} um, nf={nf})"
        )
    if l < device.min_length - 1e-9:
        raise LayoutError(f"L={l} um of {device.name} is below the kit's minimum {device.min_length} um")
    if not kit.on_grid(finger) or not kit.on_grid(l):
        raise LayoutError(f"finger width {finger} um and L {l} um must lie on the {kit.grid()} um grid")
    return device


def widen(left, right, height, area):
    """Stretch a strap sideways, both ways, until it meets the minimum area."""
    short = snap_up(-(-area // height)) - (right - left)
    if short > 0:
        step = snap_up(-(-short // 2))
        left, right = left - step, right + step
    return left, right


def diffusion_row(canvas, finger, length, count, x0=0, y0=0):
    """Draw the diffusion and contacts of `count` columns; Metal1 is left to the caller."""
    r = rules()

    # Diffusion columns
    landing = r.cont + 2 * r.activ_cont
    narrow = finger < landing
    cont_gate = max(r.cont_gate, r.activ_cont + r.poly_activ) if narrow else r.cont_gate
    pitch = length + 2 * cont_gate + r.cont
    centres = [r.activ_cont + r.cont // 2 + k * pitch for k in range(count)]
    activ_right = centres[-1] + r.cont // 2 + r.activ_cont
    middle = snap_down(finger // 2)
    if narrow:
        activ_bottom = min(0, middle - landing // 2)
        activ_top = max(finger, middle + landing // 2)
    else:
        activ_bottom, activ_top = 0, finger
    row = Row(x0, y0, finger, length, cont_gate, landing, centres, [], activ_bottom, activ_top, activ_right)

    row.put(canvas, "Activ", 0, 0, activ_right, finger)
    if narrow:
        for centre in centres:
            row.put(canvas, "Activ", centre - landing // 2, middle - landing // 2,
                    centre + landing // 2, middle + landing // 2)

    # Contacts and Metal1 column extents
    column_height_min = max(r.via + 2 * r.m1_via_end, snap_up(r.m1_area // column_width()))
    for centre in centres:
        if narrow:
            cut_bottom, cut_top = middle - r.cont // 2, middle + r.cont // 2
        else:
            cut_bottom, cut_top = r.activ_cont, finger - r.activ_cont
        cuts = canvas.cuts(
            "Cont", r.cont, r.cont_space,
            x0 + centre - r.cont // 2, y0 + cut_bottom, x0 + centre + r.cont // 2, y0 + cut_top,
        )
        low = min(box.bottom for box in cuts) - y0 - r.m1_cont_end
        high = max(box.top for box in cuts) - y0 + r.m1_cont_end
        if high - low < column_height_min:
            grow = column_height_min - (high - low)
            low -= snap_down(grow // 2) + GRID
            high += snap_down(grow // 2) + GRID
        row.columns.append((centre, low, high))
    return row


def column_width():
    r = rules()
    return r.via + 2 * r.m1_via


def draw_gates(canvas, row, indices):
    """Poly fingers from below the diffusion up to the gate bar, in absolute nm."""
    gates = []
    for index in indices:
        left = row.gate_left(index)
        row.put(canvas, "GatPoly", left, row.gate_bottom, left + row.length, row.bar_top)
        gates.append(db.Box(row.x0 + left, row.y0, row.x0 + left + row.length, row.y0 + row.finger))
    return gates


def gate_bar(canvas, row, first, last):
    """Poly bar over gates `first` to `last` with its contacts and Metal1 strap.

    Returns the strap and the bar, in absolute nm.
    """
    r = rules()
    first_left = row.gate_left(first)
    last_right = row.gate_left(last) + row.length
    bar_left = min(first_left, (first_left + row.length // 2) - row.landing // 2)
    bar_right = max(last_right, (last_right - row.length // 2) + row.landing // 2)
    bar_left, bar_right = snap_down(bar_left), -snap_down(-bar_right)
    bar = row.put(canvas, "GatPoly", bar_left, row.bar_bottom, bar_right, row.bar_top)
    gate_cuts = canvas.cuts(
        "Cont", r.cont, r.cont_space,
        row.x0 + bar_left + r.poly_cont, row.y0 + row.gate_cut_bottom,
        row.x0 + bar_right - r.poly_cont, row.y0 + row.gate_cut_bottom + r.cont,
    )
    strap_left = min(box.left for box in gate_cuts) - row.x0 - r.m1_cont_end
    strap_right = max(box.right for box in gate_cuts) - row.x0 + r.m1_cont_end
    strap_left, strap_right = widen(strap_left, strap_right, r.cont + 2 * r.m1_cont_end, r.m1_area)
    strap = row.put(canvas, "Metal1", strap_left, row.gate_cut_bottom - r.m1_cont_end,
                    strap_right, row.gate_cut_bottom + r.cont + r.m1_cont_end)
    return strap, bar


def source_columns(canvas, row, indices):
    """Metal1 columns down to a strap below the row, and the strap across them."""
    width = column_width()
    chosen = [row.columns[index] for index in indices]
    for centre, _, high in chosen:
        row.put(canvas, "Metal1", centre - width // 2, row.source_bottom, centre + width // 2, high)
    return row.put(
        canvas, "Metal1",
        chosen[0][0] - width // 2, row.source_bottom,
        chosen[-1][0] + width // 2, row.source_top,
    )


def drain_columns(canvas, row, indices):
    width = column_width()
    boxes = []
    for index in indices:
        centre, low, high = row.columns[index]
        boxes.append(row.put(canvas, "Metal1", centre - width // 2, low, centre + width // 2, high))
    return boxes


def implant(canvas, device, row):
    """Implants that belong to the device itself."""
    r = rules()
    if device.polarity == "p":
        enclose_gate = r.psd_pgate_thick if device.thick_oxide else r.psd_pgate
        row.put(canvas, "pSD", -r.psd_nwell_activ, row.activ_bottom - enclose_gate,
                row.activ_right + r.psd_nwell_activ, row.activ_top + enclose_gate)


def draw_mos(canvas, device_name, w, l, nf, x0=0, y0=0, kit_name=kit.KIT_NAME):
    """Draw the transistor with the lower left of its diffusion at (x0, y0), in nm."""
    device = check_size(device_name, w, l, nf, kit_name)
    r = rules()
    row = diffusion_row(canvas, nm(w / nf), nm(l), nf + 1, x0, y0)

    # Gates, bar and strap
    gates = draw_gates(canvas, row, range(nf))
    gate_strap, bar = gate_bar(canvas, row, 0, nf - 1)

    # Source strap and columns
    source_strap = source_columns(canvas, row, range(0, nf + 1, 2))

    # Drain columns, vias and Metal2 strap
    drain_indices = range(1, nf + 1, 2)
    drain_columns(canvas, row, drain_indices)
    drains = [row.columns[index] for index in drain_indices]
    via_middle = snap_down((drains[0][1] + drains[0][2]) // 2)
    for centre, _, _ in drains:
        row.put(canvas, "Via1", centre - r.via // 2, via_middle - r.via // 2, centre + r.via // 2, via_middle + r.via // 2)
    strap_half = r.via // 2 + max(r.mx_via_end, (r.mx_width - r.via) // 2 + GRID)
    strap_left = drains[0][0] - r.via // 2 - r.mx_via_end
    strap_right = drains[-1][0] + r.via // 2 + r.mx_via_end
    strap_left, strap_right = widen(strap_left, strap_right, 2 * strap_half, r.mx_area)
    drain_strap = row.put(canvas, "Metal2", strap_left, via_middle - strap_half, strap_right, via_middle + strap_half)

    implant(canvas, device, row)

    mos = Mos(device=device, w=w, l=l, nf=nf, activ=row.activ, gates=gates)
    mos.ports = {"G": ("Metal1", gate_strap), "S": ("Metal1", source_strap), "D": ("Metal2", drain_strap)}
    extent = db.Box(row.activ)
    for _, box in mos.ports.values():
        extent += box
    extent += db.Box(bar.left, row.y0 + row.gate_bottom, bar.right, bar.top)
    mos.extent = extent
    return mos
