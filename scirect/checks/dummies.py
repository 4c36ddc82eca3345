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


def check_cell(path, cell=None, port=PORT):
    """The first and last gate of every diffusion row are on the port net."""
    layout, top = read_layout(path, cell)
    name = top.name
    outcome = Outcome("dummies", name)
    rows = rows_of(layout, top)
    if not rows:
        raise CheckError(f"{name}: no diffusion row holds a gate (GatPoly over Activ)")
    extractor, layers = connectivity(layout, top)
    poly = layers["GatPoly"]
    labelled = [net for net in extractor.netlist().top_circuit().each_net() if port in net_names(net)] \
        if extractor.netlist().top_circuit() else []
    if not labelled:
        raise CheckError(f"{name}: no metal label {port}, so the dummies' net is unknown")

    # Probe both ends of each row
    for frame, boxes in rows:
        for side, box in (("first", boxes[0]), ("last", boxes[-1])):
            centre = box.center()
            net = extractor.probe_net(poly, db.Point(centre.x, centre.y))
            names = net_names(net)
            if port not in names:
                found = ", ".join(sorted(names)) or "an unlabelled net"
                outcome.failures.append(
                    f"{name}: {side} gate of the diffusion row at {place(frame)}, layer GatPoly at {place(box)}, "
                    f"is on {found}, not on {port}")
        if not outcome.failures:
            outcome.checked.append(f"row at {place(frame)}: {len(boxes)} gates, both end gates on {port}")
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
