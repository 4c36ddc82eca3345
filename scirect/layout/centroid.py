# Common-centroid pair
import klayout.db as db

from .cells import body_ring, label_ring
from .draw import Canvas, nm, rules, snap_down
from .mos import (
    LayoutError, Mos, check_size, diffusion_row, draw_gates, drain_columns, gate_bar, implant,
    source_columns,
)
from .route import pad_half, via, wire

DUMMY = "dummy"


def quarters(nf):
    """Gate groups in row order, A B B A, each holding nf / 2 fingers."""
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 4 or nf % 4:
        raise LayoutError(f"a common-centroid pair needs nf as a multiple of 4, got {nf!r}")
    half = nf // 2
    return [("A", half), ("B", half), ("B", half), ("A", half)]


def with_dummies(groups):
    return [(DUMMY, 1)] + groups + [(DUMMY, 1)]


def columns_of(groups):
    """Role of every diffusion column: S, or the drain of the device whose fingers flank it."""
    roles = ["S"]
    for owner, count in groups:
        for finger in range(count):
            drain = owner != DUMMY and finger % 2 == 0
            roles.append(f"D{owner}" if drain else "S")
    return roles


def spans(groups):
    """First and last gate index of every group."""
    result = []
    first = 0
    for owner, count in groups:
        result.append((owner, first, first + count - 1))
        first += count
    return result


def twist(canvas, x, near, far):
    """Swap two Metal2 tracks at x.

    The net on the near track left of x bridges on Metal3 to the far track right of x,
    and the net on the far track jogs on Metal2 to the near track.
    """
    reach = crossing()
    wire(canvas, "Metal2", x, far, x, near)
    via(canvas, x - reach, near, "Metal2", "Metal3")
    wire(canvas, "Metal3", x - reach, near, x + reach, near)
    wire(canvas, "Metal3", x + reach, near, x + reach, far)
    via(canvas, x + reach, far, "Metal2", "Metal3")


def crossing():
    """Offset of a bridge from its twist: a pad, a wire and a space on Metal2."""
    return 2 * pad_half("Metal2") + rules().mx_space


def twisted_tracks(canvas, near, far, left, first, second, right):
    """Two tracks from `left` to `right` that swap near `first` and near `second`.

    Returns the near segments (A, B, A) and the far segments (B, A, B). Each net runs
    as much Metal2 on each track as the other and crosses once on Metal3 and once on
    Metal2.
    """
    reach = crossing()

    # Move the second twist out by a wire end, because the middle segment of a track
    # has two ends where the outer pair has four
    second += pad_half("Metal2")
    near_segments = [
        wire(canvas, "Metal2", left, near, first - reach, near),
        wire(canvas, "Metal2", first, near, second - reach, near),
        wire(canvas, "Metal2", second, near, right, near),
    ]
    far_segments = [
        wire(canvas, "Metal2", left, far, first, far),
        wire(canvas, "Metal2", first + reach, far, second, far),
        wire(canvas, "Metal2", second + reach, far, right, far),
    ]
    twist(canvas, first, near, far)
    twist(canvas, second, near, far)
    return near_segments, far_segments


def cut(canvas, layer, x, y):
    half = rules().via // 2
    canvas.box(layer, x - half, y - half, x + half, y + half)


