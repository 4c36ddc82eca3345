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
    """Two tracks from `left` to `right` that swap at `first` and at `second`.

    Returns the near segments (A, B, A) and the far segments (B, A, B). Each net runs
    half its length on each track and crosses once on Metal3 and once on Metal2.
    """
    reach = crossing()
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


def centroid_cell(layout, device, w, l, nf, name):
    """Two matched devices A and B of W, L and nf each in one row, ordered A B B A by quarters.

    A dummy gate at each end is tied to the body, with both its diffusions on S.
    """
    r = rules()
    canvas = Canvas(layout, name)
    kit_device = check_size(device, w, l, nf)

    # Order the fingers A B B A
    groups = quarters(nf)

    # Add a dummy gate at each end
    groups = with_dummies(groups)

    # Diffusion, gates and one gate bar per group
    roles = columns_of(groups)
    row = diffusion_row(canvas, nm(w / nf), nm(l), len(roles))
    gates = draw_gates(canvas, row, range(len(roles) - 1))
    straps = []
    extent = db.Box(row.activ)
    for owner, first, last in spans(groups):
        strap, bar = gate_bar(canvas, row, first, last)
        straps.append((owner, first, last, strap))
        extent += strap
        extent += db.Box(bar.left, row.y0 + row.gate_bottom, bar.right, bar.top)

    # Sources and drains
    source = source_columns(canvas, row, [index for index, role in enumerate(roles) if role == "S"])
    drain_indices = [index for index, role in enumerate(roles) if role.startswith("D")]
    drain_columns(canvas, row, drain_indices)
    extent += source

    # Find the track ends and the twists on the S columns that bound the quarters
    quarter_edges = [index for index, role in enumerate(roles) if role == "S"]
    device_spans = [(owner, first, last) for owner, first, last in spans(groups) if owner != DUMMY]
    edges = [device_spans[0][1]] + [last + 1 for _, _, last in device_spans]
    if not set(edges) <= set(quarter_edges):
        raise LayoutError(f"{name}: a quarter does not end on a source column")
    left, first, middle, second, right = (row.x0 + row.centres[index] for index in edges)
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
    for owner, _, _, strap in straps:
        if owner != DUMMY:
            cut(canvas, "Via1", strap.center().x, gate_near)

    for box in drain_segments + drain_far_segments + gate_segments + gate_far_segments:
        extent += box
    implant(canvas, kit_device, row)

    # Body ring around everything drawn so far
    mos = Mos(device=kit_device, w=w, l=l, nf=nf, activ=row.activ, gates=gates, extent=extent)
    ring = body_ring(canvas, mos)

    # Tie each dummy gate outwards to the ring
    for owner, first, _, strap in straps:
        if owner == DUMMY:
            if first == 0:
                canvas.box("Metal1", ring.metal_inner.left - r.m1_cont_end, strap.bottom, strap.right, strap.top)
            else:
                canvas.box("Metal1", strap.left, strap.bottom, ring.metal_inner.right + r.m1_cont_end, strap.top)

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
