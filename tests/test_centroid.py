# Common-centroid pair tests
from pathlib import Path

import klayout.db as db
import pytest

from scirect import grid, kit
from scirect.build import new_layout
from scirect.layout import centroid, inspect
from scirect.layout.mos import LayoutError

ROOT = Path(__file__).resolve().parents[1]
PAIRS = grid.read_pair_grid(ROOT / "tests" / "cases" / "pair_grid.csv")
PORTS = ["B", "DA", "DB", "GA", "GB", "S"]

# Layers that join a gate to a port label, lowest first
CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
LABELS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text"}


def write_pair(tmp_path, entry):
    canvas = centroid.pair_cell(new_layout(), entry)
    path = tmp_path / f"{entry.cell}.gds"
    canvas.layout.write(str(path))
    return canvas, path


def gate_nets(path):
    """The label of the net that every gate's poly reaches, in order along the row."""
    layout, top = inspect.read_cell(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in CONDUCTORS:
        regions[name] = l2n.make_polygon_layer(layout.layer(*kit.layer(name)), name)
    for index, name in enumerate(CONDUCTORS):
        l2n.connect(regions[name])
        if index:
            l2n.connect(regions[CONDUCTORS[index - 1]], regions[name])
    for metal, text in LABELS.items():
        labels = l2n.make_text_layer(layout.layer(*kit.layer(text)), text)
        l2n.connect(regions[metal], labels)
    l2n.extract_netlist()

    found = []
    for polygon in sorted((inspect.layer_region(layout, top, "Activ") & regions["GatPoly"]).each(),
                          key=lambda polygon: polygon.bbox().left):
        centre = polygon.bbox().center()
        net = l2n.probe_net(regions["GatPoly"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        assert net is not None, f"{path.name}: no net at the gate at {centre}"
        found.append((centre.x * layout.dbu, net.name or net.expanded_name()))
    return found


def expected_order(nf):
    half = nf // 2
    return ["B"] + ["GA"] * half + ["GB"] * nf + ["GA"] * half + ["B"]


# Ports and gates of every grid cell
@pytest.mark.parametrize("entry", PAIRS, ids=[entry.cell for entry in PAIRS])
def test_ports_and_gate_count(tmp_path, entry):
    canvas, path = write_pair(tmp_path, entry)
    summary = inspect.gates(path)
    print(f"{entry.cell}: ports {sorted(canvas.ports)}, {summary.count} gates, "
          f"W {summary.narrowest}..{summary.widest}, L {summary.shortest}..{summary.longest}")
    assert sorted(canvas.ports) == PORTS
    assert summary.count == 2 * entry.nf + 2
    assert summary.narrowest == pytest.approx(entry.w / entry.nf, abs=1e-6)
    assert summary.widest == pytest.approx(entry.w / entry.nf, abs=1e-6)
    assert summary.shortest == pytest.approx(entry.l, abs=1e-6)
    assert summary.longest == pytest.approx(entry.l, abs=1e-6)


@pytest.mark.parametrize("entry", PAIRS, ids=[entry.cell for entry in PAIRS])
def test_quarters_read_back_as_abba_with_dummies(tmp_path, entry):
    _, path = write_pair(tmp_path, entry)
    found = gate_nets(path)
    names = [name for _, name in found]
    print(f"{entry.cell}: {' '.join(names)}")
    assert names == expected_order(entry.nf)

    # Compare the centroids of the two devices' gates
    centre_a = sum(x for x, name in found if name == "GA") / entry.nf
    centre_b = sum(x for x, name in found if name == "GB") / entry.nf
    print(f"{entry.cell}: centroid of A {centre_a:.4f} um, of B {centre_b:.4f} um")
    assert centre_a == pytest.approx(centre_b, abs=1e-6)


def test_labels_are_on_metal_in_the_top_cell(tmp_path):
    _, path = write_pair(tmp_path, PAIRS[0])
    layout, top = inspect.read_cell(path)
    texts = {}
    for text_layer in ("Metal1.text", "Metal2.text"):
        index = layout.find_layer(*kit.layer(text_layer))
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts[shape.text.string] = text_layer
    print(f"labels {texts}")
    assert texts == {"DA": "Metal2.text", "DB": "Metal2.text", "GA": "Metal2.text", "GB": "Metal2.text",
                     "S": "Metal1.text", "B": "Metal1.text"}


def test_wells_and_thick_oxide(tmp_path):
    for entry in PAIRS:
        _, path = write_pair(tmp_path, entry)
        layout, top = inspect.read_cell(path)
        device = kit.device(entry.device)
        nwell = inspect.layer_region(layout, top, "NWell")
        thick = inspect.layer_region(layout, top, "ThickGateOx")
        gate_region = inspect.layer_region(layout, top, "Activ") & inspect.layer_region(layout, top, "GatPoly")
        print(f"{entry.cell}: NWell {not nwell.is_empty()}, ThickGateOx {not thick.is_empty()}")
        assert (gate_region - nwell).is_empty() == (device.polarity == "p")
        assert (gate_region - thick).is_empty() == device.thick_oxide


# Refused pairs
@pytest.mark.parametrize("nf", [2, 6, 10, 0, -4, 4.0, True])
def test_nf_not_a_multiple_of_four_is_refused(nf):
    print(f"checking nf={nf!r} is refused")
    with pytest.raises(LayoutError, match="nf"):
        centroid.centroid_cell(new_layout(), "sg13_lv_nmos", 4.0, 1.0, nf, "refused")


@pytest.mark.parametrize(
    "device, w, l, nf, message",
    [
        ("sg13_lv_nmos", 0.56, 0.13, 4, "below the kit's minimum"),
        ("sg13_hv_nmos", 1.16, 0.45, 4, "below the kit's minimum"),
        ("sg13_hv_pmos", 4.0, 0.35, 4, "L=0.35 um"),
        ("sg13_lv_pmos", 4.0, 0.1325, 4, "grid"),
    ],
)
def test_size_the_kit_refuses_is_refused(device, w, l, nf, message):
    print(f"checking {device} W={w} L={l} nf={nf} is refused")
    with pytest.raises(LayoutError, match=message):
        centroid.centroid_cell(new_layout(), device, w, l, nf, "refused")


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="unknown device"):
        centroid.centroid_cell(new_layout(), "sg13_lv_nfet", 4.0, 1.0, 4, "refused")


# Pair grid reader
def test_pair_grid_names():
    names = [entry.cell for entry in PAIRS]
    print(f"pair grid: {names}")
    assert "centroid_lvn_w4p00_l1p00_nf4" in names
    assert any(entry.nf == 8 for entry in PAIRS)
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"} <= {entry.device for entry in PAIRS}


@pytest.mark.parametrize(
    "text, message",
    [
        ("device,w_um,l_um,nf\nsg13_lv_nmos,four,1,4\n", "unreadable row"),
        ("device,w_um,l_um,nf\nsg13_lv_nmos,4,1,4.5\n", "unreadable row"),
        ("device,w_um,l_um,nf\nsg13_lv_nmos,4,1\n", "unreadable row"),
        ("device,w_um,l_um,nf\nsg13_lv_nmos,4,1,4,8\n", "more fields than columns"),
        ("device,w_um,l_um\nsg13_lv_nmos,4,1\n", "columns"),
        ("device,w_um,l_um,nf,m\nsg13_lv_nmos,4,1,4,1\n", "columns"),
        ("device,w_um,l_um,nf\n", "no entries"),
        ("", "columns"),
        ("device,w_um,l_um,nf\nsg13_lv_nfet,4,1,4\n", "unknown device"),
    ],
)
def test_bad_pair_grid_fails(tmp_path, text, message):
    path = tmp_path / "pairs.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        grid.read_pair_grid(path)
    print(f"{text!r}: refused with '{message}'")


def test_missing_pair_grid_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        grid.read_pair_grid(tmp_path / "absent.csv")
