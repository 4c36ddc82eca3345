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


def draw_mos(canvas, device_name, w, l, nf, x0=0, y0=0, kit_name=kit.KIT_NAME):
    """Draw the transistor with the lower left of its diffusion at (x0, y0), in nm."""
    device = check_size(device_name, w, l, nf, kit_name)
    r = rules()
    finger = nm(w / nf)
    length = nm(l)

    def put(layer, x1, y1, x2, y2):
        return canvas.box(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    # Diffusion columns
    landing = r.cont + 2 * r.activ_cont
    narrow = finger < landing
    cont_gate = max(r.cont_gate, r.activ_cont + r.poly_activ) if narrow else r.cont_gate
    pitch = length + 2 * cont_gate + r.cont
    centres = [r.activ_cont + r.cont // 2 + k * pitch for k in range(nf + 1)]
    activ_right = centres[-1] + r.cont // 2 + r.activ_cont
    middle = snap_down(finger // 2)
    if narrow:
        activ_bottom = min(0, middle - landing // 2)
        activ_top = max(finger, middle + landing // 2)
    else:
        activ_bottom, activ_top = 0, finger

    put("Activ", 0, 0, activ_right, finger)
    if narrow:
        for centre in centres:
            put("Activ", centre - landing // 2, middle - landing // 2, centre + landing // 2, middle + landing // 2)

    # Contacts and Metal1 columns
    column_width = r.via + 2 * r.m1_via
    column_height_min = max(r.via + 2 * r.m1_via_end, snap_up(r.m1_area // column_width))
    column_boxes = []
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
        column_boxes.append((centre, low, high))

    # Gates
    gates = []
    gate_bottom = activ_bottom - r.poly_endcap
    column_top = max(high for _, _, high in column_boxes)
    column_bottom = min(low for _, low, _ in column_boxes)
    gate_cut_bottom = max(activ_top + r.polycont_activ, column_top + r.m1_space + r.m1_cont_end)
    bar_bottom = gate_cut_bottom - r.poly_cont
    bar_top = gate_cut_bottom + r.cont + r.poly_cont
    for k in range(nf):
        left = centres[k] + r.cont // 2 + cont_gate
        put("GatPoly", left, gate_bottom, left + length, bar_top)
        gates.append(db.Box(x0 + left, y0 + 0, x0 + left + length, y0 + finger))

    # Gate bar and its Metal1 strap
    first_left = gates[0].left - x0
    last_right = gates[-1].right - x0
    bar_left = min(first_left, (first_left + length // 2) - landing // 2)
    bar_right = max(last_right, (last_right - length // 2) + landing // 2)
    bar_left, bar_right = snap_down(bar_left), -snap_down(-bar_right)
    put("GatPoly", bar_left, bar_bottom, bar_right, bar_top)
    gate_cuts = canvas.cuts(
        "Cont", r.cont, r.cont_space,
        x0 + bar_left + r.poly_cont, y0 + gate_cut_bottom,
        x0 + bar_right - r.poly_cont, y0 + gate_cut_bottom + r.cont,
    )
    strap_left = min(box.left for box in gate_cuts) - x0 - r.m1_cont_end
    strap_right = max(box.right for box in gate_cuts) - x0 + r.m1_cont_end
    strap_left, strap_right = widen(strap_left, strap_right, r.cont + 2 * r.m1_cont_end, r.m1_area)
    gate_strap = put("Metal1", strap_left, gate_cut_bottom - r.m1_cont_end,
                     strap_right, gate_cut_bottom + r.cont + r.m1_cont_end)

    # Source strap and columns
    strap_height = r.cont + 2 * r.m1_cont_end
    source_top = min(column_bottom, gate_bottom) - r.m1_space
    source_bottom = source_top - strap_height
    sources = [c for index, c in enumerate(column_boxes) if index % 2 == 0]
    drains = [c for index, c in enumerate(column_boxes) if index % 2 == 1]
    for centre, low, high in sources:
        put("Metal1", centre - column_width // 2, source_bottom, centre + column_width // 2, high)
    source_strap = put(
        "Metal1",
        sources[0][0] - column_width // 2, source_bottom,
        sources[-1][0] + column_width // 2, source_top,
    )

    # Drain columns, vias and Metal2 strap
    via_middle = None
    for centre, low, high in drains:
        put("Metal1", centre - column_width // 2, low, centre + column_width // 2, high)
        middle_column = snap_down((low + high) // 2)
        via_middle = middle_column if via_middle is None else via_middle
        put("Via1", centre - r.via // 2, via_middle - r.via // 2, centre + r.via // 2, via_middle + r.via // 2)
    strap_half = r.via // 2 + max(r.mx_via_end, (r.mx_width - r.via) // 2 + GRID)
    strap_left = drains[0][0] - r.via // 2 - r.mx_via_end
    strap_right = drains[-1][0] + r.via // 2 + r.mx_via_end
    strap_left, strap_right = widen(strap_left, strap_right, 2 * strap_half, r.mx_area)
    drain_strap = put("Metal2", strap_left, via_middle - strap_half, strap_right, via_middle + strap_half)

    # Implants and wells that belong to the device itself
    activ = db.Box(x0, y0 + activ_bottom, x0 + activ_right, y0 + activ_top)
    if device.polarity == "p":
        enclose_gate = r.psd_pgate_thick if device.thick_oxide else r.psd_pgate
        put("pSD", -r.psd_nwell_activ, activ_bottom - enclose_gate,
            activ_right + r.psd_nwell_activ, activ_top + enclose_gate)

    mos = Mos(device=device, w=w, l=l, nf=nf, activ=activ, gates=gates)
    mos.ports = {"G": ("Metal1", gate_strap), "S": ("Metal1", source_strap), "D": ("Metal2", drain_strap)}
    extent = db.Box(activ)
    for _, box in mos.ports.values():
        extent += box
    extent += db.Box(x0 + bar_left, y0 + gate_bottom, x0 + bar_right, y0 + bar_top)
    mos.extent = extent
    return mos
