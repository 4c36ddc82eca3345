# Layout generator tests
import klayout.db as db
import pytest

from scirect import grid, kit
from scirect.build import new_layout
from scirect.layout import cells, inspect
from scirect.layout.draw import Canvas
from scirect.layout.mos import LayoutError, check_size, draw_mos


def write_mos(tmp_path, device, w, l, nf):
    entry = grid.MosEntry(device, w, l, nf)
    canvas = cells.mos_cell(new_layout(), entry)
    path = tmp_path / f"{entry.cell}.gds"
    canvas.layout.write(str(path))
    return path


# Reject bad sizes
@pytest.mark.parametrize(
    "device, w, l, nf, message",
    [
        ("sg13_lv_nmos", 1.0, 0.13, 0, "nf must be"),
        ("sg13_lv_nmos", 1.0, 0.13, -2, "nf must be"),
        ("sg13_lv_nmos", 1.0, 0.13, 1.5, "nf must be"),
        ("sg13_lv_nmos", 0.28, 0.13, 2, "below the kit's minimum"),
        ("sg13_hv_nmos", 0.5, 0.45, 2, "below the kit's minimum"),
        ("sg13_lv_pmos", 1.0, 0.12, 1, "L=0.12 um"),
        ("sg13_hv_pmos", 1.0, 0.395, 1, "L=0.395 um"),
        ("sg13_lv_nmos", 1.0, 0.1325, 1, "grid"),
        ("sg13_lv_nmos", 0.0, 0.13, 1, "positive"),
    ],
)
def test_bad_size_is_rejected(device, w, l, nf, message):
    print(f"checking {device} W={w} L={l} nf={nf} is refused")
    with pytest.raises(LayoutError, match=message):
        check_size(device, w, l, nf)


def test_smallest_legal_sizes_pass():
    for device in kit.devices().values():
        print(f"checking {device.name} at its minimum finger and length")
        check_size(device.name, device.min_finger_width, device.min_length, 1)


def test_unknown_device_is_rejected():
    with pytest.raises(kit.KitError, match="unknown device"):
        check_size("sg13_lv_nfet", 1.0, 0.13, 1)


