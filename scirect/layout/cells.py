# Primitive cells
from dataclasses import dataclass

import klayout.db as db

from .draw import Canvas, GRID, grown, rules, snap_up
from .mos import LayoutError, draw_mos
from .rings import tap_ring
from .route import pad_half, via, wire


def keepout(mos):
    """Device extent including its implant."""
    r = rules()
    box = db.Box(mos.extent)
    if mos.device.polarity == "p":
        enclose_gate = r.psd_pgate_thick if mos.device.thick_oxide else r.psd_pgate
        box += grown(mos.activ, r.psd_nwell_activ, enclose_gate)
    return box


def device_margin(thick):
    """Space from a device's keep-out to the diffusion of a tap ring around it, in nm.

    The p+ ring's implant must clear the nMOS gates, and its Metal1, which sits
    a little inside the ring's diffusion, must clear the device's straps.
    """
    r = rules()
    implant = (r.psd_ngate_thick if thick else r.psd_ngate) + r.psd_pwell_activ
    metal = r.m1_space + r.activ_cont - r.m1_cont_end
    return max(implant, metal)


def thick_oxide(canvas, box):
    r = rules()
    outer = grown(box, r.tgo_gate)
    canvas.box("ThickGateOx", outer.left, outer.bottom, outer.right, outer.top)


def label_ring(canvas, ring, name):
    side = ring.sides["bottom"]
    canvas.pin("Metal1", name, side)


def body_ring(canvas, mos):
    """Body ring around a device: p+ ring for nMOS, NWell with n+ ring for pMOS."""
    r = rules()
    thick = mos.device.thick_oxide
    inner = grown(keepout(mos), device_margin(thick))
    if mos.device.polarity == "n":
        ring = tap_ring(canvas, inner, "p")
    else:
        ring = tap_ring(canvas, inner, "n")
        well = grown(ring.activ_outer, r.nwell_ntie_thick if thick else r.nwell_ntie)
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)
    if thick:
        thick_oxide(canvas, ring.activ_outer)
    return ring


def mos_cell(layout, entry, name=None):
    """One transistor with its body ring."""
    canvas = Canvas(layout, name or entry.cell)
    mos = draw_mos(canvas, entry.device, entry.w, entry.l, entry.nf)
    ring = body_ring(canvas, mos)
    for port, (metal, box) in mos.ports.items():
        canvas.pin(metal, port, box)
    label_ring(canvas, ring, "B")
    return canvas


@dataclass
class Isolation:
    pwell_ring: object
    nwell_ring: object
    window: db.Box
    buried: db.Box
    nwell: db.Box


def isolation(canvas, content, thick=False, nwell_extra=None):
    """Isolated p-well around `content`: p+ guard ring, NWell ring with n+ taps, nBuLay below.

    The NWell is drawn as one shape with `nwell_extra` (a pMOS area on the same net)
    so that the ring and the pMOS well merge.
    """
    r = rules()
    pwell_ring = tap_ring(canvas, grown(content, device_margin(thick)), "p")
    iso_activ = pwell_ring.activ_outer
    window = grown(iso_activ, r.nwell_iso_activ + GRID)
    ntie = r.nwell_ntie_thick if thick else r.nwell_ntie
    nwell_ring = tap_ring(canvas, grown(window, ntie), "n")
    buried = grown(iso_activ, max(r.nbl_iso_activ, r.nwell_iso_activ + r.nbl_nwell_ring))
    nwell = grown(nwell_ring.activ_outer, ntie)
    nwell += grown(buried, 300)
    if nwell_extra is not None:
        nwell += nwell_extra
    shape = db.Region(nwell) - db.Region(window)
    canvas.region("NWell", shape)
    canvas.box("nBuLay", buried.left, buried.bottom, buried.right, buried.top)
    return Isolation(pwell_ring, nwell_ring, window, buried, nwell)


def substrate_ring(canvas, isolation_result, thick=False):
    r = rules()
    space = max(r.nwell_ptie_space_thick if thick else r.nwell_ptie_space, 0)
    inner = grown(isolation_result.nwell, space)
    inner += grown(isolation_result.buried, r.nbl_pactiv_space)
    return tap_ring(canvas, inner, "p")


def isolated_pwell_cell(layout, name="isolated_pwell", device="sg13_lv_nmos", w=2.0, l=0.13, nf=2):
    """An nMOS in its own isolated p-well, with separate source, p-well, ring and substrate ports."""
    canvas = Canvas(layout, name)
    mos = draw_mos(canvas, device, w, l, nf)
    if mos.device.polarity != "n":
        raise LayoutError(f"an isolated p-well holds nMOS only, got {device}")
    thick = mos.device.thick_oxide
    iso = isolation(canvas, keepout(mos), thick)
    sub = substrate_ring(canvas, iso, thick)
    if thick:
        thick_oxide(canvas, sub.activ_outer)
    for port, (metal, box) in mos.ports.items():
        canvas.pin(metal, port, box)
    label_ring(canvas, iso.pwell_ring, "PW")
    label_ring(canvas, iso.nwell_ring, "NR")
    label_ring(canvas, sub, "GND")
    return canvas


