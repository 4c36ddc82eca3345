# Dummy gate check
from pathlib import Path

import klayout.db as db

from . import CheckError, Outcome, place, read_layout, region
from .. import grid, kit

PAIR_PREFIX = "centroid_"
PORT = "B"

# Conductors from poly up, each joined to the next by the cut between them
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = [name for name in STACK if "Metal" in name]


def pair_cells(path):
    """Cell names of the common-centroid pairs listed in the pair grid."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pair grid {path} missing, so no pair is listed")
    try:
        entries = grid.read_mos_grid(path)
    except (ValueError, kit.KitError) as error:
        raise CheckError(f"pair grid {path} unreadable: {error}") from error
    return [PAIR_PREFIX + entry.cell for entry in entries]


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    return index


def connectivity(layout, top):
    """Nets of the cell from poly and diffusion up through the metal stack, named by the metal labels.

    Returns the extractor and its layers by name, with the source and drain diffusion as "diffusion".
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def conductor(name):
        indexes = [layer_index(layout, f"{name}.{purpose}") for purpose in ("drawing", "pin")
                   if f"{name}.{purpose}" in kit.layers()]
        indexes = [index for index in indexes if index is not None]
        if not indexes:
            return extractor.make_layer(name)
        if len(indexes) == 1:
            return extractor.make_layer(indexes[0], name)
        shapes = db.Region()
        for number, index in enumerate(indexes):
            shapes += extractor.make_layer(index, f"{name}_{number}")
        extractor.register(shapes, name)
        return shapes

    layers = {name: conductor(name) for name in STACK + ["Activ"]}
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(diffusion, "diffusion")
    for shapes in list(layers.values()) + [diffusion]:
        extractor.connect(shapes)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(diffusion, layers["Cont"])

    # Attach labels of every metal
    for metal in METALS:
        for purpose in ("text", "label", "drawing", "pin"):
            full = f"{metal}.{purpose}"
            if full not in kit.layers():
                continue
            index = layer_index(layout, full)
            if index is None:
                continue
            texts = extractor.make_text_layer(index, f"{metal}_{purpose}_labels")
            extractor.connect(layers[metal], texts)
    extractor.extract_netlist()
    layers["diffusion"] = diffusion
    return extractor, layers


def net_names(net):
    if net is None:
        return set()
    return {name.strip() for name in (net.name or "").split(",") if name.strip()}


def rows_of(layout, top):
    """Diffusion islands that hold gates, each with its gates sorted by x."""
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    gates = activ & poly
    rows = []
    for island in activ.each():
        row_gates = gates & db.Region(island)
        if row_gates.is_empty():
            continue
        boxes = sorted((polygon.bbox() for polygon in row_gates.each()), key=lambda box: (box.left, box.bottom))
        rows.append((island.bbox(), boxes))
    rows.sort(key=lambda row: (row[0].bottom, row[0].left))
    return rows


def net_key(net):
    """A net's labels, or its cluster when it has none, because two pieces with one label are one port."""
    names = net_names(net)
    if names:
        return frozenset(names)
    return (net.circuit().name, net.cluster_id)