def dummy_gate(canvas, row, index):
    """A gate finger that ends above the diffusion as an end cap and runs down past the
    source strap to a poly contact of its own.

    Returns the gate and the contact's Metal1 pad, in absolute nm.
    """
    r = rules()
    left = row.gate_left(index)
    right = left + row.length
    head_left = snap_down(min(left, left + row.length // 2 - row.landing // 2))
    head_right = -snap_down(-max(right, right - row.length // 2 + row.landing // 2))
    cut_top = row.source_bottom - r.m1_space - r.m1_cont_end
    cut_bottom = cut_top - r.cont
    row.put(canvas, "GatPoly", left, cut_bottom, right, row.activ_top + r.poly_endcap)
    row.put(canvas, "GatPoly", head_left, cut_bottom - r.poly_cont, head_right, cut_top + r.poly_cont)

    # Keep to one contact, because a pad as long as a wide gate would run parallel to
    # the source strap for more than 1 um and then need the wider Metal1 space
    centre = row.x0 + snap_down((head_left + head_right) // 2)
    cuts = canvas.cuts("Cont", r.cont, r.cont_space, centre - r.cont // 2, row.y0 + cut_bottom,
                       centre + r.cont // 2, row.y0 + cut_top)
    pad = db.Box(cuts[0].left - r.m1_cont_end, cuts[0].bottom - r.m1_cont_end,
                 cuts[0].right + r.m1_cont_end, cuts[0].top + r.m1_cont_end)
    canvas.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
    gate = db.Box(row.x0 + left, row.y0, row.x0 + right, row.y0 + row.finger)
    return gate, pad


def centroid_cell(layout, device, w, l, nf, name):
    """Two matched devices A and B of W, L and nf each in one row, ordered A B B A by quarters.

    A dummy gate at each end is tied to the body, with both its diffusions on S.
    """
    r = rules()
    # Order the fingers A B B A
    groups = quarters(nf)

    # Add a dummy gate at each end
    groups = with_dummies(groups)

    canvas = Canvas(layout, name)
    kit_device = check_size(device, w, l, nf)

    # Diffusion, gates and one gate bar per quarter
    roles = columns_of(groups)
    row = diffusion_row(canvas, nm(w / nf), nm(l), len(roles))
    device_spans = [(owner, first, last) for owner, first, last in spans(groups) if owner != DUMMY]
    gates = []
    straps = []
    extent = db.Box(row.activ)
    for owner, first, last in device_spans:
        gates += draw_gates(canvas, row, range(first, last + 1))
        strap, bar = gate_bar(canvas, row, first, last)
        straps.append(strap)
        extent += strap
        extent += db.Box(bar.left, row.y0 + row.gate_bottom, bar.right, bar.top)

    # Dummy gates, each with a contact below the source strap
    pads = []
    for owner, first, _ in spans(groups):
        if owner == DUMMY:
            gate, pad = dummy_gate(canvas, row, first)
            gates.append(gate)
            pads.append(pad)
            extent += pad

    # Sources and drains
    source = source_columns(canvas, row, [index for index, role in enumerate(roles) if role == "S"])
    drain_indices = [index for index, role in enumerate(roles) if role.startswith("D")]
    drain_columns(canvas, row, drain_indices)
    extent += source

    # Find the track ends and the twists on the S columns that bound the quarters
    quarter_edges = [index for index, role in enumerate(roles) if role == "S"]
    edges = [device_spans[0][1]] + [last + 1 for _, _, last in device_spans]
    if not set(edges) <= set(quarter_edges):
        raise LayoutError(f"{name}: a quarter does not end on a source column")
    left, first, _, second, right = (row.x0 + row.centres[index] for index in edges)
    if row.centres[1] - row.centres[0] < crossing():
        raise LayoutError(f"{name}: finger pitch too small for the track twists")

    # Drain tracks, with every drain via on the near track
    _, drain_low, drain_high = row.columns[drain_indices[0]]
    drain_near = row.y0 + snap_down((drain_low + drain_high) // 2)
    drain_far = drain_near - crossing()
    drain_segments, drain_far_segments = twisted_tracks(canvas, drain_near, drain_far, left, first, second, right)
    for index in drain_indices:
        cut(canvas, "Via1", row.x0 + row.centres[index], drain_near)

    # Gate tracks over the straps, with one via in the middle of each quarter
    gate_near = row.y0 + row.gate_cut_bottom + r.cont // 2
    gate_far = gate_near + crossing()
    gate_segments, gate_far_segments = twisted_tracks(canvas, gate_near, gate_far, left, first, second, right)
    for strap in straps:
        cut(canvas, "Via1", strap.center().x, gate_near)

    for box in drain_segments + drain_far_segments + gate_segments + gate_far_segments:
        extent += box
    implant(canvas, kit_device, row)

    # Body ring around everything drawn so far
    mos = Mos(device=kit_device, w=w, l=l, nf=nf, activ=row.activ, gates=gates, extent=extent)
    ring = body_ring(canvas, mos)

    # Tie each dummy gate down to the ring
    for pad in pads:
        canvas.box("Metal1", pad.left, ring.metal_inner.bottom - r.m1_cont_end, pad.right, pad.top)

    # Ports
    canvas.pin("Metal2", "DA", drain_segments[0])
    canvas.pin("Metal2", "DB", drain_segments[1])
    canvas.pin("Metal2", "GA", gate_segments[0])
    canvas.pin("Metal2", "GB", gate_segments[1])
    canvas.pin("Metal1", "S", source)
    label_ring(canvas, ring, "B")
    return canvas


def pair_cell(layout, entry, name=None):
    return centroid_cell(layout, entry.device, entry.w, entry.l, entry.nf, name or entry.cell)