def cross_links(canvas, left, right, trunk_for_left, trunk_for_right, centre, over):
    """Join each device's gate to the other side's trunk with Metal2 lines above the gate straps.

    The two lines are mirror images about `centre`: each leaves its gate on the lower
    line and reaches its trunk on the upper one, so they cross once, on the centre line.
    There the `over` side ("left" or "right") keeps to Metal2 and the other dips to
    Metal1. Returns the top of the upper line.
    """
    r = rules()
    half = pad_half("Metal2")
    left_strap = left.ports["G"][1]
    right_strap = right.ports["G"][1]
    lower = max(left_strap.top, right_strap.top) + r.m1_space + half + 2 * GRID
    upper = lower + 2 * half + r.mx_space + 4 * GRID
    offset = 2 * half + r.mx_space + 2 * GRID
    if over not in ("left", "right"):
        raise LayoutError(f"over must be 'left' or 'right', got {over!r}")
    for side, strap, trunk_x, stub_x in (
        ("left", left_strap, trunk_for_left, left_strap.left + half),
        ("right", right_strap, trunk_for_right, right_strap.right - half),
    ):
        # Rise from the gate strap to the lower line, never reaching below the strap, whose
        # bottom keeps the Metal1 space to the contact columns under it
        start = max(strap.top - half, strap.bottom + pad_half("Metal1"))
        wire(canvas, "Metal1", stub_x, start, stub_x, lower)
        via(canvas, stub_x, lower, "Metal1", "Metal2")

        # Cross on the centre line, in Metal2 over or in Metal1 under
        if side == over:
            wire(canvas, "Metal2", stub_x, lower, centre, lower)
            wire(canvas, "Metal2", centre, lower, centre, upper)
            wire(canvas, "Metal2", centre, upper, trunk_x, upper)
        else:
            sign = -1 if side == "left" else 1
            near, far = centre + sign * offset, centre - sign * offset
            wire(canvas, "Metal2", stub_x, lower, near, lower)
            via(canvas, near, lower, "Metal1", "Metal2")
            wire(canvas, "Metal1", near, lower, far, lower)
            wire(canvas, "Metal1", far, lower, far, upper)
            via(canvas, far, upper, "Metal1", "Metal2")
            wire(canvas, "Metal2", far, upper, trunk_x, upper)
        via(canvas, trunk_x, upper, "Metal2", "Metal3")
    return upper + half


def mirrored_mos(canvas, device, w, l, nf, centre, x0=0, y0=0):
    """The device that draw_mos would place at (x0, y0), mirrored about the line x = centre."""
    scratch = Canvas(canvas.layout, f"{canvas.cell.name}_mirror")
    mos = draw_mos(scratch, device, w, l, nf, x0=x0, y0=y0)
    flip = db.Trans(db.Trans.M90, 2 * centre, 0)
    for index in canvas.layout.layer_indexes():
        canvas.cell.shapes(index).insert(scratch.cell.shapes(index), flip)
    canvas.layout.delete_cell(scratch.cell.cell_index())
    mos.ports = {port: (metal, box.transformed(flip)) for port, (metal, box) in mos.ports.items()}
    mos.activ = mos.activ.transformed(flip)
    mos.gates = [gate.transformed(flip) for gate in mos.gates]
    mos.extent = mos.extent.transformed(flip)
    return mos


@dataclass
class StagePair:
    """Where cells above connect to a drawn stage pair, in nm."""

    pwell_ring: object
    nwell_ring: object
    substrate_ring: object
    trunk_a: int
    trunk_b: int
    centre: int
    trunk_bottom: int
    trunk_top: int