def test_wrong_kit_is_rejected():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        check_size("sg13_lv_nmos", 1.0, 0.13, 1, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.layers("nokit")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_path()


@pytest.mark.parametrize("rows, message", [
    ("sg13_lv_nmos,0.155,0.13,1\n", "more than two decimals"),
    ("sg13_lv_nmos,1,0.135,1\n", "more than two decimals"),
    ("sg13_lv_nmos,1,0.13,1\nsg13_lv_nmos,1.0,0.13,1\n", "listed twice"),
])
def test_grid_entries_must_have_names_of_their_own(tmp_path, rows, message):
    path = tmp_path / "grid.csv"
    path.write_text("device,w_um,l_um,nf\n" + rows)
    print(f"checking {rows.strip()!r} is refused")
    with pytest.raises(ValueError, match=message):
        grid.read_mos_grid(path)


def test_grid_with_bad_row_fails(tmp_path):
    path = tmp_path / "grid.csv"
    path.write_text("device,w_um,l_um,nf\nsg13_lv_nmos,one,0.13,1\n")
    with pytest.raises(ValueError, match="unreadable row"):
        grid.read_mos_grid(path)
    path.write_text("device,w_um,l_um\nsg13_lv_nmos,1,0.13\n")
    with pytest.raises(ValueError, match="columns"):
        grid.read_mos_grid(path)
    with pytest.raises(FileNotFoundError):
        grid.read_mos_grid(tmp_path / "absent.csv")


# Read the drawn gates back from GDS
@pytest.mark.parametrize(
    "device, w, l, nf",
    [
        ("sg13_lv_nmos", 0.15, 0.13, 1),
        ("sg13_lv_nmos", 10.0, 0.5, 10),
        ("sg13_lv_pmos", 20.0, 0.5, 20),
        ("sg13_lv_nmos", 40.0, 0.13, 40),
        ("sg13_hv_nmos", 4.0, 1.0, 4),
        ("sg13_hv_pmos", 0.6, 0.4, 2),
        ("sg13_lv_pmos", 2.5, 2.0, 5),
    ],
)
def test_gates_read_back(tmp_path, device, w, l, nf):
    path = write_mos(tmp_path, device, w, l, nf)
    summary = inspect.gates(path)
    print(f"{path.name}: {summary.count} gates, L {summary.shortest}..{summary.longest}, "
          f"W {summary.narrowest}..{summary.widest}")
    assert summary.count == nf
    assert summary.shortest == pytest.approx(l, abs=1e-6)
    assert summary.longest == pytest.approx(l, abs=1e-6)
    assert summary.narrowest == pytest.approx(w / nf, abs=1e-6)
    assert summary.widest == pytest.approx(w / nf, abs=1e-6)


def two_gates(tmp_path, first, second):
    """Two single-finger devices of different length side by side."""
    layout = new_layout()
    canvas = Canvas(layout, "pair")
    left = draw_mos(canvas, "sg13_lv_nmos", 1.0, first, 1)
    draw_mos(canvas, "sg13_lv_nmos", 2.0, second, 1, x0=left.extent.right + 2000)
    path = tmp_path / f"pair_{first}_{second}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("first, second", [(0.13, 0.5), (0.5, 0.13)])
def test_extremes_in_both_orders(tmp_path, first, second):
    summary = inspect.gates(two_gates(tmp_path, first, second))
    print(f"lengths {summary.lengths}, widths {summary.widths}")
    assert summary.shortest == pytest.approx(0.13)
    assert summary.longest == pytest.approx(0.5)
    assert summary.narrowest == pytest.approx(1.0)
    assert summary.widest == pytest.approx(2.0)


def test_readback_of_missing_or_empty_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inspect.gates(tmp_path / "absent.gds")
    layout = new_layout()
    canvas = Canvas(layout, "empty")
    canvas.box("Metal1", 0, 0, 1000, 1000)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no gate"):
        inspect.gates(path)


# Stage pair and isolated well
def test_cc_pair_ports_and_devices(tmp_path):
    canvas = cells.cc_pair_cell(new_layout())
    path = tmp_path / "cc_pair.gds"
    canvas.layout.write(str(path))
    summary = inspect.gates(path)
    print(f"cc_pair: {summary.count} gates, ports {sorted(canvas.ports)}")
    assert sorted(canvas.ports) == ["A", "B", "GND", "IN", "OUT"]
    assert summary.count == 10 + 10 + 20 + 20
    assert sorted(set(round(value, 4) for value in summary.lengths)) == [0.5]


@pytest.mark.parametrize("nmos, pmos", [((10.0, 0.5, 10), (20.0, 0.5, 20)), ((20.0, 1.0, 20), (40.0, 1.0, 40)),
                                         ((4.0, 1.0, 4), (8.0, 1.0, 8)), ((3.0, 0.5, 3), (7.0, 0.13, 7))])
def test_cc_pair_buried_layer_leaves_no_pocket(tmp_path, nmos, pmos):
    canvas = cells.cc_pair_cell(new_layout(), nmos=nmos, pmos=pmos)
    path = tmp_path / "cc_pair.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path)
    pockets = inspect.buried_pockets(layout, top)
    print(f"nMOS {nmos}, pMOS {pmos}: {pockets.count()} nBuLay pockets, {pockets.area() / 1e6:.3f} um2")
    assert pockets.is_empty()


@pytest.mark.parametrize("overhang, count", [(0, 0), (5, 1), (-5, 0)])
def test_pocket_finder_at_the_well_edge(tmp_path, overhang, count):
    canvas = Canvas(new_layout(), "pocket")
    canvas.region("NWell", db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(2000, 2000, 8000, 8000)))
    canvas.box("nBuLay", 1000, 1000, 9000, 9000)
    canvas.box("nBuLay", 9000, 4000, 10000 + overhang, 5000)
    path = tmp_path / "pocket.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path)
    pockets = inspect.buried_pockets(layout, top)
    print(f"nBuLay {overhang} nm past the NWell edge: {pockets.count()} pockets")
    assert pockets.count() == count


def test_cc_pair_sizes_are_parameters(tmp_path):
    canvas = cells.cc_pair_cell(new_layout(), nmos=(4.0, 0.5, 4), pmos=(8.0, 0.5, 8))
    path = tmp_path / "small_pair.gds"
    canvas.layout.write(str(path))
    assert inspect.gates(path).count == 4 + 4 + 8 + 8