def join_columns(rows):
    """Gates of different rows that overlap in x, joined into columns of two or more gates."""
    gates = [(number, box) for number, (_, boxes) in enumerate(rows) for box in boxes]
    parent = list(range(len(gates)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, (row, box) in enumerate(gates):
        for second in range(first + 1, len(gates)):
            other_row, other = gates[second]
            if row != other_row and box.left < other.right and other.left < box.right:
                parent[root(second)] = root(first)
    groups = {}
    for index, gate in enumerate(gates):
        groups.setdefault(root(index), []).append(gate)
    columns = [sorted(group, key=lambda gate: (gate[1].bottom, gate[1].left)) for group in groups.values()
               if len(group) > 1]
    columns.sort(key=lambda column: (column[0][1].left, column[0][1].bottom))
    return columns


def frame_of(boxes):
    frame = db.Box()
    for box in boxes:
        frame += box
    return frame


def disorder(column):
    """Why the gates of a column cannot be ordered bottom to top, or None."""
    rows = [row for row, _ in column]
    if len(set(rows)) < len(rows):
        return "it holds two gates of one row"
    for (_, below), (_, above) in zip(column, column[1:]):
        if below.top > above.bottom:
            return f"its gates at {place(below)} and {place(above)} overlap in y"
    return None


class Probe:
    """Nets of gates and of the diffusion beside them, by probing the extracted layers."""

    def __init__(self, extractor, layers):
        self.extractor = extractor
        self.poly = layers["GatPoly"]
        self.diffusion = layers["diffusion"]

    def gate(self, box):
        centre = box.center()
        return self.extractor.probe_net(self.poly, db.Point(centre.x, centre.y))

    def sides(self, box):
        """Nets of the diffusion just left and just right of a gate, None where there is none."""
        centre = box.center()
        return [("left", self.extractor.probe_net(self.diffusion, db.Point(box.left - 1, centre.y))),
                ("right", self.extractor.probe_net(self.diffusion, db.Point(box.right + 1, centre.y)))]


def end_gate(outcome, probe, port, what, frame, side, box):
    """Whether an end gate is on the port net, with a failure when it is not."""
    names = net_names(probe.gate(box))
    if port in names:
        return True
    found = ", ".join(sorted(names)) or "an unlabelled net"
    outcome.failures.append(f"{outcome.cell}: {side} gate of the {what} at {place(frame)}, "
                            f"layer GatPoly at {place(box)}, is on {found}, not on {port}")
    return False


def check_rows(outcome, probe, port, rows):
    # Order the gates of each row
    for frame, boxes in rows:
        for before, after in zip(boxes, boxes[1:]):
            if before.right > after.left:
                outcome.failures.append(f"{outcome.cell}: row at {place(frame)} cannot be ordered, because its "
                                        f"gates at {place(before)} and {place(after)} overlap in x")
                break

    # Probe both ends of each row
    for frame, boxes in rows:
        first = end_gate(outcome, probe, port, "diffusion row", frame, "first", boxes[0])
        last = end_gate(outcome, probe, port, "diffusion row", frame, "last", boxes[-1])
        if first and last:
            outcome.checked.append(f"row at {place(frame)}: {len(boxes)} gates, both end gates on {port}")


def check_columns(outcome, probe, port, rows):
    columns = join_columns(rows)
    if not columns:
        outcome.checked.append("no gate overlaps a gate of another row in x, so no column to check")
        return

    # Probe both ends of each column
    good = True
    for column in columns:
        frame = frame_of(box for _, box in column)
        reason = disorder(column)
        if reason:
            outcome.failures.append(f"{outcome.cell}: column at {place(frame)} cannot be ordered, because {reason}")
            good = False
            continue
        bottom = end_gate(outcome, probe, port, "column", frame, "bottom", column[0][1])
        top = end_gate(outcome, probe, port, "column", frame, "top", column[-1][1])
        good = good and bottom and top
    if good:
        outcome.checked.append(f"{len(columns)} columns, both end gates of each on {port}")


def check_diffusion(outcome, probe, port, rows):
    """Source and drain of every gate on the port net, on that net or on a net the matched devices share."""
    # Sort the gates into dummies and matched fingers
    dummy_gates = []
    touched = {}
    gate_keys = set()
    for _, boxes in rows:
        for box in boxes:
            net = probe.gate(box)
            names = net_names(net)
            sides = probe.sides(box)
            if port in names:
                dummy_gates.append((box, sides))
            elif names:
                device = ", ".join(sorted(names))
                touched.setdefault(device, set()).update(net_key(side) for _, side in sides if side is not None)
                gate_keys.add(net_key(net))

    # Share a net only between two or more devices
    shared = set.intersection(*touched.values()) if len(touched) > 1 else set()

    def fault(net):
        names = net_names(net)
        key = net_key(net)
        label = ", ".join(sorted(names))
        if port in names:
            return None
        if not names:
            return "floating"
        if key in gate_keys:
            return f"on {label}, the gate of matched fingers"
        if key in shared:
            return None
        owners = sorted(device for device, keys in touched.items() if key in keys)
        if not owners:
            return f"on {label}, which no matched finger touches"
        return f"on {label}, which only the fingers on {' and '.join(owners)} touch"

    # Probe the source and drain of each dummy
    tied = set()
    good = True
    for box, sides in dummy_gates:
        for side, net in sides:
            if net is None:
                outcome.failures.append(f"{outcome.cell}: no diffusion {side} of the dummy gate at {place(box)}")
                good = False
                continue
            problem = fault(net)
            if problem:
                outcome.failures.append(f"{outcome.cell}: {side} diffusion of the dummy gate at {place(box)} is "
                                        f"{problem}, but must be on {port} or on a net that both matched devices "
                                        f"share")
                good = False
                continue
            tied.add(", ".join(sorted(net_names(net))))
    if dummy_gates and good:
        outcome.checked.append(f"{len(dummy_gates)} dummy gates, source and drain on {', '.join(sorted(tied))}")


def check_cell(path, cell=None, port=PORT):
    """The end gates of every row and column are on the port net, and every gate on it has its
    source and drain on the port net or on a net that all matched devices share."""
    layout, top = read_layout(path, cell)
    name = top.name
    outcome = Outcome("dummies", name)
    rows = rows_of(layout, top)
    if not rows:
        raise CheckError(f"{name}: no diffusion row holds a gate (GatPoly over Activ)")
    extractor, layers = connectivity(layout, top)
    labelled = [net for net in extractor.netlist().top_circuit().each_net() if port in net_names(net)] \
        if extractor.netlist().top_circuit() else []
    if not labelled:
        raise CheckError(f"{name}: no metal label {port}, so the dummies' net is unknown")

    probe = Probe(extractor, layers)
    check_rows(outcome, probe, port, rows)
    check_columns(outcome, probe, port, rows)
    check_diffusion(outcome, probe, port, rows)
    return outcome


def check_listed(path, cell, listed):
    """The dummy check of one cell, or a note when the cell is no listed pair."""
    if listed is None:
        if cell.startswith(PAIR_PREFIX):
            raise CheckError(f"{cell} is a common-centroid cell but no pair grid lists the pairs")
        outcome = Outcome("dummies", cell)
        outcome.nothing = "no pair grid, so no pair is listed"
        return outcome
    if cell not in listed:
        if cell.startswith(PAIR_PREFIX):
            raise CheckError(f"{cell} is a common-centroid cell that the pair grid does not list")
        outcome = Outcome("dummies", cell)
        outcome.nothing = "not a pair of the pair grid, so no dummy to check"
        return outcome
    return check_cell(path, cell)