def draw_cc_pair(canvas, nmos=(10.0, 0.5, 10), pmos=(20.0, 0.5, 20)):
    """Cross-coupled rectifier stage pair, without labels.

    MN1 and MN2 sit in an isolated p-well tied to IN, MP1 and MP2 in an NWell on OUT
    that also forms the isolation ring. Nodes A and B run on two Metal3 trunks. The pair
    is a mirror image of itself about its centre line, with A and B exchanged, except
    where the cross links cross.
    """
    r = rules()
    half = pad_half("Metal3")
    gap = 1000

    # nMOS pair, each centred under its pMOS
    p_probe = probe("sg13_lv_pmos", pmos)
    n_width = probe("sg13_lv_nmos", nmos).extent.width()
    p_width = p_probe.extent.width()
    # Keep the pitch an even number of grid steps, so that the centre line is on the grid
    pitch = 2 * snap_up(-(-(max(n_width, p_width) + gap) // 2))
    # Draw each right-hand device as the mirror image of its left-hand twin
    mn1 = draw_mos(canvas, "sg13_lv_nmos", *nmos, x0=0, y0=0)
    trunk_a = snap_up((mn1.ports["D"][1].left + mn1.ports["D"][1].right) // 2)
    trunk_b = trunk_a + pitch
    centre = (trunk_a + trunk_b) // 2
    mn2 = mirrored_mos(canvas, "sg13_lv_nmos", *nmos, centre, x0=0, y0=0)
    for mos, trunk in ((mn1, trunk_a), (mn2, trunk_b)):
        drain = mos.ports["D"][1]
        via(canvas, trunk, drain.center().y, "Metal2", "Metal3")
    # Cross A over B in the nMOS links and B over A in the pMOS links, so that the
    # Metal1 dip at the crossing weighs on both nets alike
    n_top = cross_links(canvas, mn1, mn2, trunk_b, trunk_a, centre, over="right")
    n_content = keepout(mn1) + keepout(mn2)
    n_content += db.Box(n_content.left, n_content.bottom, n_content.right, n_top)

    # Isolation, with room above for the pMOS well
    iso = isolation(canvas, n_content)
    ring = iso.nwell_ring

    # pMOS pair, centred on the trunks
    mp1_x = snap_up((n_width - p_width) // 2)
    y_p = ring.activ_outer.top + r.m1_space - keepout(p_probe).bottom
    mp1 = draw_mos(canvas, "sg13_lv_pmos", *pmos, x0=mp1_x, y0=y_p)
    mp2 = mirrored_mos(canvas, "sg13_lv_pmos", *pmos, centre, x0=mp1_x, y0=y_p)
    for mos, trunk in ((mp1, trunk_a), (mp2, trunk_b)):
        drain = mos.ports["D"][1]
        if not drain.left + half <= trunk <= drain.right - half:
            raise LayoutError(f"trunk at {trunk} misses the pMOS drain strap {drain}")
        via(canvas, trunk, drain.center().y, "Metal2", "Metal3")
    p_top = cross_links(canvas, mp1, mp2, trunk_b, trunk_a, centre, over="left")

    # NWell over the pMOS and merged with the ring
    p_content = keepout(mp1) + keepout(mp2)
    p_content += db.Box(p_content.left, p_content.bottom, p_content.right, p_top)
    p_well = grown(p_content, r.nwell_pactiv + 300)
    p_well = db.Box(p_well.left, ring.activ_inner.top, p_well.right, p_well.top)
    canvas.region("NWell", db.Region(p_well))
    iso.nwell += p_well

    # Buried layer under the pMOS well too, because the kit generates it there anyway
    # and a gap to the drawn one would break the same-net spacing rule.
    # Start it no lower than the pMOS well, or its corners beside the ring stick out of
    # the NWell and Magic reads them as two floating p-well pockets.
    inset = 1000
    canvas.box("nBuLay", p_well.left + inset, max(iso.buried.top - inset, p_well.bottom),
               p_well.right - inset, p_well.top - inset)

    # Sources to their rings
    for mos in (mn1, mn2):
        source = mos.ports["S"][1]
        canvas.box("Metal1", source.left, iso.pwell_ring.metal_inner.bottom - GRID,
                   source.right, source.top)
    for mos in (mp1, mp2):
        source = mos.ports["S"][1]
        canvas.box("Metal1", source.left, ring.metal_outer.top - 2 * GRID, source.right, source.top)

    # Trunks
    trunk_bottom = min(mn1.ports["D"][1].bottom, mn2.ports["D"][1].bottom)
    for trunk in (trunk_a, trunk_b):
        wire(canvas, "Metal3", trunk, trunk_bottom + half, trunk, p_top - half)

    # Substrate ring
    sub = substrate_ring(canvas, iso)
    return StagePair(iso.pwell_ring, ring, sub, trunk_a, trunk_b, centre, trunk_bottom, p_top - half)


def cc_pair_cell(layout, name="cc_pair", nmos=(10.0, 0.5, 10), pmos=(20.0, 0.5, 20)):
    """Cross-coupled rectifier stage pair with its ports labelled."""
    canvas = Canvas(layout, name)
    pair = draw_cc_pair(canvas, nmos, pmos)
    half = pad_half("Metal3")
    label_ring(canvas, pair.pwell_ring, "IN")
    label_ring(canvas, pair.nwell_ring, "OUT")
    label_ring(canvas, pair.substrate_ring, "GND")
    for text, trunk in (("A", pair.trunk_a), ("B", pair.trunk_b)):
        bottom = pair.trunk_bottom
        canvas.pin("Metal3", text, db.Box(trunk - half, bottom, trunk + half, bottom + 4 * half))
    return canvas


def probe(device, size):
    """A throwaway drawing of a device, to size a cell before placing it."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return draw_mos(Canvas(scratch, "probe"), device, *size)