def test_isolated_pwell_has_buried_layer_and_rings(tmp_path):
    canvas = cells.isolated_pwell_cell(new_layout())
    path = tmp_path / "isolated_pwell.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path)
    buried = inspect.layer_region(layout, top, "nBuLay")
    nwell = inspect.layer_region(layout, top, "NWell")
    gate_region = inspect.layer_region(layout, top, "Activ") & inspect.layer_region(layout, top, "GatPoly")
    print(f"ports {sorted(canvas.ports)}, nBuLay {buried.bbox()}, NWell holes {nwell.holes().count()}")
    assert nwell.holes().count() == 1
    assert sorted(canvas.ports) == ["D", "G", "GND", "NR", "PW", "S"]
    assert not gate_region.is_empty()
    assert (gate_region - buried).is_empty()
    assert (gate_region & nwell).is_empty()


def test_isolated_pwell_refuses_pmos():
    with pytest.raises(LayoutError, match="nMOS only"):
        cells.isolated_pwell_cell(new_layout(), device="sg13_lv_pmos")


def mirrored(region, centre_twice):
    return region.transformed(db.Trans(db.Trans.M90, centre_twice, 0))


def labels(layout, top, name):
    number, datatype = kit.layer(name)
    index = layout.find_layer(number, datatype)
    found = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


@pytest.mark.parametrize("nmos, pmos", [((10.0, 0.5, 10), (20.0, 0.5, 20)), ((3.0, 0.5, 3), (7.0, 0.13, 7))])
def test_cc_pair_is_mirror_symmetric(tmp_path, nmos, pmos):
    canvas = cells.cc_pair_cell(new_layout(), nmos=nmos, pmos=pmos)
    path = tmp_path / "cc_pair.gds"
    canvas.layout.write(str(path))
    layout, top = inspect.read_cell(path)
    box = top.bbox()
    centre_twice = box.left + box.right
    centre = centre_twice // 2

    # Take A and B as mirror images of each other
    pins = labels(layout, top, "Metal3.text")
    print(f"centre {centre / 1000} um, A at {pins['A']}, B at {pins['B']}")
    assert pins["A"][1] == pins["B"][1]
    assert pins["A"][0] + pins["B"][0] == centre_twice

    # Allow a difference only where the cross links cross
    window = db.Region(db.Box(centre - 1000, box.bottom, centre + 1000, box.top))
    differing = set()
    for info in layout.layer_infos():
        region = db.Region(top.begin_shapes_rec(layout.layer(info))).merged()
        difference = region ^ mirrored(region, centre_twice)
        outside = difference - window
        print(f"{info}: {difference.area() / 1e6:.3f} um2 differs, {outside.area() / 1e6:.3f} um2 of it "
              "outside the crossing window")
        assert outside.is_empty()
        if not difference.is_empty():
            differing.add((info.layer, info.datatype))
    assert differing == {kit.layer("Metal1"), kit.layer("Via1"), kit.layer("Metal2")}

    # Cross A over B in one link and B over A in the other
    metal2 = inspect.layer_region(layout, top, "Metal2")
    crossings = metal2 ^ mirrored(metal2, centre_twice)
    middle = crossings.bbox().center().y
    links = []
    for bottom, top_edge in ((crossings.bbox().bottom, middle), (middle, crossings.bbox().top)):
        band = (crossings & db.Region(db.Box(box.left, bottom, box.right, top_edge))).bbox()
        links.append(metal2 & db.Region(db.Box(centre - 1000, band.bottom, centre + 1000, band.top)))
    lower, upper = links
    shift = upper.bbox().bottom - lower.bbox().bottom
    print(f"crossings at {lower.bbox()} and {upper.bbox()}")
    assert not lower.is_empty() and not upper.is_empty()
    assert (mirrored(lower, centre_twice).moved(0, shift) ^ upper).is_empty()
    assert not (lower.moved(0, shift) ^ upper).is_empty()


def test_cross_links_refuse_unknown_side():
    canvas = Canvas(new_layout(), "links")
    left = draw_mos(canvas, "sg13_lv_nmos", 1.0, 0.13, 1)
    right = draw_mos(canvas, "sg13_lv_nmos", 1.0, 0.13, 1, x0=5000)
    with pytest.raises(LayoutError, match="over must be"):
        cells.cross_links(canvas, left, right, 6000, 1000, 3500, over="middle")
